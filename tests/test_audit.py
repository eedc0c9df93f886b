import json
import re
import shutil
from pathlib import Path

import pytest

from mostrain import audit, report
from mostrain import kit as kits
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
RISE = "audit hd mulu0 inv_8 A to Y negative_unate rise: "
FALL = "audit hd mulu0 inv_8 A to Y negative_unate fall: "

# In the xnor2 case (hd xnor2_1) A falling with B low lifts Y through the stack
# F8 (derate 0.90) and F9 (0.80) of equal size, so d = 2 x 0.9 x 0.8 / 1.7. A
# rising with B high lifts Y through F10 (0.95) alone, after the inner NAND's
# output a_47_47# fell 20 ps after the input in the nominal run and 22 ps after
# it in the hooked one, out of a 60 ps rise: the 40 ps output stage slows by
# 1/0.95 - 1, so the rise is expected at 60 + 2 + 40 x (1/0.95 - 1) ps. A
# falling with B high lets Y fall 50 ps after it, and the NAND's output rises
# at 25 ps nominal and 28 ps hooked, so the fall is expected at 53 ps.
STACK = 1.44 / 1.7
XNOR_RISE = 60e-12
XNOR_SHIFT = (2e-12 + 40e-12 * (1 / 0.95 - 1)) / XNOR_RISE
XNOR_FALL = 53e-12

# In the dfrtp case (hd dfrtp_1) the clock's edge lets Q rise 300 ps after it through F28 (0.90) alone, after
# a_1283_21# fell at 150 ps nominal and 154 ps hooked, so the rise is expected at 300 + 4 + 150 x (1/0.9 - 1) ps. Q
# falls 260 ps after the edge, and a_1283_21# rises at 160 ps nominal and 166 ps hooked, so the fall is expected at
# 266 ps within 1.33 ps.
FLOP_RISE = 300e-12
FLOP_SHIFT = (4e-12 + 150e-12 * (1 / 0.9 - 1)) / FLOP_RISE
FLOP = "audit hd mulu0 dfrtp_1 CLK to Q non_unate "


def placed(build, hook="mulu0", leave_out=(), case="clean", cell="inv_8"):
    """A case copied to where the audit looks for it. Returns the copied files by their case name."""
    full = LIBRARY.full(cell)
    targets = {"fingers.csv": build / "fingers" / "hd" / f"{full}.csv",
               "joined.csv": build / "joined" / "hd" / f"{full}.csv",
               "devices.csv": build / "extracted" / "hd" / f"{full}.devices.csv",
               "derates.csv": build / "derates" / "hd" / f"{full}.csv",
               "nominal.json": build / "tables" / "hd" / "nominal" / "tt_025" / f"{full}.json",
               "hooked.json": build / "tables" / "hd" / hook / "tt_025" / f"{full}.json"}
    for name, target in targets.items():
        if name in leave_out:
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / case / name, target)
    return targets


def xnor(build, **options):
    return placed(build, case="xnor2", cell="xnor2_1", **options)


def flop(build, **options):
    """The dfrtp case, trimmed from what a job of hd dfrtp_1 writes: 2 by 2 tables with made-up figures, no power,
    leakage, capacitance or constraints, and derates of 0.90 on F28 (the output pull-up), 0.95 on F27 (the pull-up of
    the output stage's input net a_1283_21#) and 0.97 on every other PMOS finger. Its finger, joined and device tables
    are the build's."""
    return placed(build, case="dfrtp", cell="dfrtp_1", **options)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def reverse_rows(path):
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")


def changed(path, change, sense="negative_unate"):
    """Apply change to the arc of the given sense in a table file."""
    tables = json.loads(path.read_text())
    change(next(arc for arc in tables["arcs"] if arc["timing_sense"] == sense))
    path.write_text(json.dumps(tables))


def judged(path, edge, delay, sense="negative_unate"):
    """Set the entry that the audit judges (smallest slew, largest load) of one arc in a table file."""
    def change(arc):
        arc[f"cell_{edge}"][0][-1] = delay
    changed(path, change, sense)


def crossing(path, edge, net, time, sense="positive_unate"):
    """Set an inner net's time at the judged entry of one arc, adding the net with a table of nulls where it is new."""
    def change(arc):
        table = arc[f"inner_{edge}"].setdefault(net, [[None, None], [None, None]])
        table[0][-1] = time
    changed(path, change, sense)


def lines(build):
    return {result["edge"]: audit.line(result) for result in audit.audit(KIT, LIBRARY, "inv_8", "mulu0", build)}


def results(build, cell="xnor2_1"):
    """The audit's results for a gate cell, keyed by sense and edge."""
    return {(result["timing_sense"], result["edge"]): result for result in audit.audit(KIT, LIBRARY, cell, "mulu0", build)}


def said(build):
    return {key: audit.line(result) for key, result in results(build).items()}


def test_clean_case_passes_both_edges(tmp_path):
    placed(tmp_path)
    found = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)
    assert [audit.line(result) for result in found] == [
        RISE + "pass, +13.64 % against 1/d - 1 = +13.64 % within 3.41 %",
        FALL + "pass, +0.25 % (0.1 ps) against at most 0.5 % or 0.5 ps",
    ]
    rise, fall = found
    assert rise["d"] == pytest.approx(D)
    assert rise["fingers"] == ["F3", "F4"]
    assert (rise["states"], rise["inner"], rise["stage"]) == ({"nominal": "", "hooked": ""}, None, 44e-12)
    assert rise["expected_delay"] == pytest.approx(44e-12 / D)
    assert (fall["d"], fall["fingers"], fall["expected_delay"]) == (None, [], 40e-12)
    assert (rise["slew"], rise["load"], rise["nominal"], rise["hooked"]) == (1e-11, 5e-14, 44e-12, 50e-12)
    assert [(entry["slew"], entry["load"]) for entry in rise["study"]] == [(1.5e-9, 5e-16), (1.5e-9, 5e-14)]
    assert [entry["change"] for entry in rise["study"]] == pytest.approx([0.14, 296 / 260 - 1])


def test_slow_input_entries_gate_nothing(tmp_path):
    tables = placed(tmp_path)["hooked.json"]
    edit(tables, "[8.8e-11, 1.81e-10]", "[4.0e-11, -1.0e-12]")
    found = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)
    assert [result["verdict"] for result in found] == ["pass", "pass"]
    assert found[1]["study"][0]["change"] == pytest.approx(40 / 90 - 1)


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
    ("hooked.json", '"related_pin": "A"', '"related_pin": "B"', r"has no arc A to Y negative_unate"),
    ("hooked.json", "[5e-16, 5e-14]", "[5e-16, 5.1e-14]", r"differs from .* in the index values of arc A to Y negative_unate rise"),
    ("hooked.json", '"fall": {"slews": [1e-11', '"fall": {"slews": [1.01e-11', r"differs from .* index values of arc A to Y negative_unate fall"),
    ("hooked.json", '"index": {"rise"', '"index": {"high"', r"arc A to Y negative_unate has no index values of its rise tables"),
    ("hooked.json", '"hook": "mulu0"', '"hook": "nominal"', r"states cell .*, hook nominal and corner tt_025, not .*, mulu0 and tt_025"),
    ("hooked.json", "[8.8e-11, 1.81e-10]", "[8.8e-11, NaN]", r"cell_fall of arc A to Y negative_unate holds nan, which is no finite number"),
    ("hooked.json", ", [8.8e-11, 1.81e-10]]", "]", r"cell_fall of arc A to Y negative_unate is not 2 slews by 2 loads"),
    ("hooked.json", "[1.36e-11, 5.0e-11]", "[1.36e-11, 5.0e-11, 6.0e-11]", r"cell_rise of arc A to Y negative_unate is not 2 slews by 2 loads"),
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
    with pytest.raises(Failure, match="switch-level evaluation leaves Y floating, where the rise ends high"):
        audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)


def test_a_gate_net_that_settles_to_no_level_fails(tmp_path):
    joined = placed(tmp_path)["joined.csv"]
    edit(joined, "F3,X2,pmos,1.0000,0.1500,A,Y,VPWR", "F3,X2,pmos,1.0000,0.1500,N1,Y,VPWR")
    edit(joined, "F4,X0,pmos,0.2500,0.1500,A,VPWR,Y", "F4,X0,pmos,0.2500,0.1500,A,N1,N2")
    with pytest.raises(Failure, match="arc A to Y negative_unate rise in state '': the gate net N1 of finger F3 has no level"):
        audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)


def test_nominal_is_no_hook(tmp_path):
    placed(tmp_path, hook="nominal")
    with pytest.raises(Failure, match="hook nominal is the reference"):
        audit.audit(KIT, LIBRARY, "inv_8", "nominal", tmp_path)


def test_arcs_are_keyed_by_sense(tmp_path):
    xnor(tmp_path)
    assert said(tmp_path) == {
        ("negative_unate", "rise"): "audit hd mulu0 xnor2_1 A to Y negative_unate rise: pass, "
                                    "+18.13 % against 1/d - 1 = +18.06 % within 4.51 %",
        ("negative_unate", "fall"): "audit hd mulu0 xnor2_1 A to Y negative_unate fall: pass, "
                                    "+0.25 % (0.1 ps) against at most 0.5 % or 0.5 ps",
        ("positive_unate", "rise"): "audit hd mulu0 xnor2_1 A to Y positive_unate rise: pass, "
                                    "+6.83 % against +6.84 % within 1.71 %, from inner net a_47_47# +2.0 ps "
                                    "and 1/d - 1 = +5.26 % of the output stage's 40.0 ps",
        ("positive_unate", "fall"): "audit hd mulu0 xnor2_1 A to Y positive_unate fall: pass, "
                                    "+6.20 % (3.1 ps) against +3.0 ps from inner net a_47_47# within 0.5 % or 0.5 ps",
    }


def test_an_arc_held_twice_with_one_sense_fails(tmp_path):
    edit(xnor(tmp_path)["nominal.json"], '"timing_sense": "positive_unate"', '"timing_sense": "negative_unate"')
    with pytest.raises(Failure, match="holds arc A to Y negative_unate twice"):
        results(tmp_path)


def test_a_sense_that_the_audit_does_not_know_fails(tmp_path):
    tables = xnor(tmp_path)
    for name in ("nominal.json", "hooked.json"):
        edit(tables[name], '"timing_sense": "positive_unate"', '"timing_sense": "non_unate"')
    with pytest.raises(Failure, match="the audit knows no sense 'non_unate'"):
        results(tmp_path)


def test_a_timing_type_that_the_audit_does_not_know_fails(tmp_path):
    tables = xnor(tmp_path)
    for name in ("nominal.json", "hooked.json"):
        edit(tables[name], '"timing_type": "combinational"', '"timing_type": "falling_edge"')
    with pytest.raises(Failure, match="the audit knows no timing type 'falling_edge'"):
        results(tmp_path)


def test_a_disable_arc_is_left_out(tmp_path):
    tables = xnor(tmp_path)
    for name in ("nominal.json", "hooked.json"):
        changed(tables[name], lambda arc: arc.update(timing_type="three_state_disable"), "positive_unate")
    assert sorted(results(tmp_path)) == [("negative_unate", "fall"), ("negative_unate", "rise")]


@pytest.mark.parametrize("timing_type, sense, edge, level", [
    ("combinational", "positive_unate", "rise", 1), ("combinational", "positive_unate", "fall", 0),
    ("combinational", "negative_unate", "rise", 0), ("combinational", "negative_unate", "fall", 1),
    ("three_state_enable", "positive_unate", "rise", 1), ("three_state_enable", "positive_unate", "fall", 1),
    ("three_state_enable", "negative_unate", "rise", 0), ("three_state_enable", "negative_unate", "fall", 0),
    ("rising_edge", "non_unate", "rise", 1), ("rising_edge", "non_unate", "fall", 1),
])
def test_an_enable_or_a_clock_ends_at_one_level_for_both_output_edges(timing_type, sense, edge, level):
    assert audit.related_level(timing_type, sense, edge) == level


@pytest.mark.parametrize("first, second", [("0.9000", "0.8000"), ("0.8000", "0.9000")])
@pytest.mark.parametrize("reversed_files", [(), ("joined.csv", "fingers.csv", "derates.csv")])
def test_a_stack_gives_the_series_combination_in_both_orders(tmp_path, first, second, reversed_files):
    tables = xnor(tmp_path)
    edit(tables["derates.csv"], "F8,pmos,0.1800,0.9000", f"F8,pmos,0.1800,{first}")
    edit(tables["derates.csv"], "F9,pmos,0.1800,0.8000", f"F9,pmos,0.1800,{second}")
    for name in reversed_files:
        reverse_rows(tables[name])
    rise = results(tmp_path)[("negative_unate", "rise")]
    assert rise["d"] == pytest.approx(STACK)
    assert sorted(rise["fingers"]) == ["F8", "F9"]
    assert rise["verdict"] == "pass"


def test_the_pull_up_is_taken_in_the_arcs_own_state(tmp_path):
    xnor(tmp_path)
    found = results(tmp_path)
    assert (found[("positive_unate", "rise")]["d"], found[("positive_unate", "rise")]["fingers"]) == (0.95, ["F10"])
    assert found[("positive_unate", "rise")]["states"] == {"nominal": "B", "hooked": "B"}


def test_a_derate_table_calling_the_stack_nmos_changes_nothing(tmp_path):
    tables = xnor(tmp_path)
    edit(tables["derates.csv"], "F8,pmos", "F8,nmos")
    edit(tables["derates.csv"], "F9,pmos", "F9,nmos")
    rise = results(tmp_path)[("negative_unate", "rise")]
    assert (rise["d"], sorted(rise["fingers"])) == (pytest.approx(STACK), ["F8", "F9"])


def test_the_inner_stage_shift_is_added(tmp_path):
    xnor(tmp_path)
    found = results(tmp_path)
    rise, fall = found[("positive_unate", "rise")], found[("positive_unate", "fall")]
    assert rise["inner"] == {"net": "a_47_47#", "nominal": 20e-12, "hooked": 22e-12, "shift": pytest.approx(2e-12)}
    assert rise["stage"] == pytest.approx(40e-12)
    assert rise["expected_delay"] == pytest.approx(XNOR_RISE * (1 + XNOR_SHIFT))
    assert fall["inner"] == {"net": "a_47_47#", "nominal": 25e-12, "hooked": 28e-12, "shift": pytest.approx(3e-12)}
    assert fall["expected_delay"] == pytest.approx(XNOR_FALL)
    assert (rise["verdict"], fall["verdict"]) == ("pass", "pass")


def test_the_same_case_with_the_inner_shift_left_out_fails(tmp_path):
    hooked = xnor(tmp_path)["hooked.json"]
    crossing(hooked, "rise", "a_47_47#", 20e-12)
    crossing(hooked, "fall", "a_47_47#", 25e-12)
    lines = said(tmp_path)
    assert lines[("positive_unate", "rise")].endswith(
        "rise: fail, +6.83 % against +3.51 % within 0.88 %, from inner net a_47_47# +0.0 ps "
        "and 1/d - 1 = +5.26 % of the output stage's 40.0 ps")
    assert lines[("positive_unate", "fall")].endswith(
        "fall: fail, +6.20 % (3.1 ps) against +0.0 ps from inner net a_47_47# within 0.5 % or 0.5 ps")


@pytest.mark.parametrize("share, verdict", [(1.24, "pass"), (1.26, "fail"), (0.76, "pass"), (0.74, "fail")])
def test_rise_after_an_inner_stage_must_move_by_the_expected_change_within_a_quarter(tmp_path, share, verdict):
    judged(xnor(tmp_path)["hooked.json"], "rise", XNOR_RISE * (1 + XNOR_SHIFT * share), "positive_unate")
    assert said(tmp_path)[("positive_unate", "rise")].startswith(
        f"audit hd mulu0 xnor2_1 A to Y positive_unate rise: {verdict}, {XNOR_SHIFT * share * 100:+.2f} % against +6.84 % within 1.71 %")


@pytest.mark.parametrize("nominal, inner, hooked, verdict", [
    (50e-12, 3e-12, 53.49e-12, "pass"), (50e-12, 3e-12, 53.51e-12, "fail"),
    (50e-12, 3e-12, 52.51e-12, "pass"), (50e-12, 3e-12, 52.49e-12, "fail"),
    (400e-12, 10e-12, 412.0e-12, "pass"), (400e-12, 10e-12, 412.1e-12, "fail"),
    (400e-12, 10e-12, 408.0e-12, "pass"), (400e-12, 10e-12, 407.9e-12, "fail"),
])
def test_fall_after_an_inner_stage_may_miss_its_expected_delay_by_half_a_percent_or_half_a_picosecond(
        tmp_path, nominal, inner, hooked, verdict):
    tables = xnor(tmp_path)
    judged(tables["nominal.json"], "fall", nominal, "positive_unate")
    judged(tables["hooked.json"], "fall", hooked, "positive_unate")
    crossing(tables["hooked.json"], "fall", "a_47_47#", 25e-12 + inner)
    fall = results(tmp_path)[("positive_unate", "fall")]
    assert fall["expected_delay"] == pytest.approx(nominal + inner)
    assert fall["verdict"] == verdict


@pytest.mark.parametrize("inner, verdict", [(58.1e-12, "fail, cannot be judged, output stage delay 1.9 ps is under 2 ps"),
                                             (57.9e-12, "pass")])
def test_an_output_stage_under_2_ps_cannot_be_judged(tmp_path, inner, verdict):
    tables = xnor(tmp_path)
    crossing(tables["nominal.json"], "rise", "a_47_47#", inner)
    crossing(tables["hooked.json"], "rise", "a_47_47#", inner)
    judged(tables["hooked.json"], "rise", XNOR_RISE / 0.95 - inner * (1 / 0.95 - 1), "positive_unate")
    assert said(tmp_path)[("positive_unate", "rise")].startswith(f"audit hd mulu0 xnor2_1 A to Y positive_unate rise: {verdict}")


@pytest.mark.parametrize("nominal, hooked, reason", [
    (1.9e-12, 1.9e-12, "nominal delay 1.9 ps is under 2 ps"),
    (2.1e-12, 1.9e-12, "hooked delay 1.9 ps is under 2 ps"),
])
def test_a_delay_under_2_ps_after_an_inner_stage_cannot_be_judged(tmp_path, nominal, hooked, reason):
    tables = xnor(tmp_path)
    for name, delay in (("nominal.json", nominal), ("hooked.json", hooked)):
        judged(tables[name], "fall", delay, "positive_unate")
        crossing(tables[name], "fall", "a_47_47#", 1e-12)
    fall = results(tmp_path)[("positive_unate", "fall")]
    assert fall["inner"]["net"] == "a_47_47#"
    assert audit.line(fall).endswith("fall: fail, cannot be judged, " + reason)


@pytest.mark.parametrize("first, second, picked", [(15e-12, 20e-12, "a_47_47#"), (20e-12, 15e-12, "a_129_47#")])
@pytest.mark.parametrize("order", ["net first", "net last"])
def test_the_stage_before_the_output_is_the_inner_net_that_crosses_last(first, second, picked, order):
    nominal = {"a_129_47#": [[first]], "a_47_47#": [[second]]}
    if order == "net last":
        nominal = dict(reversed(list(nominal.items())))
    hooked = {net: [[time + 1e-12]] for net, [[time]] in nominal.items()}
    inner = audit.inner_stage(nominal, hooked, 50e-12, {"A_129_47#", "A_47_47#"})
    assert inner["net"] == picked and inner["nominal"] == max(first, second)
    assert inner["shift"] == pytest.approx(1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("first", [15e-12, 25e-12])
def test_an_inner_net_off_the_driving_network_is_no_stage(tmp_path, first):
    """a_129_47#, the mid-node of the NAND's pull-down stack, gates no finger, so it never counts, earlier or later."""
    tables = xnor(tmp_path)
    for name in ("nominal.json", "hooked.json"):
        def change(arc):
            arc["inner_rise"] = {"a_129_47#": [[None, first], [None, None]], **arc["inner_rise"]}
        changed(tables[name], change, "positive_unate")
    crossing(tables["nominal.json"], "rise", "a_47_47#", 20e-12)
    rise = results(tmp_path)[("positive_unate", "rise")]
    assert rise["inner"]["net"] == "a_47_47#"


@pytest.mark.parametrize("time", [60e-12, 61e-12])
def test_an_inner_net_that_crosses_after_the_output_is_no_stage_before_it(tmp_path, time):
    tables = xnor(tmp_path)
    crossing(tables["nominal.json"], "rise", "a_47_47#", time)
    rise = results(tmp_path)[("positive_unate", "rise")]
    assert (rise["inner"], rise["stage"]) == (None, XNOR_RISE)
    assert rise["expected"] == pytest.approx(1 / 0.95 - 1)


def test_an_inner_net_that_never_crosses_leaves_the_whole_delay_to_the_output_stage(tmp_path):
    xnor(tmp_path)
    rise = results(tmp_path)[("negative_unate", "rise")]
    assert (rise["inner"], rise["stage"]) == (None, 80e-12)


def test_an_inner_net_that_crossed_only_in_the_nominal_run_fails(tmp_path):
    crossing(xnor(tmp_path)["hooked.json"], "fall", "a_47_47#", None)
    assert said(tmp_path)[("positive_unate", "fall")] == (
        "audit hd mulu0 xnor2_1 A to Y positive_unate fall: fail, inner net a_47_47# crossed at 25.0 ps "
        "in the nominal run but has no time in the hooked one")


def test_the_hooked_tables_state_sets_d_and_both_states_are_said(tmp_path):
    placed(tmp_path, case="a2bb2oi", cell="a2bb2oi_1")
    rise = results(tmp_path, "a2bb2oi_1")[("positive_unate", "rise")]
    # F8 (0.90) in series with F9 (0.80) and F10 (0.70) side by side, all of one size: 6 in series with 10 over 20/3 in
    # series with 40/3
    assert rise["d"] == pytest.approx(3.75 / (40 / 9))
    assert rise["fingers"] == ["F8", "F9", "F10"]
    assert rise["states"] == {"nominal": "!A2_N&!B1&B2", "hooked": "!A2_N&!B1&!B2"}
    assert audit.line(rise).endswith(", nominal state !A2_N&!B1&B2, hooked state !A2_N&!B1&!B2")
    assert rise["verdict"] == "pass"


def test_the_same_hooked_delay_fails_in_the_nominal_tables_state(tmp_path):
    # with the hooked table keeping the nominal state, B2 high leaves F8 in series with F10 alone, d = 2 x 0.9 x 0.7 / 1.6
    hooked = placed(tmp_path, case="a2bb2oi", cell="a2bb2oi_1")["hooked.json"]
    edit(hooked, '"cell_rise_state": [[0, 0], [1, 1]]', '"cell_rise_state": [[1, 1], [1, 1]]')
    rise = results(tmp_path, "a2bb2oi_1")[("positive_unate", "rise")]
    assert rise["d"] == pytest.approx(1.26 / 1.6)
    assert rise["fingers"] == ["F8", "F10"]
    assert rise["verdict"] == "fail"


@pytest.mark.parametrize("name, old, new, pattern", [
    ("hooked.json", '"inner_rise"', '"inner_rising"', r"has no inner_rise for arc A to Y negative_unate, so its inner stages cannot be told"),
    ("nominal.json", '"inner_fall": {"a_47_47#": [[1.8e-11, 2.5e-11], [1.1e-10, 1.3e-10]]}', '"inner_fall": []',
     r"inner_fall of arc A to Y positive_unate is no table per inner net"),
    ("hooked.json", '"inner_fall": {"a_47_47#": [[2.0e-11', '"inner_fall": {"a_48_47#": [[2.0e-11',
     r"name different inner nets in inner_fall of arc A to Y positive_unate"),
    ("hooked.json", "[[1.6e-11, 2.2e-11], [1.05e-10, 1.2e-10]]", "[[1.6e-11, 2.2e-11]]",
     r"inner_rise a_47_47# of arc A to Y positive_unate is not 2 slews by 2 loads"),
    ("hooked.json", "[[1.6e-11, 2.2e-11], [1.05e-10, 1.2e-10]]", '[[1.6e-11, "2.2e-11"], [1.05e-10, 1.2e-10]]',
     r"inner_rise a_47_47# of arc A to Y positive_unate holds '2.2e-11', which is no finite number"),
    ("hooked.json", "[[2.7e-11, 6.41e-11]", "[[2.7e-11, null]", r"cell_rise of arc A to Y positive_unate holds null, which is no finite number"),
    ("nominal.json", '"cell_fall_state": [[0, 0], [0, 0]],\n   "inner_rise": {"a_47_47#": [[1.5e-11',
     '"cell_fall_state": [[0, 1], [0, 0]],\n   "inner_rise": {"a_47_47#": [[1.5e-11',
     r"cell_fall_state of arc A to Y positive_unate holds 1, which names none of the arc's 1 states"),
    ("nominal.json", '"cell_fall_state": [[0, 0], [0, 0]],\n   "inner_rise": {"a_47_47#": [[1.5e-11',
     '"cell_fall_state": [[0, 0.0], [0, 0]],\n   "inner_rise": {"a_47_47#": [[1.5e-11',
     r"cell_fall_state of arc A to Y positive_unate holds 0.0, which names none"),
    ("hooked.json", '"states": ["B"]', '"states": ["C"]', r"state 'C' names 'C', which is no side input or comes twice"),
    ("hooked.json", '"states": ["B"]', '"states": ["B&A"]', r"state 'B&A' names 'A', which is no side input"),
    ("hooked.json", '"states": ["B"]', '"states": ["B&!B"]', r"state 'B&!B' names 'B', which is no side input or comes twice"),
    ("nominal.json", '"states": ["B"]', '"states": [""]', r"state '' gives input B no level"),
    ("hooked.json", '"states": ["B"]', '"states": "B"', r"states of arc A to Y positive_unate is no list of when strings"),
    ("hooked.json", '"states": ["B"]', '"states": ["!B"]', r"switch-level evaluation leaves Y low, where the rise ends high"),
    ("joined.csv", "F10,X7,pmos,1.0000,0.1500,a_47_47#", "F10,X7,pmos,1.0000,0.1500,",
     r"finger F10 has gate net '', which no input, supply or finger drives"),
    ("joined.csv", "F10,X7,pmos,1.0000,0.1500,a_47_47#", "F10,X7,pmos,1.0000,0.1500,a_48_47#",
     r"finger F10 has gate net 'A_48_47#', which no input, supply or finger drives"),
    ("joined.csv", "F6,X1,pmos,1.0000,0.1500,B,a_47_47#,VPWR", "F6,X1,pmos,1.0000,0.1500,B,a_47_47#,VGND",
     r"conducting fingers join net VPWR, which is high, to net VGND, which is low"),
    ("fingers.csv", "F10,pmos,1.0000,0.1500", "F10,pmos,1.0000,0.0000", r"finger F10 has no positive l_um"),
])
def test_garbled_gate_cell_input_fails(tmp_path, name, old, new, pattern):
    edit(xnor(tmp_path)[name], old, new)
    with pytest.raises(Failure, match=pattern):
        results(tmp_path)


def test_the_report_shows_the_audits_fields(tmp_path):
    xnor(tmp_path)
    for hook in ("mulu0", "delvto", "idmult"):
        if hook != "mulu0":
            shutil.copytree(tmp_path / "tables" / "hd" / "mulu0", tmp_path / "tables" / "hd" / hook)
            for path in (tmp_path / "tables" / "hd" / hook).rglob("*.json"):
                edit(path, '"hook": "mulu0"', f'"hook": "{hook}"')
    audit.run(KIT, ["hd"], {"hd": ["xnor2_1"]}, ["mulu0", "delvto", "idmult"], tmp_path)
    shown = report.audited([LIBRARY], tmp_path)
    assert "| hd | mulu0 | xnor2_1 | A to Y negative_unate | rise | 0.8471 |  |  | +18.13 | +18.06 | pass | +15.63 | +17.24 |" in shown
    assert "| hd | idmult | xnor2_1 | A to Y positive_unate | rise | 0.9500 | a_47_47# | +2.0 | +6.83 | +6.84 | pass | +5.56 | +6.45 |" in shown
    assert "| hd | delvto | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +3.0 | +6.20 | +6.00 | pass | +8.33 | +4.55 |" in shown


def test_run_prints_every_line_and_writes_the_results(tmp_path, capsys):
    placed(tmp_path)
    found = audit.run(KIT, ["hd"], {"hd": ["inv_8"]}, ["mulu0"], tmp_path)
    assert capsys.readouterr().out.splitlines() == [audit.line(result) for result in found]
    written = json.loads((tmp_path / "audit" / "hd" / "mulu0.json").read_text())
    assert (written["library"], written["hook"], written["corner"], written["not_audited"]) == ("hd", "mulu0", "tt_025", [])
    assert [result["verdict"] for result in written["results"]] == ["pass", "pass"]


def test_run_fails_after_printing_every_line(tmp_path, capsys):
    judged(placed(tmp_path)["hooked.json"], "rise", NOMINAL_RISE * D)
    with pytest.raises(Failure, match=re.escape("derate audit: 1 of 2 arc edges failed (first hd mulu0 inv_8 A to Y negative_unate rise) "
                                                "and 1 of 2 cell audits could not run (first hd delvto inv_8)")):
        audit.run(KIT, [LIBRARY], {LIBRARY.name: ["inv_8"]}, ["mulu0", "delvto"], tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert printed[:2] == [RISE + "fail, -12.00 % against 1/d - 1 = +13.64 % within 3.41 %",
                           FALL + "pass, +0.25 % (0.1 ps) against at most 0.5 % or 0.5 ps"]
    assert re.fullmatch(r"audit hd delvto inv_8: fail, table file .*/delvto/tt_025/.* is missing", printed[2])
    assert len(printed) == 3
    written = json.loads((tmp_path / "audit" / "hd" / "delvto.json").read_text())
    assert written["results"] == [] and written["not_audited"][0]["cell"] == "inv_8"


def test_run_with_nothing_to_audit_fails(tmp_path):
    with pytest.raises(Failure, match="nothing to audit"):
        audit.run(KIT, ["hd"], {"hd": []}, ["mulu0"], tmp_path)


@pytest.mark.flow
def test_the_clean_build_passes_the_audit(tmp_path):
    """Design review DR1 and R3: the audit passes a correct build, on both edges of every arc that it judges in the hooked
    cells, for every library and hook."""
    build = Path(__file__).resolve().parent.parent / "build"
    # the CI sample hooks fewer cells than the main job
    cells = {library: [cell for cell in KIT.hooked if audit.table_path(build, KIT.library(library), "mulu0", KIT.library(library).full(cell)).is_file()]
             for library in ("hd", "hdll")}
    for library, found in cells.items():
        assert set(KIT.chosen("hooked", library, sample=True)) <= set(found)
    parts = ["tables", "fingers", "joined", "extracted", "derates"]
    for part in parts:
        assert (build / part).is_dir(), f"{build / part} is missing; the flow tests read what the build wrote"
        shutil.copytree(build / part, tmp_path / part, ignore=shutil.ignore_patterns("*.spice", "*.ext", "*.sim"))
    found = audit.run(KIT, ["hd", "hdll"], cells, ["mulu0", "delvto", "idmult"], tmp_path)
    for library in ("hd", "hdll"):
        for cell in cells[library]:
            tables = json.loads(audit.table_path(tmp_path, KIT.library(library), "nominal", KIT.library(library).full(cell)).read_text())
            for hook in ("mulu0", "delvto", "idmult"):
                mine = [result for result in found if (result["library"], result["cell"], result["hook"]) == (library, cell, hook)]
                judged = [edge for arc in tables["arcs"] if arc["timing_type"] not in audit.LEFT_OUT for edge in arc["index"]]
                assert len(mine) == len(judged), f"{library} {hook} {cell}"
    # the fall arcs of signoff/pending's listed misses are the only ones that may miss
    assert all(result["verdict"] in ("pass", "listed miss") for result in found)
    assert all(result["edge"] == "fall" for result in found if result["verdict"] == "listed miss")
    rises = [result for result in found if result["edge"] == "rise" and result["cell"] == "inv_8"]
    assert rises and all(0 < result["expected"] and result["change"] > 0 for result in rises)


def test_a_listed_miss_is_printed_and_does_not_fail(tmp_path, capsys):
    judged(placed(tmp_path)["hooked.json"], "rise", NOMINAL_RISE * D)
    results = audit.run(KIT, ["hd"], {"hd": ["inv_8"]}, ["mulu0"], tmp_path, listed=[("hd/*/inv_8/A/Y/negative_unate/rise", "a reason")])
    assert [result["verdict"] for result in results] == ["listed miss", "pass"]
    assert capsys.readouterr().out.splitlines()[0].startswith(RISE + "listed miss, -12.00 %")


@pytest.mark.parametrize("pattern", ["hd/*/inv_8/A/Y/negative_unate/fall", "hd/delvto/inv_8/A/Y/negative_unate/rise"])
def test_a_miss_listed_under_another_item_fails(tmp_path, pattern):
    judged(placed(tmp_path)["hooked.json"], "rise", NOMINAL_RISE * D)
    with pytest.raises(Failure, match="1 of 2 arc edges failed"):
        audit.run(KIT, ["hd"], {"hd": ["inv_8"]}, ["mulu0"], tmp_path, listed=[(pattern, "a reason")])


def test_a_listed_row_under_which_nothing_fails_must_go(tmp_path):
    placed(tmp_path)
    with pytest.raises(Failure, match=re.escape("nothing failed under the listed miss mostrain:audit:hd/mulu0/inv_8/A/Y/negative_unate/rise")):
        audit.run(KIT, ["hd"], {"hd": ["inv_8"]}, ["mulu0"], tmp_path, listed=[("hd/mulu0/inv_8/A/Y/negative_unate/rise", "a reason")])


def test_a_listed_row_of_a_cell_not_audited_is_not_judged(tmp_path):
    placed(tmp_path)
    results = audit.run(KIT, ["hd"], {"hd": ["inv_8"]}, ["mulu0"], tmp_path, listed=[("hd/*/a2bb2oi_1/A1_N/Y/positive_unate/fall", "a reason")])
    assert [result["verdict"] for result in results] == ["pass", "pass"]


def test_the_slow_input_study_takes_the_last_of_three_slews(tmp_path, monkeypatch):
    """The study entry "largest slew, smallest load" reads the last slew, not the second, on an axis of three.

    The tables come from a stand-in for read_tables in the form that it returns, beside the clean case's finger, joined,
    device and derate files."""
    slews, loads = [1e-11, 2e-10, 1.5e-9], [5e-16, 5e-15, 5e-14]
    # nominal, then hooked; every entry differs, and the judged entry (smallest slew, largest load) is the clean case's
    cells = {"rise": ([[12e-12, 30e-12, 44e-12], [80e-12, 120e-12, 160e-12], [150e-12, 210e-12, 260e-12]],
                      [[13.6e-12, 34e-12, 50e-12], [91e-12, 137e-12, 182e-12], [171e-12, 239e-12, 296e-12]]),
             "fall": ([[10e-12, 25e-12, 40e-12], [50e-12, 90e-12, 130e-12], [90e-12, 140e-12, 180e-12]],
                      [[10.1e-12, 25.1e-12, 40.1e-12], [51e-12, 91e-12, 131e-12], [99e-12, 141e-12, 181e-12]])}

    def read_tables(path, full, hook):
        assert full == FULL
        which = 0 if hook == audit.REFERENCE else 1
        arc = {"states": [""], "timing_type": "combinational", "inner_rise": {}, "inner_fall": {}}
        for edge, tables in cells.items():
            arc |= {f"index_{edge}": {"slews": slews, "loads": loads}, f"cell_{edge}": tables[which],
                    f"cell_{edge}_state": [[0] * len(loads) for _ in slews]}
        return {"arcs": {("Y", "A", "negative_unate"): arc}}

    placed(tmp_path, leave_out=("nominal.json", "hooked.json"))
    monkeypatch.setattr(audit, "read_tables", read_tables)
    rise, fall = audit.audit(KIT, LIBRARY, "inv_8", "mulu0", tmp_path)
    assert (rise["slew"], rise["load"], rise["nominal"], rise["hooked"], rise["verdict"]) == (1e-11, 5e-14, 44e-12, 50e-12, "pass")
    for result, (nominal, hooked) in ((rise, (150e-12, 171e-12)), (fall, (90e-12, 99e-12))):
        smallest, largest = result["study"]
        assert (smallest["entry"], smallest["slew"], smallest["load"]) == ("largest slew, smallest load", 1.5e-9, 5e-16)
        assert (smallest["nominal"], smallest["hooked"]) == (nominal, hooked)
        assert smallest["change"] == pytest.approx(hooked / nominal - 1)
        assert (largest["entry"], largest["slew"], largest["load"]) == ("largest slew, largest load", 1.5e-9, 5e-14)
    assert (rise["study"][1]["nominal"], rise["study"][1]["hooked"]) == (260e-12, 296e-12)
    assert (fall["study"][1]["nominal"], fall["study"][1]["hooked"]) == (180e-12, 181e-12)


def flop_results(build):
    return {(result["related_pin"], result["edge"]): result for result in audit.audit(KIT, LIBRARY, "dfrtp_1", "mulu0", build)}


def test_a_flip_flop_is_judged_on_both_edges_of_its_clock_arc_and_its_clear_is_left_out(tmp_path):
    flop(tmp_path)
    found = flop_results(tmp_path)
    assert [audit.line(result) for result in found.values()] == [
        FLOP + "rise: pass, +6.67 % against +6.89 % within 1.72 %, from inner net a_1283_21# +4.0 ps "
               "and 1/d - 1 = +11.11 % of the output stage's 150.0 ps",
        FLOP + "fall: pass, +2.50 % (6.5 ps) against +6.0 ps from inner net a_1283_21# within 0.5 % or 0.5 ps",
    ]
    rise, fall = found[("CLK", "rise")], found[("CLK", "fall")]
    assert (rise["d"], rise["fingers"]) == (pytest.approx(0.9), ["F28"])
    assert rise["states"] == {"nominal": "D&RESET_B", "hooked": "D&RESET_B"}
    assert fall["states"] == {"nominal": "!D&RESET_B", "hooked": "!D&RESET_B"}
    assert fall["inner"] == {"net": "a_1283_21#", "nominal": 160e-12, "hooked": 166e-12, "shift": pytest.approx(6e-12)}
    assert rise["expected_delay"] == pytest.approx(FLOP_RISE * (1 + FLOP_SHIFT))


def test_the_clear_arc_is_left_out_however_far_it_moves(tmp_path):
    """The hooked clear arc already moves by 8 to 12 %, which no fall arc may. Made faster by half, it is still left out."""
    hooked = flop(tmp_path)["hooked.json"]
    changed(hooked, lambda arc: arc.update(cell_fall=[[75e-12, 115e-12], [130e-12, 170e-12]]), "positive_unate")
    assert sorted(flop_results(tmp_path)) == [("CLK", "fall"), ("CLK", "rise")]


@pytest.mark.parametrize("share, verdict", [(1.24, "pass"), (1.26, "fail"), (0.76, "pass"), (0.74, "fail")])
def test_the_clock_arcs_rise_must_move_by_its_expected_change_within_a_quarter(tmp_path, share, verdict):
    judged(flop(tmp_path)["hooked.json"], "rise", FLOP_RISE * (1 + FLOP_SHIFT * share), "non_unate")
    assert audit.line(flop_results(tmp_path)[("CLK", "rise")]).startswith(
        FLOP + f"rise: {verdict}, {FLOP_SHIFT * share * 100:+.2f} % against +6.89 % within 1.72 %")


@pytest.mark.parametrize("hooked, verdict", [(267.32e-12, "pass"), (267.34e-12, "fail"), (264.68e-12, "pass"), (264.66e-12, "fail")])
def test_the_clock_arcs_fall_may_miss_its_expected_delay_by_half_a_percent(tmp_path, hooked, verdict):
    judged(flop(tmp_path)["hooked.json"], "fall", hooked, "non_unate")
    fall = flop_results(tmp_path)[("CLK", "fall")]
    assert fall["expected_delay"] == pytest.approx(266e-12)
    assert fall["verdict"] == verdict


def test_the_clock_arcs_fall_fails_without_the_shift_of_the_master_and_slave_stages(tmp_path):
    crossing(flop(tmp_path)["hooked.json"], "fall", "a_1283_21#", 160e-12, "non_unate")
    assert audit.line(flop_results(tmp_path)[("CLK", "fall")]) == (
        FLOP + "fall: fail, +2.50 % (6.5 ps) against +0.0 ps from inner net a_1283_21# within 0.5 % or 0.5 ps")


@pytest.mark.parametrize("time", [200e-12, 100e-12])
def test_a_latch_net_that_crosses_later_or_earlier_is_no_stage_of_the_output(tmp_path, time):
    """a_1108_47#, the slave latch's net, gates no finger of Q's output stage, so a_1283_21# stays the stage before it."""
    tables = flop(tmp_path)
    for name in ("nominal.json", "hooked.json"):
        crossing(tables[name], "rise", "a_1108_47#", time, "non_unate")
    assert flop_results(tmp_path)[("CLK", "rise")]["inner"]["net"] == "a_1283_21#"


@pytest.mark.parametrize("name, old, new, pattern", [
    ("hooked.json", '"index": {"rise": {"slews": [1e-11, 1.5e-09], "loads": [5e-16, 5e-14]}, "fall"',
     '"index": {"fall"', r"arc CLK to Q non_unate has no index values of its rise tables"),
    ("nominal.json", '"index": {"rise": {"slews": [1e-11, 1.5e-09], "loads": [5e-16, 5e-14]}, "fall"',
     '"index": {"rise": {"slews": [1e-11, 1.5e-09], "loads": [5e-16, 5e-14]}, "rose": {"slews": [1e-11], "loads": [5e-16]}, "fall"',
     r"arc CLK to Q non_unate has index values of the output edge 'rose', which is neither rise nor fall"),
    ("hooked.json", '"cell_fall": [[2.04e-10', '"cell_falls": [[2.04e-10', r"lacks or misstates 'cell_fall'"),
    ("nominal.json", '"inner_rise": {"a_761_289#"', '"inner_rose": {"a_761_289#"', r"has no inner_rise for arc CLK to Q non_unate"),
    ("hooked.json", '"states": ["D&RESET_B", "!D&RESET_B"]', '"states": ["!D&RESET_B", "D&RESET_B"]',
     r"arc CLK to Q non_unate rise in state '!D&RESET_B': the state holds D low, where the rise stores high"),
    ("hooked.json", '"states": ["D&RESET_B", "!D&RESET_B"]', '"states": ["D&!RESET_B", "!D&RESET_B"]',
     r"in state 'D&!RESET_B': no stable state leaves output Q high$"),
    ("hooked.json", '"states": ["D&RESET_B", "!D&RESET_B"]', '"states": ["D", "!D&RESET_B"]', r"state 'D' gives input RESET_B no level"),
    ("nominal.json", '"timing_sense": "non_unate"', '"timing_sense": "positive_unate"',
     r"the audit knows no sense 'positive_unate' of a rising_edge arc"),
])
def test_a_garbled_flip_flop_table_fails(tmp_path, name, old, new, pattern):
    edit(flop(tmp_path)[name], old, new)
    with pytest.raises(Failure, match=pattern):
        flop_results(tmp_path)


def test_a_listed_miss_of_the_clock_arc_is_printed_and_does_not_fail(tmp_path):
    crossing(flop(tmp_path)["hooked.json"], "fall", "a_1283_21#", 160e-12, "non_unate")
    found = audit.run(KIT, ["hd"], {"hd": ["dfrtp_1"]}, ["mulu0"], tmp_path, listed=[("hd/*/dfrtp_1/CLK/Q/non_unate/fall", "a reason")])
    assert [(result["edge"], result["verdict"]) for result in found] == [("rise", "pass"), ("fall", "listed miss")]
