import json
import shutil
from pathlib import Path

import pytest

from mostrain import characterise, conventions, spice
from mostrain import kit as kits
from mostrain import report
from mostrain.errors import Failure

KIT = kits.load()
CORNERS = list(kits.corners("hd"))
BUILD = Path(__file__).resolve().parent.parent / "build"
NOMINAL = [[10e-12, 40e-12], [1e-12, 80e-12]]
HOOKED = [[11e-12, 42e-12], [5e-12, 84e-12]]
SLEWS, LOADS = [1e-11, 2e-11], [1e-15, 2e-15]
DRIFT_NOMINAL = [[10e-12, 20e-12], [1e-12, 40e-12]]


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
    ([[None, 42e-12], [5e-12, 84e-12]], "no finite number"),
    ([["11e-12", 42e-12], [5e-12, 84e-12]], "no finite number"),
    (None, "missing or no list of rows"),
])
def test_a_garbled_hooked_table_fails(hooked, message):
    with pytest.raises(Failure, match=message):
        report.derates(NOMINAL, hooked, "case")


def test_a_table_of_short_delays_alone_fails():
    with pytest.raises(Failure, match="no entry"):
        report.derates([[1e-12]], [[1e-12]], "case")


def arc(rise, fall, sense="negative_unate", related="A"):
    return {"pin": "Y", "related_pin": related, "timing_sense": sense, "timing_type": "combinational", "cell_rise": rise, "cell_fall": fall,
            "cell_rise_state": [[0] * len(row) for row in rise], "cell_fall_state": [[0] * len(row) for row in fall]}


def write(build, hook, corner, arcs, drift, cell="inv_8", loads=LOADS, points=(SLEWS, LOADS)):
    path = build / "tables" / "hd" / hook / corner / f"{KIT.library('hd').full(cell)}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    index = {edge: {"slews": SLEWS, "loads": list(loads)} for edge in ("rise", "fall")}
    path.write_text(json.dumps({"arcs": [{**one, "index": index} for one in arcs],
                                "drift": {"slews": list(points[0]), "loads": list(points[1]), "arcs": drift}}))


def edit(build, hook, corner, change, cell="inv_8"):
    path = build / "tables" / "hd" / hook / corner / f"{KIT.library('hd').full(cell)}.json"
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


def placed(build, nominal, hooked, loads=LOADS):
    """Every hook and corner, with the delvto hook's delays from hooked and every other hook's from nominal."""
    for corner in CORNERS:
        for hook in ("nominal", *report.HOOKED):
            table, hooked_loads = (hooked, loads) if hook == "delvto" else (nominal, LOADS)
            write(build, hook, corner, [arc(table, table)], [arc(DRIFT_NOMINAL, DRIFT_NOMINAL)], loads=hooked_loads)


# the same changes (+10 %, +5 %, +5 %) placed in two orders over the table
@pytest.mark.parametrize("nominal, hooked", [
    (NOMINAL, HOOKED),
    ([[80e-12, 40e-12], [1e-12, 10e-12]], [[84e-12, 42e-12], [5e-12, 11e-12]]),
])
def test_median_least_and_greatest_in_both_orders(tmp_path, nominal, hooked):
    placed(tmp_path, nominal, hooked)
    found = report.rows(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)
    assert len(found) == 3 * 4 * 2
    changed = next(row for row in found if row["hook"] == "delvto" and row["corner"] == "tt_025" and row["edge"] == "fall")
    assert (changed["median"], changed["least"], changed["greatest"]) == pytest.approx((0.05, 0.05, 0.10))
    unchanged = next(row for row in found if row["hook"] == "mulu0" and row["corner"] == "tt_025" and row["edge"] == "fall")
    assert (unchanged["median"], unchanged["least"], unchanged["greatest"]) == (0, 0, 0)
    assert ("| hd | inv_8 | A to Y negative_unate | fall | delvto | tt_025 | +5.00 | +5.00 | +10.00 |"
            in report.markdown(found, "a case"))


def test_unequal_index_values_fail(tmp_path):
    placed(tmp_path, NOMINAL, HOOKED, loads=(1e-15, 3e-15))
    with pytest.raises(Failure, match="index values differ"):
        report.rows(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def test_a_missing_hooked_table_fails(tmp_path):
    for corner in CORNERS:
        write(tmp_path, "nominal", corner, [arc(NOMINAL, NOMINAL)], [arc(DRIFT_NOMINAL, DRIFT_NOMINAL)])
    with pytest.raises(Failure, match="is missing"):
        report.rows(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


# an arc that only one side holds: added to nominal, the hooked side lacks it, and the other way round
@pytest.mark.parametrize("hook, side", [("nominal", "hooked"), ("delvto", "nominal")])
def test_an_arc_missing_on_either_side_fails(tmp_path, hook, side):
    placed(tmp_path, NOMINAL, HOOKED)
    edit(tmp_path, hook, "tt_025", lambda found: found["arcs"].append(arc(NOMINAL, NOMINAL, "positive_unate")))
    with pytest.raises(Failure, match=f"the {side} side has no arc A to Y positive_unate"):
        report.rows(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def test_a_disable_arc_is_left_out_on_either_side(tmp_path):
    placed(tmp_path, NOMINAL, HOOKED)
    disable = arc(NOMINAL, NOMINAL, "positive_unate", "TE") | {"timing_type": "three_state_disable"}
    for hook in ("nominal", "delvto"):
        edit(tmp_path, hook, "tt_025", lambda found: found["arcs"].append(disable))
    edit(tmp_path, "mulu0", "tt_100", lambda found: found["arcs"].append(disable))
    found = report.rows(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)
    assert {row["arc"] for row in found} == {"A to Y negative_unate"}


def test_an_arc_written_twice_fails(tmp_path):
    placed(tmp_path, NOMINAL, HOOKED)
    edit(tmp_path, "delvto", "tt_025", lambda found: found["arcs"].append(found["arcs"][0]))
    with pytest.raises(Failure, match="holds the arc A to Y negative_unate twice"):
        report.rows(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def test_arcs_of_one_pin_pair_with_two_senses_are_kept_apart(tmp_path):
    # keyed by the pin pair alone, the positive_unate arc (+20 %) would overwrite the negative_unate one (+10 %)
    slower = [[12e-12, 48e-12], [1e-12, 96e-12]]
    drift_slower = [[12e-12, 24e-12], [1e-12, 48e-12]]
    drift_slow = [[11e-12, 22e-12], [1e-12, 44e-12]]
    for corner in CORNERS:
        for hook in ("nominal", *report.HOOKED):
            if hook == "delvto":
                arcs = [arc(HOOKED, HOOKED), arc(slower, slower, "positive_unate")]
                drift = [arc(drift_slow, drift_slow), arc(drift_slower, drift_slower, "positive_unate")]
            else:
                arcs = [arc(NOMINAL, NOMINAL), arc(NOMINAL, NOMINAL, "positive_unate")]
                drift = [arc(DRIFT_NOMINAL, DRIFT_NOMINAL), arc(DRIFT_NOMINAL, DRIFT_NOMINAL, "positive_unate")]
            write(tmp_path, hook, corner, arcs, drift, cell="xnor2_1")

    found = report.rows(KIT, [KIT.library("hd")], {"hd": ["xnor2_1"]}, tmp_path)
    medians = {row["arc"]: row["median"] for row in found if (row["hook"], row["corner"], row["edge"]) == ("delvto", "tt_025", "rise")}
    assert medians == pytest.approx({"A to Y negative_unate": 0.05, "A to Y positive_unate": 0.20})

    _, points = report.drifts(KIT, [KIT.library("hd")], {"hd": ["xnor2_1"]}, tmp_path)
    derates = {(point["arc"], point["slew"], point["load"]): point["derate"] for point in points
               if (point["hook"], point["corner"], point["edge"]) == ("delvto", "tt_025", "rise")}
    assert derates == pytest.approx({("A to Y negative_unate", 1e-11, 1e-15): 0.10, ("A to Y negative_unate", 1e-11, 2e-15): 0.10,
                                     ("A to Y negative_unate", 2e-11, 1e-15): None, ("A to Y negative_unate", 2e-11, 2e-15): 0.10,
                                     ("A to Y positive_unate", 1e-11, 1e-15): 0.20, ("A to Y positive_unate", 1e-11, 2e-15): 0.20,
                                     ("A to Y positive_unate", 2e-11, 1e-15): None, ("A to Y positive_unate", 2e-11, 2e-15): 0.20})


def drift_case(build, rises, points=(SLEWS, LOADS), nominal=DRIFT_NOMINAL):
    """The drift study with the delvto hook's rise delays per corner from rises (tt_025's where a corner is not given);
    every other table holds the nominal delays."""
    for corner in CORNERS:
        for hook in ("nominal", *report.HOOKED):
            rise = rises.get(corner, rises["tt_025"]) if hook == "delvto" else nominal
            write(build, hook, corner, [arc(NOMINAL, NOMINAL)], [arc(rise, nominal)], points=points)


def drift_row(build, corner, hook="delvto"):
    found, _ = report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, build)
    return next(row for row in found if (row["hook"], row["corner"]) == (hook, corner))


def test_derate_and_drift_by_hand(tmp_path):
    # at 25 C the rise entries 10 to 11, 20 to 21 and 40 to 42 ps give +10 %, +5 % and +5 %; at 100 C 10 to 12, 20 to 20.8
    # and 40 to 42.4 ps give +20 %, +4 % and +6 %, so the drifts are +10, -1 and +1 and their median size is 1; the 1 ps
    # entry gives neither derate nor drift on either edge
    drift_case(tmp_path, {"tt_025": [[11e-12, 21e-12], [1e-12, 42e-12]], "tt_100": [[12e-12, 20.8e-12], [1e-12, 42.4e-12]]})
    found, points = report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)
    assert len(found) == 3 * 4
    assert len(points) == 3 * 4 * 2 * 4

    row = next(row for row in found if (row["hook"], row["corner"]) == ("delvto", "tt_100"))
    assert row["rise"] == pytest.approx({"median": 0.06, "least": 0.04, "greatest": 0.20, "drift_median": 0.01,
                                         "largest_drift": 0.10, "points": 4, "under_2ps": 1, "no_drift": 1})
    assert row["fall"] == pytest.approx({"median": 0, "least": 0, "greatest": 0, "drift_median": 0, "largest_drift": 0,
                                         "points": 4, "under_2ps": 1, "no_drift": 1})
    reference = next(row for row in found if (row["hook"], row["corner"]) == ("delvto", "tt_025"))
    assert (reference["rise"]["median"], reference["rise"]["largest_drift"]) == pytest.approx((0.05, 0))

    drifts = {(point["slew"], point["load"]): point["drift"] for point in points
              if (point["hook"], point["corner"], point["edge"]) == ("delvto", "tt_100", "rise")}
    assert drifts == pytest.approx({(1e-11, 1e-15): 0.10, (1e-11, 2e-15): -0.01, (2e-11, 1e-15): None, (2e-11, 2e-15): 0.01})

    text = report.drift_markdown(found, "a case")
    assert "each of the slews 0.01 and 0.02 ns into each of the loads 1 and 2 fF" in text
    assert ("| hd | inv_8 | delvto | tt_100 | +6.00 | +4.00 | +20.00 | 1.00 | +10.00 | +0.00 | +0.00 | +0.00 | 0.00 | +0.00 | 2 | 2 |"
            in text)


# On one slew and two loads, +5 % at 25 C and the two derates at 100 C give the drifts named, in both orders.
@pytest.mark.parametrize("hooked, largest", [
    ([[102e-12, 106e-12]], -0.03),
    ([[106e-12, 102e-12]], -0.03),
    ([[108e-12, 104e-12]], 0.03),
    ([[104e-12, 108e-12]], 0.03),
])
def test_the_largest_drift_is_picked_by_size_in_both_orders(tmp_path, hooked, largest):
    drift_case(tmp_path, {"tt_025": [[105e-12, 105e-12]], "tt_100": hooked}, points=([1e-11], LOADS), nominal=[[100e-12, 100e-12]])
    row = drift_row(tmp_path, "tt_100")
    assert row["rise"]["largest_drift"] == pytest.approx(largest)
    assert row["rise"]["drift_median"] == pytest.approx(0.02)


HAND = {"tt_025": [[11e-12, 21e-12], [1e-12, 42e-12]]}


@pytest.mark.parametrize("hook", ["nominal", "delvto"])
def test_drift_points_that_differ_between_corners_fail(tmp_path, hook):
    drift_case(tmp_path, HAND)
    edit(tmp_path, hook, "tt_100", lambda found: found["drift"].update(loads=[1e-15, 3e-15]))
    with pytest.raises(Failure, match=f"{hook} tt_100: the drift points differ from those of nominal at tt_025"):
        report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def test_drift_points_that_differ_between_nominal_and_a_hook_fail(tmp_path):
    drift_case(tmp_path, HAND)
    for corner in CORNERS:
        edit(tmp_path, "mulu0", corner, lambda found: found["drift"].update(slews=[1e-11, 3e-11]))
    with pytest.raises(Failure, match="mulu0 tt_m40: the drift points differ"):
        report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


@pytest.mark.parametrize("hook", ["nominal", "idmult"])
def test_a_missing_drift_block_fails(tmp_path, hook):
    drift_case(tmp_path, HAND)
    edit(tmp_path, hook, "tt_125", lambda found: found.pop("drift"))
    with pytest.raises(Failure, match=f"{hook} tt_125 holds no drift study"):
        report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def garble(value):
    def change(found):
        found["drift"]["arcs"][0]["cell_rise"][0][1] = value
    return change


@pytest.mark.parametrize("change, message", [
    (garble(None), "no finite number"),
    (garble("21e-12"), "no finite number"),
    (garble(float("inf")), "no finite number"),
    (garble(True), "no finite number"),
    (lambda found: found["drift"]["arcs"][0].pop("cell_rise"), "missing or no list of rows"),
    (lambda found: found["drift"]["arcs"][0]["cell_rise"][1].pop(), "differs in shape"),
    (lambda found: found["drift"]["arcs"][0]["cell_rise_state"][0].pop(), "cell_rise_state table"),
    (lambda found: found["drift"]["arcs"][0]["cell_rise_state"][0].__setitem__(0, 0.5), "no index"),
    (lambda found: found["drift"]["arcs"][0].pop("timing_sense"), "drift study holds no arcs"),
    (lambda found: found["drift"].update(loads=[1e-15, None]), "no lists of finite numbers"),
])
def test_a_garbled_drift_table_fails(tmp_path, change, message):
    drift_case(tmp_path, HAND)
    edit(tmp_path, "delvto", "tt_100", change)
    with pytest.raises(Failure, match=message):
        report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def test_an_edge_without_a_derate_fails(tmp_path):
    short = [[1e-12, 1.5e-12], [1e-12, 1.9e-12]]
    drift_case(tmp_path, {"tt_025": short}, nominal=short)
    with pytest.raises(Failure, match="rise: no drift point has a nominal delay of 2 ps or more"):
        report.drifts(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)


def audit_result():
    return {"cell": "inv_8", "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "edge": "fall", "d": 0.95,
            "inner": None, "change": 0.001, "expected": 0.0, "verdict": "pass", "study": [{"change": None}, {"change": -0.12}]}


def audited(build):
    for hook in report.HOOKED:
        path = build / "audit" / "hd" / f"{hook}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"results": [audit_result()]}))


def test_the_audit_table_shows_short_study_delays_and_fails_without_the_audit(tmp_path):
    audited(tmp_path)
    lines = report.audited([KIT.library("hd")], tmp_path)
    assert "| hd | delvto | inv_8 | A to Y negative_unate | fall | 0.9500 |  |  | +0.10 | +0.00 | pass | under 2 ps | -12.00 |" in lines
    (tmp_path / "audit" / "hd" / "idmult.json").unlink()
    with pytest.raises(Failure, match="idmult.json is missing"):
        report.audited([KIT.library("hd")], tmp_path)


def test_the_report_writes_and_prints_the_drift_study_beside_the_hooks(tmp_path, capsys):
    placed(tmp_path, NOMINAL, HOOKED)
    audited(tmp_path)
    report.run(KIT, [KIT.library("hd")], {"hd": ["inv_8"]}, tmp_path)
    text = (tmp_path / "report" / "drift.md").read_text()
    assert "| hd | inv_8 | delvto | tt_100 | +0.00 |" in text
    assert len(json.loads((tmp_path / "report" / "drift.json").read_text())["points"]) == 3 * 4 * 2 * 4
    assert (tmp_path / "report" / "hooks.md").is_file()
    assert (tmp_path / "report" / "arcs.md").read_text().startswith("# Delay change by hook")
    printed = capsys.readouterr().out
    assert "# Delay derate by hook" in printed and text in printed


@pytest.mark.flow
def test_a_drift_derate_equals_a_second_simulation(tmp_path):
    """The delvto derate of hdll inv_8's A to Y rise at 100 C, at the middle drift slew into the heaviest drift load, re-run
    in fresh ngspice sessions of the nominal and delvto netlists, is the report's within 0.2 percentage points."""
    library, cell, corner = KIT.library("hdll"), KIT.cell("inv_8"), kits.corners("hdll")["tt_100"]
    full = library.full("inv_8")
    key = ("A", "Y", "negative_unate")
    blocks = {hook: report.drift_block(report.tables(BUILD, "hdll", hook, "tt_100", full), f"{full} {hook} tt_100")[1]
              for hook in ("nominal", "delvto")}
    (slews, loads), _ = report.drift_block(report.tables(BUILD, "hdll", "nominal", "tt_100", full), full)
    row, column = len(slews) // 2, loads.index(max(loads))
    expected = report.changes(blocks["nominal"][key]["cell_rise"], blocks["delvto"][key]["cell_rise"], "case")[row][column]
    assert expected is not None

    delays = {}
    for hook in ("nominal", "delvto"):
        netlist = characterise.netlist_path(BUILD, library, hook, "inv_8")
        ports = characterise.subckt_ports(netlist, full)
        includes = () if hook == "nominal" else (BUILD / "devices" / "hooks.spice",)
        deck = characterise.cell_deck(library, cell, hook, corner, netlist, ports, includes)
        with spice.Session(tmp_path / hook, deck) as session:
            job = characterise.Job(session, cell, conventions.read(library), corner, KIT.grid, kits.arc_bound("hdll"))
            group = next(group for group in job.groups if (group.pin, group.output, group.sense) == key)
            member = group.members[blocks[hook][key]["cell_rise_state"][row][column]]
            job.simulate([(member, "rise", slews[row], loads[column])], "drift")
            delays[hook] = job.value(member, "rise", "delay", slews[row], loads[column])
    assert delays["delvto"] / delays["nominal"] - 1 == pytest.approx(expected, abs=0.002)


def total_rows(first, second):
    common = {"library": "hd", "cell": "xnor2_1", "hook": "mulu0", "corner": "tt_025"}
    return [{**common, "arc": "A to Y negative_unate", "edge": "rise", "changes": first},
            {**common, "arc": "A to Y positive_unate", "edge": "rise", "changes": second},
            {**common, "arc": "A to Y negative_unate", "edge": "fall", "changes": [0.001]}]


@pytest.mark.parametrize("first, second", [([0.01, 0.05], [0.02, -0.01, 0.03]), ([0.02, -0.01, 0.03], [0.01, 0.05])])
def test_totals_take_every_entry_of_every_arc_in_either_order(first, second):
    (row,) = report.totals(total_rows(first, second))
    # the five changes -1, 1, 2, 3 and 5 % have the median 2 %
    assert row["rise_median"] == pytest.approx(0.02) and row["rise_least"] == pytest.approx(-0.01)
    assert row["rise_greatest"] == pytest.approx(0.05) and row["rise_entries"] == 5
    assert row["fall_median"] == pytest.approx(0.001) and row["fall_entries"] == 1


def test_totals_without_an_edge_fail():
    with pytest.raises(Failure, match="no fall entry"):
        report.totals(total_rows([0.01], [0.02])[:2])


FLOP_CASE = Path(__file__).parent / "cases" / "audit" / "dfrtp"
CLOCKED, CLEARED = "CLK to Q non_unate", "RESET_B to Q positive_unate"


def flop(build):
    """The dfrtp case of the audit tests at every corner, its hooked table under each hook. It is hd dfrtp_1 trimmed to
    2 by 2 tables with made-up figures, and without power, leakage, capacitance or constraints."""
    for corner in CORNERS:
        for hook in ("nominal", *report.HOOKED):
            target = build / "tables" / "hd" / hook / corner / f"{KIT.library('hd').full('dfrtp_1')}.json"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(FLOP_CASE / ("nominal.json" if hook == "nominal" else "hooked.json"), target)


def flop_edit(build, hook, corner, change):
    edit(build, hook, corner, change, cell="dfrtp_1")


def clear_arc(found):
    return next(arc for arc in found["arcs"] if arc["timing_type"] == "clear")


def flop_rows(build):
    return report.rows(KIT, [KIT.library("hd")], {"hd": ["dfrtp_1"]}, build)


# The hooked clear moves by +10 and +8 % at the fast slew and +12 and +9 % at the slow one, so its entry (smallest slew,
# largest load) is +8 %, or +9 % with the slews in the other order.
@pytest.mark.parametrize("reverse, entry", [(False, 0.08), (True, 0.09)])
def test_a_flip_flops_clear_arc_is_read_on_its_fall_alone(tmp_path, reverse, entry):
    flop(tmp_path)
    if reverse:
        for corner in CORNERS:
            for hook in ("nominal", *report.HOOKED):
                flop_edit(tmp_path, hook, corner, lambda found: clear_arc(found)["cell_fall"].reverse())
    found = flop_rows(tmp_path)
    assert {(row["arc"], row["edge"]) for row in found} == {(CLOCKED, "rise"), (CLOCKED, "fall"), (CLEARED, "fall")}
    assert len(found) == 3 * 4 * 3
    cleared = next(row for row in found if (row["hook"], row["corner"], row["arc"]) == ("mulu0", "tt_025", CLEARED))
    assert (cleared["median"], cleared["least"], cleared["greatest"], cleared["entry"]) == pytest.approx((0.095, 0.08, 0.12, entry))
    (total, *_) = [row for row in report.totals(found) if (row["hook"], row["corner"]) == ("mulu0", "tt_025")]
    assert (total["rise_entries"], total["fall_entries"]) == (4, 8)
    assert "| hd | dfrtp_1 | RESET_B to Q positive_unate | fall | mulu0 | tt_025 | +9.50 | +8.00 | +12.00 |" in report.markdown(found, "a case")


def test_the_drift_study_reads_the_clock_arcs_points_on_both_edges_and_the_clears_on_its_fall(tmp_path):
    flop(tmp_path)
    found, points = report.drifts(KIT, [KIT.library("hd")], {"hd": ["dfrtp_1"]}, tmp_path)
    assert len(found) == 3 * 4
    assert len(points) == 3 * 4 * 3 * 4
    assert {(point["arc"], point["edge"]) for point in points} == {(CLOCKED, "rise"), (CLOCKED, "fall"), (CLEARED, "fall")}
    rises = {(point["slew"], point["load"]): point["derate"] for point in points
             if (point["hook"], point["corner"], point["arc"], point["edge"]) == ("idmult", "tt_100", CLOCKED, "rise")}
    assert rises == pytest.approx({(1e-11, 5e-16): 222 / 210 - 1, (1e-11, 5e-14): 320 / 300 - 1,
                                   (1.5e-9, 5e-16): 358 / 340 - 1, (1.5e-9, 5e-14): 456 / 430 - 1})
    states = {point["hooked_state"] for point in points if (point["arc"], point["edge"]) == (CLOCKED, "fall")}
    assert states == {1}


def test_the_report_writes_a_flip_flops_arcs(tmp_path):
    flop(tmp_path)
    audited(tmp_path)
    report.run(KIT, [KIT.library("hd")], {"hd": ["dfrtp_1"]}, tmp_path)
    arcs = (tmp_path / "report" / "arcs.md").read_text()
    assert "| hd | dfrtp_1 | RESET_B to Q positive_unate | fall | delvto | tt_m40 | +9.50 |" in arcs
    assert "| RESET_B to Q positive_unate | rise |" not in arcs


def add_rise(arc):
    arc["index"]["rise"] = arc["index"]["fall"]
    arc["cell_rise"] = arc["cell_fall"]


@pytest.mark.parametrize("hook, change, message", [
    ("delvto", lambda found: add_rise(clear_arc(found)),
     f"dfrtp_1 delvto tt_100 {CLEARED}: the hooked table makes the output edges rise and fall, the nominal one fall"),
    ("nominal", lambda found: add_rise(clear_arc(found)),
     f"dfrtp_1 mulu0 tt_100 {CLEARED}: the hooked table makes the output edges fall, the nominal one rise and fall"),
    ("mulu0", lambda found: clear_arc(found)["index"].update(fell=clear_arc(found)["index"].pop("fall")),
     "the index values name the output edge 'fell', which is neither rise nor fall"),
    ("nominal", lambda found: clear_arc(found)["index"].clear(), "the index values name no output edge"),
    ("idmult", lambda found: clear_arc(found).pop("index"), "no index values"),
    ("delvto", lambda found: clear_arc(found).pop("cell_fall"), f"{CLEARED} fall: a delay table is missing"),
])
def test_a_garbled_or_missing_edge_of_a_flip_flop_fails(tmp_path, hook, change, message):
    flop(tmp_path)
    flop_edit(tmp_path, hook, "tt_100", change)
    with pytest.raises(Failure, match=message):
        flop_rows(tmp_path)


def drift_clear(found):
    return next(arc for arc in found["drift"]["arcs"] if arc["timing_type"] == "clear")


def rising_clear(found):
    """A clear that makes a rise too, in its tables and its drift study alike."""
    add_rise(clear_arc(found))
    drift_clear(found).update(cell_rise=drift_clear(found)["cell_fall"], cell_rise_state=drift_clear(found)["cell_fall_state"])


@pytest.mark.parametrize("hook, change, message", [
    ("mulu0", lambda found: drift_clear(found).update(cell_rise=[[1e-10, 1e-10], [1e-10, 1e-10]]),
     f"mulu0 tt_125 drift study {CLEARED}: a rise delay, which the arc's tables do not make"),
    ("nominal", lambda found: drift_clear(found).pop("cell_fall"), "missing or no list of rows"),
    ("idmult", lambda found: drift_clear(found).update(related_pin="SET_B"),
     "the drift study has the arc SET_B to Q positive_unate, which the tables lack"),
    ("delvto", rising_clear, f"delvto tt_125 drift study {CLEARED}: the output edges rise and fall differ from those of nominal at tt_025"),
])
def test_a_garbled_or_missing_edge_of_a_flip_flops_drift_study_fails(tmp_path, hook, change, message):
    flop(tmp_path)
    flop_edit(tmp_path, hook, "tt_125", change)
    with pytest.raises(Failure, match=message):
        report.drifts(KIT, [KIT.library("hd")], {"hd": ["dfrtp_1"]}, tmp_path)
