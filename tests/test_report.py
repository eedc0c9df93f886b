import json

import pytest

from mostrain import kit as kits
from mostrain import report
from mostrain.errors import Failure

KIT = kits.load()
NOMINAL = [[10e-12, 40e-12], [1e-12, 80e-12]]
HOOKED = [[11e-12, 42e-12], [5e-12, 84e-12]]


def test_changes_by_hand():
    # entries 10 to 11, 40 to 42 and 80 to 84 ps give +10 %, +5 % and +5 %; the 1 ps entry is under 2 ps and left out
    changes, entry = report.derates(NOMINAL, HOOKED, "case")
    assert changes == pytest.approx([0.10, 0.05, 0.05])
    assert entry == pytest.approx(0.05)


def test_an_entry_under_two_picoseconds_has_no_change():
    changes, entry = report.derates([[10e-12, 1.9e-12]], [[11e-12, 1.9e-12]], "case")
    assert changes == pytest.approx([0.10])
    assert entry is None


@pytest.mark.parametrize("hooked, message", [
    ([[11e-12, 42e-12]], "differs in shape"),
    ([[11e-12], [5e-12, 84e-12]], "differs in shape"),
    ([[float("nan"), 42e-12], [5e-12, 84e-12]], "no finite number"),
])
def test_a_garbled_hooked_table_fails(hooked, message):
    with pytest.raises(Failure, match=message):
        report.derates(NOMINAL, hooked, "case")


def test_a_table_of_short_delays_alone_fails():
    with pytest.raises(Failure, match="no entry"):
        report.derates([[1e-12]], [[1e-12]], "case")


def write(build, hook, corner, table, loads=(1e-15, 2e-15)):
    full = KIT.library("hd").full("inv_8")
    path = build / "tables" / "hd" / hook / corner / f"{full}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    arc = {"pin": "Y", "related_pin": "A", "cell_rise": table, "cell_fall": table}
    path.write_text(json.dumps({"outputs": {"Y": {"slews": [1e-11, 2e-11], "loads": list(loads)}}, "arcs": [arc]}))


# the same changes (+10 %, +5 %, +5 %) placed in two orders over the table
@pytest.mark.parametrize("nominal, hooked", [
    (NOMINAL, HOOKED),
    ([[80e-12, 40e-12], [1e-12, 10e-12]], [[84e-12, 42e-12], [5e-12, 11e-12]]),
])
def test_median_least_and_greatest_in_both_orders(tmp_path, nominal, hooked):
    for corner in kits.corners("hd"):
        write(tmp_path, "nominal", corner, nominal)
        for hook in report.HOOKED:
            write(tmp_path, hook, corner, hooked if hook == "delvto" else nominal)
    found = report.rows(KIT, [KIT.library("hd")], ["inv_8"], tmp_path)
    assert len(found) == 3 * 4 * 2
    changed = next(row for row in found if row["hook"] == "delvto" and row["corner"] == "tt_025" and row["edge"] == "fall")
    assert (changed["median"], changed["least"], changed["greatest"]) == pytest.approx((0.05, 0.05, 0.10))
    unchanged = next(row for row in found if row["hook"] == "mulu0" and row["corner"] == "tt_025" and row["edge"] == "fall")
    assert (unchanged["median"], unchanged["least"], unchanged["greatest"]) == (0, 0, 0)
    assert "| hd | inv_8 | A to Y | fall | delvto | tt_025 | +5.00 | +5.00 | +10.00 |" in report.markdown(found, "a case")


def test_unequal_index_values_fail(tmp_path):
    for corner in kits.corners("hd"):
        write(tmp_path, "nominal", corner, NOMINAL)
        for hook in report.HOOKED:
            write(tmp_path, hook, corner, HOOKED, loads=(1e-15, 3e-15))
    with pytest.raises(Failure, match="index values differ"):
        report.rows(KIT, [KIT.library("hd")], ["inv_8"], tmp_path)


def test_a_missing_hooked_table_fails(tmp_path):
    for corner in kits.corners("hd"):
        write(tmp_path, "nominal", corner, NOMINAL)
    with pytest.raises(Failure, match="is missing"):
        report.rows(KIT, [KIT.library("hd")], ["inv_8"], tmp_path)


def test_the_audit_table_shows_short_study_delays_and_fails_without_the_audit(tmp_path):
    result = {"cell": "inv_8", "pin": "Y", "related_pin": "A", "edge": "fall", "d": 0.95, "change": 0.001, "expected": 0.0,
              "verdict": "pass", "study": [{"change": None}, {"change": -0.12}]}
    for hook in report.HOOKED:
        path = tmp_path / "audit" / "hd" / f"{hook}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"results": [result]}))
    lines = report.audited([KIT.library("hd")], tmp_path)
    assert "| hd | delvto | inv_8 | A to Y | fall | 0.9500 | +0.10 | +0.00 | pass | under 2 ps | -12.00 |" in lines
    (tmp_path / "audit" / "hd" / "idmult.json").unlink()
    with pytest.raises(Failure, match="idmult.json is missing"):
        report.audited([KIT.library("hd")], tmp_path)
