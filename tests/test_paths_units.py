import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from mostrain import characterise, spice
from mostrain.conventions import Conventions
from mostrain.errors import Failure
from mostrain.paths import compare, deck, sdf, time

CASES = Path(__file__).parent / "cases" / "paths"
UNITS = (1e-9, 1e-12)
FLOP = "sky130_fd_sc_hd__dfrtp_1"
XNOR = "sky130_fd_sc_hd__xnor2_1"
A2BB2OI = "sky130_fd_sc_hd__a2bb2oi_1"
INV = "sky130_fd_sc_hd__inv_8"
MUX = "sky130_fd_sc_hd__mux2i_1"
EINVP = "sky130_fd_sc_hd__einvp_2"
BANNER = """OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.
License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>

This is free software, and you are free to change and redistribute it
under certain conditions; type `show_copying' for details.
This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.
"""
WARNING = "Warning 195: six.sdf line 191, instance _99_ not found."
ERROR = "Error 130: requests.tcl line 5, pin _99_/Q not found."


def text(name):
    return (CASES / name).read_text()


def changed(name, old, new):
    content = text(name)
    assert old in content
    return content.replace(old, new, 1)


def reports(content, where="test"):
    return time.reports(content, where)


def fails(call, *words):
    with pytest.raises(Failure) as raised:
        call()
    message = str(raised.value)
    assert "\n" not in message
    for word in words:
        assert word in message


def worst(content=None):
    lines = reports(text("worst.log") if content is None else content)["worst"]
    return time.paths(lines, UNITS, "worst.log")


def stage_lines(report, name="stages.log"):
    return reports(text(name))[report]


def near(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def test_reports_give_each_marked_report_its_lines():
    found = reports(text("stages.log"))
    assert list(found) == ["net 1.1", "stage 1.2", "stage 1.4", "net 1.4", "net 1.5", "net 10.1"]
    assert found["net 1.1"][0] == "Net ra[0]"
    assert found["stage 1.2"][0] == "Library: mostrain_hd_nominal__tt_025"
    assert len(reports(text("worst.log"))["worst"]) == 341


def test_the_opensta_banner_passes_outside_a_report():
    assert reports(BANNER + text("worst.log")) == reports(text("worst.log"))


@pytest.mark.parametrize("line", [WARNING, ERROR])
def test_a_warning_or_error_line_fails_inside_a_report(line):
    content = changed("stages.log", "mostrain end stage 1.4\n", f"{line}\nmostrain end stage 1.4\n")
    fails(lambda: reports(content), f"OpenSTA: {line}")


@pytest.mark.parametrize("line", [WARNING, ERROR])
def test_a_warning_or_error_line_fails_outside_a_report(line):
    fails(lambda: reports(BANNER + line + "\n" + text("worst.log")), f"OpenSTA: {line}")


def test_an_error_that_stops_a_report_fails_on_the_error():
    content = text("stages.log") + "mostrain begin stage 1.5\n" + ERROR + "\n"
    fails(lambda: reports(content), "Error 130")


def test_a_line_outside_any_report_fails():
    content = "Library: mostrain_hd_nominal__tt_025\n" + text("stages.log")
    fails(lambda: reports(content), "line outside any report", "Library: mostrain_hd_nominal__tt_025")


def test_a_report_that_never_ends_fails():
    content = changed("worst.log", "mostrain end worst\n", "")
    fails(lambda: reports(content), "report worst does not end")


def test_a_report_that_begins_inside_another_fails():
    content = changed("stages.log", "mostrain end net 1.1\n", "")
    fails(lambda: reports(content), "report stage 1.2 begins inside report net 1.1")


def test_a_report_that_ends_under_another_name_fails():
    content = changed("stages.log", "mostrain end net 1.1\n", "mostrain end net 1.2\n")
    fails(lambda: reports(content), "report net 1.2 ends where net 1.1 was open")


def test_the_real_report_gives_ten_paths_with_their_endpoints_arrivals_stages_and_edges():
    expected = [("_27_", "_18_", 1.341097, 5, "rise"), ("_27_", "_25_", 1.337683, 5, "rise"),
                ("_27_", "_26_", 1.337683, 5, "rise"), ("_27_", "_24_", 1.318276, 5, "fall"),
                ("_27_", "_23_", 1.318276, 5, "fall"), ("_27_", "_19_", 1.324191, 5, "rise"),
                ("_27_", "_20_", 1.324191, 5, "rise"), ("_27_", "_21_", 1.324191, 5, "rise"),
                ("_27_", "_22_", 1.324191, 5, "rise"), ("_23_", "p[0]", 0.412866, 1, "fall")]
    found = worst()
    assert [(path.startpoint, path.endpoint) for path in found] == [(start, end) for start, end, *_ in expected]
    for path, (_, _, arrival, count, edge) in zip(found, expected):
        assert path.start == 0.0
        assert path.arrival == near(arrival * 1e-9)
        assert len(path.stages) == count
        assert path.points[0].edge == "rise" and path.points[-1].edge == edge


def test_the_stages_of_a_path_carry_their_pins_edges_and_figures_in_seconds_and_farads():
    first = worst()[0]
    found = [(stage.instance, stage.cell, stage.input, stage.output, stage.input_edge, stage.output_edge)
             for stage in first.stages]
    assert found == [
        ("_27_", FLOP, "CLK", "Q", "rise", "fall"), ("_00_", XNOR, "A", "Y", "fall", "rise"),
        ("_04_", A2BB2OI, "A1_N", "Y", "rise", "rise"), ("_05_", INV, "A", "Y", "rise", "fall"),
        ("drive0", EINVP, "A", "Z", "fall", "rise")]
    stage = first.stages[2]
    assert (stage.slew, stage.load, stage.delay, stage.transition) == (
        near(0.209786e-9), near(0.019146e-12), near(0.443603e-9), near(0.460479e-9))
    assert first.points[-1].pin == "_18_/D" and first.points[-1].capacitance is None
    last = worst()[-1]
    assert last.points[-1].port and last.points[-1].name == "p[0]" and last.points[-1].instance is None


def test_delay_runs_from_the_first_point_to_the_arrival():
    assert worst()[0].delay == near(1.341097e-9)
    path = time.TimingPath("a", "y", 0.1e-9, 0.6e-9, [])
    assert path.delay == near(0.5e-9)


def test_arguments_name_every_pin_of_the_path_with_its_edge():
    found = worst()
    assert found[0].arguments() == [
        "-rise_from", "_27_/CLK", "-fall_through", "_27_/Q", "-fall_through", "_00_/A", "-rise_through", "_00_/Y",
        "-rise_through", "_04_/A1_N", "-rise_through", "_04_/Y", "-rise_through", "_05_/A", "-fall_through", "_05_/Y",
        "-fall_through", "drive0/A", "-rise_through", "drive0/Z", "-rise_to", "_18_/D"]
    assert found[-1].arguments() == ["-rise_from", "_23_/CLK", "-fall_through", "_23_/Q", "-fall_to", "p[0]"]


def test_a_pin_name_passes_to_tcl_as_one_braced_word():
    assert time.tcl_word("p[0]") == "{p[0]}"
    assert time.tcl_word("_04_/A1_N") == "{_04_/A1_N}"
    fails(lambda: time.tcl_word("a b"), "cannot be passed to OpenSTA as one word")
    fails(lambda: time.tcl_word("a}"), "cannot be passed to OpenSTA as one word")


@pytest.mark.parametrize("new, words", [
    ("   0.009617    0.070821    0.436159    0.436159 v _27_/Q sky130_fd_sc_hd__dfrtp_1", ["cannot read"]),
    ("   0.070821    0.436159 v _27_/Q (sky130_fd_sc_hd__dfrtp_1)", ["holds 2 figures"]),
    ("   0.009617    0.070821    0.436159    0.436159 x _27_/Q (sky130_fd_sc_hd__dfrtp_1)", ["cannot read"]),
])
def test_a_garbled_point_line_fails(new, words):
    old = "   0.009617    0.070821    0.436159    0.436159 v _27_/Q (sky130_fd_sc_hd__dfrtp_1)"
    fails(lambda: worst(changed("worst.log", old, new)), "worst.log line", *words)


def test_the_last_path_without_its_slack_line_fails():
    content = changed("worst.log", "                                       9.587134   slack (MET)\n", "")
    fails(lambda: worst(content), "the last path has no slack line")


def test_a_path_without_its_slack_line_fails_where_the_next_begins():
    content = changed("worst.log", "                                       8.571722   slack (MET)\n", "")
    fails(lambda: worst(content), "a path begins before the last one ends")


def test_no_paths_found_fails():
    fails(lambda: time.paths(["No paths found."], UNITS, "timed 1"), "OpenSTA found no path")


def test_an_empty_report_fails():
    fails(lambda: time.paths([], UNITS, "worst"), "no path")


def test_an_arrival_that_differs_from_the_last_point_fails():
    # The check allows one unit of the printed last digit, so the arrival is moved by two.
    content = changed("worst.log", "1.341097   data arrival time", "1.341099   data arrival time")
    fails(lambda: worst(content), "differs from the last point's time")


def test_a_hold_path_fails():
    lines = reports(text("hold.log"))["hold"]
    fails(lambda: time.paths(lines, UNITS, "hold"), "a hold path where setup paths were asked")


def test_dcalc_picks_the_arc_by_its_input_and_output_edges():
    lines = stage_lines("stage 1.2")
    fall_rise = time.dcalc(lines, "fall", "rise", UNITS, "stage 1.2")
    rise_fall = time.dcalc(lines, "rise", "fall", UNITS, "stage 1.2")
    assert fall_rise == {"slew": near(0.070821e-9), "load": near(0.006895e-12), "delay": near(0.218076e-9),
                         "transition": near(0.209786e-9)}
    assert rise_fall == {"slew": near(0.122469e-9), "load": near(0.006887e-12), "delay": near(0.107969e-9),
                         "transition": near(0.073716e-9)}
    assert time.dcalc(lines, "rise", "rise", UNITS, "stage 1.2")["delay"] == near(0.159959e-9)
    assert time.dcalc(lines, "fall", "fall", UNITS, "stage 1.2")["delay"] == near(0.154366e-9)


def test_dcalc_of_the_path_edges_matches_the_path_report():
    stage = worst()[0].stages[1]
    found = time.dcalc(stage_lines("stage 1.2"), stage.input_edge, stage.output_edge, UNITS, "stage 1.2")
    assert (found["slew"], found["load"], found["delay"], found["transition"]) == (
        near(stage.slew), near(stage.load), near(stage.delay), near(stage.transition))


def test_dcalc_reads_z1_as_rise_and_z0_as_fall():
    lines = stage_lines("stage enable", "enable_and_port.log")
    assert time.dcalc(lines, "rise", "rise", UNITS, "enable") == {
        "slew": near(0.066480e-9), "load": near(0.011809e-12), "delay": near(0.189840e-9), "transition": near(0.153475e-9)}
    assert time.dcalc(lines, "rise", "fall", UNITS, "enable") == {
        "slew": near(0.066480e-9), "load": near(0.010698e-12), "delay": near(0.061801e-9), "transition": near(0.047915e-9)}


def test_dcalc_never_takes_a_disable_for_an_edge():
    lines = stage_lines("stage enable", "enable_and_port.log")
    assert time.dcalc(lines, "fall", "released high", UNITS, "enable")["delay"] == near(0.125350e-9)
    fails(lambda: time.dcalc(lines, "fall", "rise", UNITS, "enable"), "no arc from fall to rise")


def test_dcalc_fails_on_a_missing_arc():
    fails(lambda: time.dcalc(stage_lines("stage 1.4"), "rise", "rise", UNITS, "stage 1.4"), "stage 1.4: no arc from rise to rise")


def test_dcalc_fails_on_a_missing_delay_line():
    lines = [line for line in stage_lines("stage 1.2") if line != "Delay = 0.218076"]
    fails(lambda: time.dcalc(lines, "fall", "rise", UNITS, "stage 1.2"), "from fall to rise lacks Delay")
    assert time.dcalc(lines, "rise", "fall", UNITS, "stage 1.2")["delay"] == near(0.107969e-9)


def test_dcalc_fails_on_an_arc_that_stands_twice():
    lines = stage_lines("stage 1.2")
    fails(lambda: time.dcalc(lines + lines, "fall", "rise", UNITS, "stage 1.2"), "the arc A ^ -> Y ^ stands twice")


def test_dcalc_fails_where_the_delay_and_slew_tables_of_one_arc_disagree():
    lines = stage_lines("stage 1.2")
    at = max(index for index, line in enumerate(lines) if line == "------- input_net_transition = 0.070821")
    lines[at] = "------- input_net_transition = 0.070822"
    fails(lambda: time.dcalc(lines, "fall", "rise", UNITS, "stage 1.2"), "input_net_transition differs")


def test_net_pins_read_the_driver_and_each_load_at_the_larger_end_of_its_capacitance():
    assert time.net_pins(stage_lines("net 1.1"), 1e-12, "net 1.1") == [
        ("_27_/Q", "output", FLOP, None), ("_00_/A", "input", XNOR, near(0.004504e-12)),
        ("_11_/A1", "input", MUX, near(0.002693e-12)), ("_13_/A0", "input", MUX, near(0.002442e-12))]
    assert len(time.net_pins(stage_lines("net 1.4"), 1e-12, "net 1.4")) == 10


def test_net_pins_read_both_tristate_drivers_of_the_bus():
    assert time.net_pins(stage_lines("net 1.5"), 1e-12, "net 1.5") == [
        ("drive0/Z", "tristate", EINVP, near(0.004828e-12)), ("drive1/Z", "tristate", EINVP, near(0.004828e-12)),
        ("_18_/D", "input", FLOP, near(0.002152e-12))]


def test_net_pins_read_an_output_port_with_its_load():
    assert time.net_pins(stage_lines("net 10.1"), 1e-12, "net 10.1") == [
        ("_23_/Q", "output", FLOP, None), ("p[0]", "port", "out", near(0.005e-12))]


def test_net_pins_read_an_input_port_driver():
    lines = stage_lines("net port", "enable_and_port.log")
    assert time.net_pins(lines, 1e-12, "net port") == [
        ("a[0]", "port", "in", None), ("_27_/D", "input", FLOP, near(0.002152e-12))]


def test_capacitance_value_takes_the_larger_end_of_a_range():
    assert time.capacitance_value("0.004483-0.004504", 1e-12, "net") == near(0.004504e-12)
    assert time.capacitance_value("0.005000", 1e-12, "net") == near(0.005e-12)
    fails(lambda: time.capacitance_value("0.004483-", 1e-12, "net 1.1"), "net 1.1: cannot read the capacitance")


@pytest.mark.parametrize("old, new, words", [
    (" _00_/A input (sky130_fd_sc_hd__xnor2_1) 0.004483-0.004504", " _00_/A input sky130_fd_sc_hd__xnor2_1 0.004483-0.004504",
     ["cannot read the pin line"]),
    (" _00_/A input (sky130_fd_sc_hd__xnor2_1) 0.004483-0.004504", " _00_/A", ["cannot read the pin line"]),
    (" _00_/A input (sky130_fd_sc_hd__xnor2_1) 0.004483-0.004504", " _00_/A input (sky130_fd_sc_hd__xnor2_1) 4.483e-3",
     ["cannot read the capacitance"]),
    (" Number of loads: 3", " Number of loads: three", ["cannot read"]),
])
def test_a_garbled_net_report_fails(old, new, words):
    content = text("stages.log")
    before = content.index("mostrain begin net 1.1")
    content = content[:before] + content[before:].replace(old, new, 1)
    lines = reports(content)["net 1.1"]
    fails(lambda: time.net_pins(lines, 1e-12, "net 1.1"), "net 1.1", *words)


def test_a_net_report_without_pins_fails():
    fails(lambda: time.net_pins(["Net ra[0]", " Number of pins: 0"], 1e-12, "net 1.1"), "the net has no pins")


OPENSTA = 1.341097e-9


@pytest.mark.parametrize("share", [0.1001, -0.1001])
def test_a_path_just_past_ten_percent_fails(share):
    error = compare.path_error(OPENSTA, OPENSTA * (1 + share))
    assert error == pytest.approx(share)
    assert not compare.path_passes(error)


@pytest.mark.parametrize("share", [0.0999, -0.0999])
def test_a_path_just_inside_ten_percent_passes(share):
    assert compare.path_passes(compare.path_error(OPENSTA, OPENSTA * (1 + share)))


def test_a_path_error_needs_a_positive_opensta_delay():
    fails(lambda: compare.path_error(0.0, 1e-10), "is not positive")


@pytest.mark.parametrize("offset", [0.0501, -0.0501])
def test_a_stage_just_past_five_percent_fails(offset):
    dcalc = 218.076e-12
    assert compare.stage_bound(dcalc) == near(0.05 * dcalc)
    assert not compare.stage_passes(dcalc, dcalc * (1 + offset))


@pytest.mark.parametrize("offset", [0.0499, -0.0499])
def test_a_stage_just_inside_five_percent_passes(offset):
    dcalc = 218.076e-12
    assert compare.stage_passes(dcalc, dcalc * (1 + offset))


@pytest.mark.parametrize("offset", [2.01e-12, -2.01e-12])
def test_a_stage_just_past_two_picoseconds_fails(offset):
    dcalc = 30e-12
    assert compare.stage_bound(dcalc) == 2e-12
    assert not compare.stage_passes(dcalc, dcalc + offset)


@pytest.mark.parametrize("offset", [1.99e-12, -1.99e-12])
def test_a_stage_just_inside_two_picoseconds_passes_beyond_five_percent(offset):
    dcalc = 30e-12
    assert abs(offset) > 0.05 * dcalc
    assert compare.stage_passes(dcalc, dcalc + offset)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_is_the_largest_error_of_either_sign(order):
    smaller, larger = {"error": 0.031}, {"error": -0.068}
    assert compare.worst_path([smaller, larger][::order]) is larger


def test_worst_path_of_no_paths_fails():
    fails(lambda: compare.worst_path([]), "no path was timed")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stage_is_the_largest_share_of_its_bound(order):
    # 8 ps is 0.8 of the 10 ps bound at 200 ps, and 1.8 ps is 0.9 of the 2 ps floor at 20 ps.
    wide = {"stages": [{"dcalc": 200e-12, "alone": 208e-12}]}
    narrow = {"stages": [{"dcalc": 20e-12, "alone": 18.2e-12}]}
    assert compare.worst_stage([wide, narrow][::order]) is narrow["stages"][0]


def test_worst_stage_of_no_stages_fails():
    fails(lambda: compare.worst_stage([{"stages": []}]), "no stage was timed")


def test_measured_gives_a_finite_value():
    assert compare.measured({"path_end": 1.5e-9}, "path_end", "path 1") == 1.5e-9


@pytest.mark.parametrize("values", [{}, {"path_end": None}, {"path_end": math.nan}, {"path_end": math.inf}])
def test_measured_fails_on_a_missing_or_nan_value(values):
    fails(lambda: compare.measured(values, "path_end", "path 1"), "path 1: ngspice gave no path_end")


def hand_path():
    points = [time.Point("a", "in", "rise", 100e-12, 0.0, 50e-12, 5e-15),
              time.Point("_4_/A", INV, "rise", 100e-12, 0.0, 50e-12),
              time.Point("_4_/Y", INV, "fall", 40e-12, 30e-12, 80e-12, 20e-15),
              time.Point("u0/A", EINVP, "fall", 40e-12, 0.0, 80e-12),
              time.Point("u0/Z", EINVP, "rise", 150e-12, 170e-12, 250e-12, 10e-15),
              time.Point("y", "out", "rise", 150e-12, 0.0, 250e-12)]
    path = time.TimingPath("a", "y", 50e-12, 250e-12, points)
    path.stages = time.stages(path, "hand")
    path.stages[0].dcalc = {"slew": 100e-12, "load": 20e-15, "delay": 30e-12, "transition": 40e-12}
    path.stages[1].dcalc = {"slew": 40e-12, "load": 10e-15, "delay": 170e-12, "transition": 150e-12}
    return path


META = {"kept": [{"state": "", "slew": 100e-12, "load": 20e-15}, {"state": "TE", "slew": 40e-12, "load": 10e-15}]}
VALUES = {"path_start": 1.0e-9, "path_end": 1.21e-9, "s1_in": 1.0e-9, "s1_out": 1.031e-9, "s2_in": 1.031e-9,
          "s2_out": 1.21e-9, "a1_in": 1.0e-9, "a1_out": 1.0315e-9, "a2_in": 1.0e-9, "a2_out": 1.1795e-9}
STAGE_FIGURES = {"instance", "cell", "arc", "slew", "load", "state", "dcalc", "in_path", "alone", "alone_passes"}


def test_stages_pair_each_cell_input_with_its_output():
    path = hand_path()
    assert [(stage.instance, stage.input, stage.output, stage.slew, stage.load) for stage in path.stages] == [
        ("_4_", "A", "Y", 100e-12, 20e-15), ("u0", "A", "Z", 40e-12, 10e-15)]


def test_result_gives_the_path_and_stage_figures():
    found = compare.result(hand_path(), VALUES, META, kit=205e-12, where="path 1")
    assert (found["startpoint"], found["endpoint"], found["edge"], found["kit"]) == ("a", "y", "rise", 205e-12)
    assert found["opensta"] == near(200e-12)
    assert found["ngspice"] == near(210e-12)
    assert found["error"] == near(0.05) and found["passes"]
    first, second = found["stages"]
    assert first["arc"] == "A rise to Y fall" and first["state"] == "" and first["cell"] == INV
    assert (first["dcalc"], first["in_path"], first["alone"]) == (30e-12, near(31e-12), near(31.5e-12))
    assert first["alone_passes"]
    assert second["arc"] == "A fall to Z rise" and second["state"] == "TE"
    assert (second["slew"], second["load"]) == (40e-12, 10e-15)
    assert (second["in_path"], second["alone"]) == (near(179e-12), near(179.5e-12))
    assert not second["alone_passes"]
    assert set(first) == set(second) == STAGE_FIGURES


def test_result_fails_on_a_missing_stage_measurement():
    values = {name: value for name, value in VALUES.items() if name != "a2_out"}
    fails(lambda: compare.result(hand_path(), values, META, where="path 1"), "path 1: ngspice gave no a2_out")


def test_failures_name_the_path_and_the_stage_past_their_bounds():
    slow = compare.result(hand_path(), dict(VALUES, path_end=1.221e-9), META, where="path 1")
    assert compare.failures([slow]) == [
        "path a to y: ngspice 221.0 ps against OpenSTA 200.0 ps, +10.50 % past 10 %",
        f"stage u0 {EINVP} A fall to Z rise alone: 179.50 ps against report_dcalc 170.00 ps, past 8.50 ps"]


def test_failures_are_empty_where_every_figure_passes():
    passing = compare.result(hand_path(), dict(VALUES, a2_out=1.175e-9), META, where="path 1")
    assert compare.failures([passing]) == []


def test_report_names_every_library_with_its_worst_figures():
    first = dict(compare.result(hand_path(), VALUES, META, kit=205e-12), seconds=12.0)
    second = dict(compare.result(hand_path(), dict(VALUES, path_end=1.19e-9), META), seconds=7.0)
    moved = {"type": "max", "startpoint": "a", "endpoint": "y", "edge": "rise", "before": 200e-12, "after": 201e-12,
             "causes": [{"cause": sdf.SPLIT, "cell": XNOR, "arc": "A to Y"}], "check": None}
    hand = {"instance": "u0", "arc": "A to Z", "edge": "rise", "sdf": 170e-12, "dcalc": 170.0004e-12}
    summary = {"revision": "", "paths_per_design": 10, "results": [
        {"library": "hd", "corner": "tt_025", "design": "six", "paths": [first], "sdf": {"hand": hand, "paths": [], "holds": []}},
        {"library": "hdll", "corner": "tt_100", "design": "pair", "paths": [second],
         "sdf": {"hand": hand, "paths": [moved], "holds": []}}]}
    lines = compare.report(summary)
    assert lines[2].startswith("Written by `mostrain paths`. Each nominal library holds the worst 10 paths")
    assert "A three-state stage alone runs at OpenSTA's load less its own capacitance with the driver off" in lines[2]
    assert "| library | corner | design | paths | worst path | worst stage alone | seconds |" in lines
    assert "| hd | tt_025 | six | 1 | +5.00 % | +9.50 ps (einvp_2 A fall to Z rise) | 12 |" in lines
    assert "| hdll | tt_100 | pair | 1 | -5.00 % | +9.50 ps (einvp_2 A fall to Z rise) | 7 |" in lines
    assert not any("less own" in line for line in lines)
    assert "## hd tt_025 six" in lines and "## hdll tt_100 pair" in lines
    assert "| a | y | rise | 200.0 | 210.0 | +5.00 % | 205.0 |" in lines
    assert "| u0 | einvp_2 | A fall to Z rise | TE | 40.0 | 10.00 | 170.0 | 179.5 | 179.0 |" in lines
    assert "No worst arrival moved on reading." in lines
    assert f"| max | a | y | rise | 200.0 | 201.0 | {sdf.SPLIT} (xnor2_1 A to Y) |" in lines


def test_state_levels_read_a_side_state_as_the_tables_write_it():
    assert deck.state_levels("!A2_N&B1") == {"A2_N": 0, "B1": 1}
    assert deck.state_levels("") == {}


@pytest.mark.parametrize("state", ["!!A", "A&A", "A|B", "A&", "&B", "A&&B", "!", "1A"])
def test_a_garbled_side_state_fails(state):
    fails(lambda: deck.state_levels(state), f"side state {state!r} cannot be read")


def test_nearest_takes_the_first_of_two_equal_distances():
    assert deck.nearest([0.25, 0.75], 0.5) == 0
    assert deck.nearest([0.25, 0.5, 0.75], 0.625) == 1


def test_nearest_off_the_grid_takes_its_end():
    assert deck.nearest([1.0, 2.0, 4.0], 10.0) == 2
    assert deck.nearest([1.0, 2.0, 4.0], -3.0) == 0
    assert deck.nearest([1.0, 2.0, 4.0], 3.1) == 2


SLEWS = [10e-12, 40e-12, 160e-12]
LOADS = [1e-15, 4e-15, 16e-15]
# nine side states, one for each entry of the 3 by 3 grid
STATES = ["&".join(("" if number >> bit & 1 else "!") + pin for bit, pin in enumerate("BCDE")) for number in range(9)]


def table_cell(full, arcs, three_state=None):
    return deck.Cell(full, Path("unused.spice"), [], (), (), {"arcs": arcs}, three_state or {})


def arc(pin, related, sense, states, grid, edges=("rise", "fall"), timing_type="combinational"):
    found = {"pin": pin, "related_pin": related, "timing_sense": sense, "timing_type": timing_type, "states": states,
             "index": {}}
    for edge in edges:
        found["index"][edge] = {"slews": SLEWS, "loads": LOADS}
        found[f"cell_{edge}_state"] = grid
    return found


def stage(cell, input_pin, output_pin, input_edge, output_edge, slew=40e-12, load=4e-15):
    return time.Stage("u1", cell, input_pin, output_pin, input_edge, output_edge, slew, load, 0.0, 0.0,
                      {"slew": slew, "load": load, "delay": 0.0, "transition": 0.0})


SPREAD = [[0, 1, 2], [3, 4, 5], [6, 7, 8]]
SYNTHETIC = table_cell("synthetic", [arc("Y", "A", "negative_unate", STATES, SPREAD, edges=("fall",))])


@pytest.mark.parametrize("slew, load, entry", [(45e-12, 13e-15, (1, 2)), (150e-12, 2e-15, (2, 0)), (5e-12, 3e-15, (0, 1))])
def test_kept_state_takes_the_entry_nearest_to_opensta_in_both_axes(slew, load, entry):
    row, column = entry
    levels, found = deck.kept_state(SYNTHETIC, stage("synthetic", "A", "Y", "rise", "fall", slew, load), "path 1")
    state = STATES[SPREAD[row][column]]
    assert found == {"state": state, "slew": SLEWS[row], "load": LOADS[column]}
    assert levels == deck.state_levels(state)


XNOR_CELL = table_cell(XNOR, [arc("Y", "A", "negative_unate", ["!B"], [[0] * 3] * 3),
                              arc("Y", "A", "positive_unate", ["B"], [[0] * 3] * 3)])


@pytest.mark.parametrize("input_edge, output_edge, level", [("rise", "rise", 1), ("fall", "fall", 1), ("rise", "fall", 0),
                                                            ("fall", "rise", 0)])
def test_kept_state_picks_the_xnor2_table_by_its_sense(input_edge, output_edge, level):
    levels, _ = deck.kept_state(XNOR_CELL, stage(XNOR, "A", "Y", input_edge, output_edge), "path 1")
    assert levels == {"B": level}


def test_kept_state_of_an_enable_leaves_out_the_disable_table():
    cell = table_cell(EINVP, [arc("Z", "A", "negative_unate", ["TE"], [[0] * 3] * 3),
                              arc("Z", "TE", "positive_unate", ["!A", "A"], [[0, 0, 0], [1, 1, 1], [1, 1, 1]],
                                  timing_type="three_state_enable"),
                              arc("Z", "TE", "negative_unate", ["A", "!A"], [[0] * 3] * 3, timing_type="three_state_disable")],
                      {"Z": "!TE"})
    levels, found = deck.kept_state(cell, stage(EINVP, "TE", "Z", "rise", "fall", slew=10e-12), "path 1")
    assert levels == {"A": 0} and found["state"] == "!A"
    levels, _ = deck.kept_state(cell, stage(EINVP, "TE", "Z", "rise", "fall", slew=50e-12), "path 1")
    assert levels == {"A": 1}


@pytest.mark.parametrize("cell, wanted, words", [
    (SYNTHETIC, stage("synthetic", "B", "Y", "rise", "fall"), ["path 1: 0 tables of synthetic from B rise to Y fall"]),
    (SYNTHETIC, stage("synthetic", "A", "Y", "fall", "rise"), ["path 1: synthetic has no rise table from A"]),
    (table_cell(XNOR, [arc("Y", "A", "negative_unate", ["!B"], [[0] * 3] * 3)] * 2), stage(XNOR, "A", "Y", "rise", "fall"),
     ["path 1: 2 tables of"]),
])
def test_kept_state_fails_where_no_single_table_fits(cell, wanted, words):
    fails(lambda: deck.kept_state(cell, wanted, "path 1"), *words)


def test_written_stages_read_each_gate_of_an_opensta_deck():
    assert deck.written_stages(CASES / "opensta_deck.sp") == [
        ("_27_", FLOP, "CLK", "Q"), ("_00_", XNOR, "A", "Y"), ("_04_", A2BB2OI, "A1_N", "Y"), ("_05_", INV, "A", "Y"),
        ("drive0", EINVP, "A", "Z")]


@pytest.mark.parametrize("instance, words", [
    ("x_04_ ", ["gate _04_ has no instance line"]),
    ("x_00_ ", ["gate _00_ is followed by instance _09_"]),
    ("xdrive0 ", ["no gate with its instance line"]),
])
def test_a_gate_line_without_its_instance_fails(tmp_path, instance, words):
    lines = [line for line in text("opensta_deck.sp").splitlines() if not line.startswith(instance)]
    path = tmp_path / "opensta_1_1.sp"
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: deck.written_stages(path), str(path), *words)


def test_written_stages_fail_on_a_missing_deck(tmp_path):
    fails(lambda: deck.written_stages(tmp_path / "opensta_1_1.sp"), "OpenSTA wrote no deck")


def netlist_cell():
    netlist = CASES / f"{EINVP}.spice"
    return deck.Cell(EINVP, netlist, characterise.subckt_ports(netlist, EINVP), ("A", "TE"), ("Z",), {}, {"Z": "!TE"})


def test_each_instance_subcircuit_equals_the_cell_netlist_under_its_own_name():
    cell = netlist_cell()
    lines = text(f"{EINVP}.spice").splitlines()
    begin = next(index for index, line in enumerate(lines) if line.startswith(".subckt "))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    for instance in ("drive0", "drive1"):
        name = deck.subckt_name(instance, cell)
        assert name == f"i_{instance}_{EINVP}"
        expected = [lines[begin].replace(f".subckt {EINVP} ", f".subckt {name} ", 1)] + lines[begin + 1:end + 1]
        assert deck.instance_subckt(instance, cell).splitlines() == expected


def test_enables_marks_only_the_three_state_enable_arc():
    cell = netlist_cell()
    assert deck.enables(cell, stage(EINVP, "TE", "Z", "rise", "rise"))
    assert not deck.enables(cell, stage(EINVP, "A", "Z", "fall", "rise"))


# Z's own capacitance with the driver off, unequal on the two edges so that a swapped edge shows
Z_CAPACITANCE = {(EINVP, "Z"): {"rise": 3e-15, "fall": 2e-15}}
HALF = {"rise": 0.5, "fall": 0.5}
DECK_CONVENTIONS = Conventions(source="test", time=1e-9, capacitance=1e-12, voltage=1.0, leakage=1e-9, input_threshold=HALF,
                               output_threshold=HALF, slew_lower={"rise": 0.2, "fall": 0.2},
                               slew_upper={"rise": 0.8, "fall": 0.8}, slew_derate=1.0)


def three_state_path(output_edge):
    input_edge = "fall" if output_edge == "rise" else "rise"
    points = [time.Point("a", "in", input_edge, 40e-12, 0.0, 0.0, 5e-15),
              time.Point("u0/A", EINVP, input_edge, 40e-12, 0.0, 0.0),
              time.Point("u0/Z", EINVP, output_edge, 150e-12, 170e-12, 170e-12, 10e-15),
              time.Point("y", "out", output_edge, 150e-12, 0.0, 170e-12)]
    path = time.TimingPath("a", "y", 0.0, 170e-12, points)
    path.stages = time.stages(path, "hand")
    path.stages[0].dcalc = {"slew": 40e-12, "load": 10e-15, "delay": 170e-12, "transition": 150e-12}
    return path


def three_state_deck(monkeypatch, output_edge, z_capacitance):
    # the deck's text is read here, not run, so the kit's models are left out
    monkeypatch.setattr(spice, "models", lambda corner: "* models")
    netlist = CASES / f"{EINVP}.spice"
    tables = {"arcs": [arc("Z", "A", "negative_unate", ["TE"], [[0] * 3] * 3)]}
    cells = {EINVP: deck.Cell(EINVP, netlist, characterise.subckt_ports(netlist, EINVP), ("A", "TE"), ("Z",), tables, {"Z": "!TE"})}
    corner = SimpleNamespace(name="tt_025", vdd=1.8, temp=25.0)
    return deck.deck(three_state_path(output_edge), {}, cells, DECK_CONVENTIONS, corner, SimpleNamespace(name="hd"), "nominal",
                     z_capacitance=z_capacitance)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_a_three_state_stage_alone_runs_once_at_opensta_s_load_less_own_z(monkeypatch, output_edge):
    text, control, _ = three_state_deck(monkeypatch, output_edge, Z_CAPACITANCE)
    lines = text.splitlines()
    alone = lines[lines.index("* stages alone") + 1:]
    capacitors = [line.split() for line in alone if line.startswith("c")]
    assert [(name, net, ground) for name, net, ground, _ in capacitors] == [("ca1", "a1_z", "0")]
    assert float(capacitors[0][3]) == pytest.approx(10e-15 - Z_CAPACITANCE[(EINVP, "Z")][output_edge], rel=1e-6, abs=0)
    (instance,) = [line.split() for line in alone if line.startswith("xa1 ")]
    assert "a1_z" in instance
    assert [line.split()[2] for line in control.splitlines() if line.startswith("meas ")] == [
        "s1_in", "s1_out", "path_start", "path_end", "a1_in", "a1_out"]


@pytest.mark.parametrize("z_capacitance", [None, {}, {("sky130_fd_sc_hd__einvn_1", "Z"): {"rise": 3e-15, "fall": 2e-15}}])
def test_a_three_state_stage_without_its_own_z_capacitance_fails(monkeypatch, z_capacitance):
    fails(lambda: three_state_deck(monkeypatch, "rise", z_capacitance),
          f"path a to y: no capacitance of {EINVP} Z with the driver off")
