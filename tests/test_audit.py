import json
import re
import shutil
from pathlib import Path

import pytest

from mostrain import audit, kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "audit"
KIT = kits.load()
LIBRARY = KIT.library("hd")
FULL = LIBRARY.full("inv_8")

# In the clean case the pull-up fingers F3 (1.00 um, derate 0.95) and F4
# (0.25 um, derate 0.60) give d = 0.88, so the rise should slow by 1/d - 1.
D = 0.88
EXPECTED = 1 / D - 1
NOMINAL_RISE = 44e-12
RISE = "audit hd mulu0 inv_8 A to Y rise: "
FALL = "audit hd mulu0 inv_8 A to Y fall: "


def placed(build, hook="mulu0", leave_out=()):
    """The clean case copied to where the audit looks for it. Returns the copied files by their case name."""
    targets = {"fingers.csv": build / "fingers" / "hd" / f"{FULL}.csv",
               "joined.csv": build / "joined" / "hd" / f"{FULL}.csv",
               "devices.csv": build / "extracted" / "hd" / f"{FULL}.devices.csv",
               "derates.csv": build / "derates" / "hd" / f"{FULL}.csv",
               "nominal.json": build / "tables" / "hd" / "nominal" / "tt_025" / f"{FULL}.json",
               "hooked.json": build / "tables" / "hd" / hook / "tt_025" / f"{FULL}.json"}
    for name, target in targets.items():
        if name in leave_out:
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / "clean" / name, target)
    return targets


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def reverse_rows(path):
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")


def judged(path, edge, delay):
    """Set the entry that the audit judges (smallest slew, largest load) of the one arc in a table file."""
    tables = json.loads(path.read_text())
    tables["arcs"][0][f"cell_{edge}"][0][-1] = delay
    path.write_text(json.dumps(tables))


def lines(build):
    return {result["edge"]: audit.line(result) for result in audit.audit(KIT, LIBRARY, "inv_8", "mulu0", build)}


def test_clean_case_passes_both_edges(tmp_path):
    placed(tmp_path)
    results = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)
    assert [audit.line(result) for result in results] == [
        RISE + "pass, +13.64 % against 1/d - 1 = +13.64 % within 3.41 %",
        FALL + "pass, +0.25 % (0.1 ps) against at most 0.5 % or 0.5 ps",
    ]
    rise = results[0]
    assert rise["d"] == pytest.approx(D)
    assert rise["fingers"] == ["F3", "F4"]
    assert (rise["slew"], rise["load"], rise["nominal"], rise["hooked"]) == (1e-11, 5e-14, 44e-12, 50e-12)
    assert [(entry["slew"], entry["load"]) for entry in rise["study"]] == [(1.5e-9, 5e-16), (1.5e-9, 5e-14)]
    assert [entry["change"] for entry in rise["study"]] == pytest.approx([0.14, 296 / 260 - 1])


def test_slow_input_entries_gate_nothing(tmp_path):
    tables = placed(tmp_path)["hooked.json"]
    edit(tables, "[8.8e-11, 1.81e-10]", "[4.0e-11, -1.0e-12]")
    results = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)
    assert [result["verdict"] for result in results] == ["pass", "pass"]
    assert results[1]["study"][0]["change"] == pytest.approx(40 / 90 - 1)


@pytest.mark.parametrize("share, verdict", [(1.24, "pass"), (1.26, "fail"), (0.76, "pass"), (0.74, "fail")])
def test_rise_must_slow_by_1_over_d_minus_1_within_a_quarter(tmp_path, share, verdict):
    judged(placed(tmp_path)["hooked.json"], "rise", NOMINAL_RISE * (1 + EXPECTED * share))
    said = lines(tmp_path)
    assert said["rise"].startswith(RISE + verdict + f", {EXPECTED * share * 100:+.2f} % against 1/d - 1 = +13.64 % within 3.41 %")
    assert said["fall"].startswith(FALL + "pass")


@pytest.mark.parametrize("nominal, hooked, verdict", [
    (400e-12, 401.9e-12, "pass"), (400e-12, 402.1e-12, "fail"), (400e-12, 398.1e-12, "pass"), (400e-12, 397.9e-12, "fail"),
    (40e-12, 40.49e-12, "pass"), (40e-12, 40.51e-12, "fail"), (40e-12, 39.51e-12, "pass"), (40e-12, 39.49e-12, "fail"),
])
def test_fall_may_move_by_half_a_percent_or_half_a_picosecond(tmp_path, nominal, hooked, verdict):
    files = placed(tmp_path)
    judged(files["nominal.json"], "fall", nominal)
    judged(files["hooked.json"], "fall", hooked)
    said = lines(tmp_path)
    assert said["fall"].startswith(FALL + verdict + ", ")
    assert said["fall"].endswith(" ps) against at most 0.5 % or 0.5 ps")


@pytest.mark.parametrize("nominal, hooked, reason", [
    (1.9e-12, 1.9e-12, "nominal delay 1.9 ps is under 2 ps"),
    (2.1e-12, 1.9e-12, "hooked delay 1.9 ps is under 2 ps"),
    (1.9e-12, 2.1e-12, "nominal delay 1.9 ps is under 2 ps"),
    (-3e-12, -3e-12, "nominal delay -3 ps is under 2 ps"),
])
def test_delay_under_2_ps_cannot_be_judged_and_fails(tmp_path, nominal, hooked, reason):
    files = placed(tmp_path)
    judged(files["nominal.json"], "fall", nominal)
    judged(files["hooked.json"], "fall", hooked)
    assert lines(tmp_path)["fall"] == FALL + "fail, cannot be judged, " + reason


def test_delay_just_over_2_ps_is_judged(tmp_path):
    files = placed(tmp_path)
    judged(files["nominal.json"], "fall", 2.1e-12)
    judged(files["hooked.json"], "fall", 2.1e-12)
    assert lines(tmp_path)["fall"] == FALL + "pass, +0.00 % (0.0 ps) against at most 0.5 % or 0.5 ps"


def test_inverted_derate_fails_the_rise_arc(tmp_path):
    judged(placed(tmp_path)["hooked.json"], "rise", NOMINAL_RISE * D)
    said = lines(tmp_path)
    assert said["rise"] == RISE + "fail, -12.00 % against 1/d - 1 = +13.64 % within 3.41 %"
    assert said["fall"].startswith(FALL + "pass")


def test_derate_above_one_expects_a_faster_rise_within_a_quarter(tmp_path):
    files = placed(tmp_path)
    edit(files["derates.csv"], "0.9500", "1.1000")
    edit(files["derates.csv"], "0.6000", "1.1000")
    judged(files["hooked.json"], "rise", 40e-12)
    assert lines(tmp_path)["rise"] == RISE + "pass, -9.09 % against 1/d - 1 = -9.09 % within 2.27 %"


def test_derate_on_nmos_fails_the_fall_arc(tmp_path):
    files = placed(tmp_path)
    judged(files["hooked.json"], "rise", NOMINAL_RISE)
    judged(files["hooked.json"], "fall", 40e-12 * 1.11)
    said = lines(tmp_path)
    assert said["fall"] == FALL + "fail, +11.00 % (4.4 ps) against at most 0.5 % or 0.5 ps"
    assert said["rise"] == RISE + "fail, +0.00 % against 1/d - 1 = +13.64 % within 3.41 %"


@pytest.mark.parametrize("reversed_files", [(), ("derates.csv",), ("joined.csv", "fingers.csv"),
                                            ("derates.csv", "joined.csv", "fingers.csv", "devices.csv")])
def test_d_is_the_mean_derate_weighted_by_width_in_any_row_order(tmp_path, reversed_files):
    files = placed(tmp_path)
    for name in reversed_files:
        reverse_rows(files[name])
    rise = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)[0]
    assert rise["d"] == pytest.approx(D)
    assert sorted(rise["fingers"]) == ["F3", "F4"]
    assert rise["verdict"] == "pass"


def test_swapped_derates_give_another_d(tmp_path):
    derates = placed(tmp_path)["derates.csv"]
    edit(derates, "F3,pmos,0.1900,0.9500", "F3,pmos,0.1900,0.6000")
    edit(derates, "F4,pmos,0.1900,0.6000", "F4,pmos,0.1900,0.9500")
    rise = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)[0]
    assert rise["d"] == pytest.approx((0.6 * 1.0 + 0.95 * 0.25) / 1.25)
    assert rise["verdict"] == "fail"


def test_type_column_of_the_derate_table_does_not_set_the_class(tmp_path):
    edit(placed(tmp_path)["derates.csv"], "F3,pmos", "F3,nmos")
    rise, fall = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)
    assert rise["fingers"] == ["F3", "F4"]
    assert rise["d"] == pytest.approx(D)
    assert (rise["verdict"], fall["verdict"]) == ("pass", "pass")


@pytest.mark.parametrize("old, new, pattern", [
    ("F4,pmos,0.2500", "F4,nmos,0.2500", "finger F4 is nmos by the n-well, but its device X0 is a sky130_fd_pr__pfet_01v8_hvt"),
    ("F1,nmos,0.6500", "F1,pmos,0.6500", "finger F1 is pmos by the n-well, but its device X1 is a sky130_fd_pr__nfet_01v8"),
])
def test_finger_class_must_agree_with_the_extracted_model(tmp_path, old, new, pattern):
    edit(placed(tmp_path)["fingers.csv"], old, new)
    with pytest.raises(Failure, match=re.escape(pattern)):
        audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)


@pytest.mark.parametrize("left_out, pattern", [
    ("fingers.csv", r"finger table .* is missing"),
    ("joined.csv", r"joined table .* is missing"),
    ("devices.csv", r"device table .* is missing"),
    ("derates.csv", r"derate table .* is missing"),
    ("nominal.json", r"table file .*/nominal/tt_025/.* is missing"),
    ("hooked.json", r"table file .*/mulu0/tt_025/.* is missing"),
])
def test_missing_file_fails(tmp_path, left_out, pattern):
    placed(tmp_path, leave_out=(left_out,))
    with pytest.raises(Failure, match=pattern):
        audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)


@pytest.mark.parametrize("name, old, new, pattern", [
    ("hooked.json", '"related_pin": "A"', '"related_pin": "B"', r"has no arc A to Y"),
    ("hooked.json", "[5e-16, 5e-14]", "[5e-16, 5.1e-14]", r"differs from .* in the loads of output Y"),
    ("hooked.json", "[1e-11, 1.5e-09]", "[1.01e-11, 1.5e-09]", r"differs from .* in the slews of output Y"),
    ("hooked.json", '"hook": "mulu0"', '"hook": "nominal"', r"states cell .*, hook nominal and corner tt_025, not .*, mulu0 and tt_025"),
    ("hooked.json", "[8.8e-11, 1.81e-10]", "[8.8e-11, NaN]", r"cell_fall of arc A to Y holds nan, which is no finite number"),
    ("hooked.json", ", [8.8e-11, 1.81e-10]]", "]", r"cell_fall of arc A to Y is not 2 slews by 2 loads"),
    ("hooked.json", "[1.36e-11, 5.0e-11]", "[1.36e-11, 5.0e-11, 6.0e-11]", r"cell_rise of arc A to Y is not 2 slews by 2 loads"),
    ("nominal.json", '"cell_fall"', '"fall"', r"lacks or misstates 'cell_fall'"),
    ("nominal.json", '"arcs": [', '"arcs": [] and [', r"cannot be read as JSON"),
    ("derates.csv", "F4,pmos,0.1900,0.6000", "F4,pmos,0.1900,0.6O00", r"derates/hd/.* line 5: derate '0\.6O00' is no number"),
    ("derates.csv", "F4,pmos,0.1900,0.6000", "F4,pmos,0.1900,0", r"line 5 has derate 0.0, which is no positive finite number"),
    ("derates.csv", "F4,pmos,0.1900,0.6000\n", "", r"has no derate for pull-up finger F4 of output Y"),
    ("derates.csv", "F4,pmos,0.1900,0.6000\n", "F4,pmos,0.1900,0.6000\nF5,pmos,0.1900,0.6000\n", r"derates F5, which the finger table .* lacks"),
    ("derates.csv", "F4,pmos,0.1900,0.6000\n", "F4,pmos,0.1900,0.6000\nF4,pmos,0.1900,0.6000\n", r"line 6: finger 'F4' is empty or comes a second time"),
    ("derates.csv", "F4,pmos,0.1900,0.6000", "F4,pmos,0.6000", r"line 5 has 3 fields, not 4"),
    ("joined.csv", "F4,X0", "F5,X0", r"joins fingers F1, F2, F3, F5, but .* holds F1, F2, F3, F4"),
])
def test_garbled_or_inconsistent_input_fails(tmp_path, name, old, new, pattern):
    files = placed(tmp_path)
    edit(files[name], old, new)
    with pytest.raises(Failure, match=pattern):
        audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)


def test_output_without_pull_up_finger_fails(tmp_path):
    joined = placed(tmp_path)["joined.csv"]
    edit(joined, "A,Y,VPWR,VPB", "A,N1,VPWR,VPB")
    edit(joined, "A,VPWR,Y,VPB", "A,VPWR,N1,VPB")
    with pytest.raises(Failure, match="output Y has no pull-up finger"):
        audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)


def test_nominal_is_no_hook(tmp_path):
    placed(tmp_path, hook="nominal")
    with pytest.raises(Failure, match="hook nominal is the reference"):
        audit.audit(KIT, LIBRARY, "inv_8", "nominal", tmp_path)


def test_run_prints_every_line_and_writes_the_results(tmp_path, capsys):
    placed(tmp_path)
    results = audit.run(KIT, ["hd"], ["inv_8"], ["mulu0"], tmp_path)
    assert capsys.readouterr().out.splitlines() == [audit.line(result) for result in results]
    written = json.loads((tmp_path / "audit" / "hd" / "mulu0.json").read_text())
    assert (written["library"], written["hook"], written["corner"], written["not_audited"]) == ("hd", "mulu0", "tt_025", [])
    assert [result["verdict"] for result in written["results"]] == ["pass", "pass"]


def test_run_fails_after_printing_every_line(tmp_path, capsys):
    judged(placed(tmp_path)["hooked.json"], "rise", NOMINAL_RISE * D)
    with pytest.raises(Failure, match=re.escape("derate audit: 1 of 2 arc edges failed (first hd mulu0 inv_8 A to Y rise) "
                                                "and 1 of 2 cell audits could not run (first hd delvto inv_8)")):
        audit.run(KIT, [LIBRARY], ["inv_8"], ["mulu0", "delvto"], tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert printed[:2] == [RISE + "fail, -12.00 % against 1/d - 1 = +13.64 % within 3.41 %",
                           FALL + "pass, +0.25 % (0.1 ps) against at most 0.5 % or 0.5 ps"]
    assert re.fullmatch(r"audit hd delvto inv_8: fail, table file .*/delvto/tt_025/.* is missing", printed[2])
    assert len(printed) == 3
    written = json.loads((tmp_path / "audit" / "hd" / "delvto.json").read_text())
    assert written["results"] == [] and written["not_audited"][0]["cell"] == "inv_8"


def test_run_with_nothing_to_audit_fails(tmp_path):
    with pytest.raises(Failure, match="nothing to audit"):
        audit.run(KIT, ["hd"], [], ["mulu0"], tmp_path)


@pytest.mark.flow
def test_the_clean_build_passes_the_audit(tmp_path):
    """Design review DR1: the audit passes a correct build, on both edges of inv_8 for every library and hook."""
    build = Path(__file__).resolve().parent.parent / "build"
    parts = ["tables", "fingers", "joined", "extracted", "derates"]
    for part in parts:
        assert (build / part).is_dir(), f"{build / part} is missing; the flow tests read what the build wrote"
        shutil.copytree(build / part, tmp_path / part, ignore=shutil.ignore_patterns("*.spice", "*.ext", "*.sim"))
    results = audit.run(KIT, ["hd", "hdll"], ["inv_8"], ["mulu0", "delvto", "idmult"], tmp_path)
    assert len(results) == 2 * 3 * 2
    assert all(result["verdict"] == "pass" for result in results)
    rises = [result for result in results if result["edge"] == "rise"]
    assert all(0 < result["expected"] and result["change"] > 0 for result in rises)
