from pathlib import Path

import pytest

from mostrain.errors import Failure
from mostrain.paths import sdf

CASES = Path(__file__).parent / "cases" / "paths_sdf"
# Yosys's mapping of designs/six.v onto the sample library
MAPPED = Path(__file__).parent / "cases" / "paths" / "six.v"
ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "samples" / "mostrain_hd_nominal__tt_025.lib"
# the write session and the cells of its worst path in the SDF, from a run of compare on the sample library and
# six.v with a count of 2
WRITE_LOG = CASES / "write.log"
WORST_SDF = CASES / "worst.sdf"
NANOSECOND = 1e-9
PICOSECOND = 1e-12


def fields(figure, scale=PICOSECOND):
    return tuple(None if value is None else round(value / scale, 6) for value in figure["values"])


def test_the_reader_keeps_each_iopath_in_order_with_its_rise_fall_and_all_three_fields():
    found = sdf.read(CASES / "small.sdf")
    first, second = found["iopaths"][("u1", "A", "Y")]
    assert fields(first["rise"]) == (10.5, 11.25, 12.0)
    assert fields(first["fall"]) == (20.125, None, 21.5)
    assert first["fall"]["decimals"] == 3 and first["rise"]["decimals"] == 2
    assert fields(second["rise"]) == (30.0, None, 31.0) and fields(second["fall"]) == (5.0, None, 6.0)
    (single,) = found["iopaths"][("u1", "B", "Y")]
    assert fields(single["rise"]) == (7.5, 7.5, 7.5) and fields(single["fall"]) == (None, None, None)
    (clocked,) = found["iopaths"][("reg[0]", "CLK", "Q")]
    assert fields(clocked["fall"]) == (320.0, None, 330.0)


def test_the_reader_keys_each_check_by_its_pins_and_edges_and_leaves_widths_out():
    checks = sdf.read(CASES / "small.sdf")["checks"]
    assert fields(checks[("reg[0]", "hold", "D", "rise", "CLK", "rise")]) == (-12.0, None, -55.5)
    assert fields(checks[("reg[0]", "setup", "D", "fall", "CLK", "rise")]) == (63.8, None, 101.8)
    assert len(checks) == 2


@pytest.mark.parametrize("old, new", [("(DELAYFILE", "(DELAYFILE ("), ("(30.0::31.0)", "(30.0::3x1.0)"),
                                      ("(7.5)", "(7.5 8.5)"), ("(TIMESCALE 1ps)", "(TIMESCALE 3ps)"),
                                      ("(INSTANCE u1)", "(INSTANCE u1) stray"), ("(ABSOLUTE", "(INCREMENT")])
def test_a_garbled_sdf_fails(tmp_path, old, new):
    text = (CASES / "small.sdf").read_text()
    assert old in text
    (tmp_path / "garbled.sdf").write_text(text.replace(old, new, 1))
    with pytest.raises(Failure, match="garbled.sdf"):
        sdf.read(tmp_path / "garbled.sdf")


def test_a_missing_sdf_fails(tmp_path):
    with pytest.raises(Failure, match="missing"):
        sdf.read(tmp_path / "none.sdf")


def written(log=WRITE_LOG):
    found = sdf.sections(log)
    worst = sdf.worst_paths(found, log, "clk")
    delays = {tuple(words.split()): sdf.arcs(lines, log) for (name, words), lines in found.items() if name == "dcalc"}
    return worst, delays, sdf.time_unit(found, log)


def hand(change=None):
    worst, delays, unit = written()
    annotation = sdf.read(WORST_SDF)
    if change:
        change(annotation["iopaths"][("_04_", "A1_N", "Y")][0])
    return sdf.hand(worst[0], delays, annotation, unit)


def test_the_hand_check_takes_the_slowest_combinational_stage_of_the_worst_path_at_its_own_edges():
    found = hand()
    assert (found["instance"], found["arc"], found["from_edge"], found["edge"]) == ("_04_", "A1_N to Y", "rise", "rise")
    assert found["sense"] == "positive_unate" and found["iopath"] == 0
    assert found["sdf"] == pytest.approx(0.443603 * NANOSECOND, rel=0, abs=1e-18)
    assert found["dcalc"] == pytest.approx(0.443603 * NANOSECOND, rel=0, abs=1e-18)
    assert found["tolerance"] == pytest.approx(1e-6 * NANOSECOND, rel=1e-9)


def moved(steps):
    def change(line):
        low, typical, high = line["rise"]["values"]
        line["rise"]["values"] = (low, typical, high + steps * 1e-6 * NANOSECOND)

    return change


# one unit of the SDF's sixth decimal in ns
@pytest.mark.parametrize("steps, passed", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_the_hand_check_fails_just_past_one_unit_of_the_sdfs_last_digit_in_either_direction(steps, passed):
    if passed:
        assert hand(moved(steps))["instance"] == "_04_"
    else:
        with pytest.raises(Failure, match="_04_ A1_N to Y rise"):
            hand(moved(steps))


def doubled(line):
    low, typical, high = line["rise"]["values"]
    line["rise"]["values"] = (low, typical, 2 * high)


def exchanged(line):
    line["rise"], line["fall"] = line["fall"], line["rise"]


@pytest.mark.parametrize("change", [doubled, exchanged])
def test_the_hand_check_fails_on_a_doubled_figure_and_on_rise_and_fall_exchanged(change):
    with pytest.raises(Failure, match="report_dcalc gives"):
        hand(change)


def figure(max_value, scale=NANOSECOND):
    return {"values": (max_value * scale, None, max_value * scale), "decimals": 6, "scale": scale}


def stage_path(first, second):
    points = [("start", "in", 0.0), ("u1/A", "xnor2_1", 0.0), ("u1/Y", "xnor2_1", first),
              ("u2/A", "inv_8", 0.0), ("u2/Y", "inv_8", second), ("end", "out", 0.0)]
    return built(points)


def built(points, type="max", check=None, capture=None):
    time, listed = 0.0, []
    for pin, cell, delay in points:
        time += delay
        listed.append({"pin": pin, "edge": "rise", "delay": delay, "time": time, "cell": cell})
    return {"type": type, "startpoint": listed[0]["pin"], "endpoint": listed[-1]["pin"], "edge": "rise",
            "points": listed, "arrival": time, "key": tuple((one["pin"], "rise") for one in listed), "check": check,
            "capture": capture}


def stage_arcs(delay):
    return [{"from": "A", "from_edge": "rise", "to": "Y", "to_edge": "rise", "sense": "positive_unate",
             "kind": "combinational", "group": 0, "delay": delay}]


@pytest.mark.parametrize("first, second, chosen", [(0.2, 0.1, "u1"), (0.1, 0.2, "u2")])
def test_the_hand_check_picks_the_slower_of_two_unequal_stages_in_either_order(first, second, chosen):
    delays = {("u1/A", "u1/Y"): stage_arcs(first), ("u2/A", "u2/Y"): stage_arcs(second)}
    annotation = {"iopaths": {("u1", "A", "Y"): [{"rise": figure(first), "fall": figure(0.5)}],
                              ("u2", "A", "Y"): [{"rise": figure(second), "fall": figure(0.5)}]}, "checks": {}}
    assert sdf.hand(stage_path(first, second), delays, annotation, NANOSECOND)["instance"] == chosen


def test_a_read_sdf_warning_in_a_session_log_fails():
    # a real read session on the SDF of the sample run with one instance renamed
    with pytest.raises(Failure, match="Warning 195: six.sdf line 191, instance _99_ not found"):
        sdf.sections(CASES / "read_warning.log")


def cut(text, start, end):
    first = text.index(start)
    return text[:first] + text[text.index(end, first):]


@pytest.mark.parametrize("change, message", [
    (lambda text: cut(text, "section paths max", "section paths min"), "has no report paths max"),
    (lambda text: text[:text.index("section written")], "stops before its last section"),
    (lambda text: text.replace("   0.443603    1.097839 ^ _04_/Y", "   0.44x603    1.097839 ^ _04_/Y", 1), "cannot be read"),
    (lambda text: text.replace("data arrival time", "data arival time", 1), "cannot be read"),
    (lambda text: cut(text, "               8.571722   slack (MET)", "\n\n"), "is cut short"),
    (lambda text: "Error: six.sdc, 3 unknown clock\n" + text, "Error: six.sdc"),
    (lambda text: "stray line\n" + text, "before the first section"),
])
def test_a_missing_or_garbled_report_fails(tmp_path, change, message):
    log = tmp_path / "write.log"
    text = WRITE_LOG.read_text()
    log.write_text(change(text))
    assert log.read_text() != text
    with pytest.raises(Failure, match=message):
        worst, delays, unit = written(log)
        sdf.hand(worst[0], delays, sdf.read(WORST_SDF), unit)


def test_a_missing_session_log_fails(tmp_path):
    with pytest.raises(Failure, match="missing"):
        sdf.sections(tmp_path / "write.log")


def split_path(delay, type="max"):
    return built([("reg[0]/CLK", "dfrtp_1", 0.0), ("reg[0]/Q", "dfrtp_1", 0.31), ("u1/A", "xnor2_1", 0.0),
                  ("u1/Y", "xnor2_1", delay), ("out", "out", 0.0)], type)


# u1's two IOPATHs of A to Y in small.sdf rise at 12.0 and 31.0 ps (max) and 10.5 and 30.0 ps (min)
def test_a_split_sense_arc_read_back_as_its_last_iopath_is_named_as_the_cause():
    annotation = sdf.read(CASES / "small.sdf")
    row = sdf.difference(split_path(0.012), split_path(0.031), annotation, NANOSECOND)
    (cause,) = row["causes"]
    assert cause["cause"] == sdf.SPLIT and cause["arc"] == "A to Y" and cause["own"] == 0 and cause["iopaths"] == 2
    assert row["difference"] == pytest.approx(19 * PICOSECOND, rel=1e-9)
    assert row["before"] == pytest.approx(0.322 * NANOSECOND) and row["after"] == pytest.approx(0.341 * NANOSECOND)
    row = sdf.difference(split_path(0.0105, "min"), split_path(0.030, "min"), annotation, NANOSECOND)
    assert [cause["cause"] for cause in row["causes"]] == [sdf.SPLIT]


@pytest.mark.parametrize("before, after", [(split_path(0.012), split_path(0.0305)),
                                           (split_path(0.013), split_path(0.031)),
                                           (split_path(0.012, "min"), split_path(0.031, "min"))])
def test_a_move_to_another_figure_than_the_last_iopath_fails(before, after):
    with pytest.raises(Failure, match="no split-sense arc"):
        sdf.difference(before, after, sdf.read(CASES / "small.sdf"), NANOSECOND)


def test_a_move_on_an_arc_written_once_or_on_a_net_fails():
    annotation = sdf.read(CASES / "small.sdf")
    after = split_path(0.012)
    after["points"][1]["delay"] = 0.32
    with pytest.raises(Failure, match="no split-sense arc"):
        sdf.difference(split_path(0.012), after, annotation, NANOSECOND)
    after = split_path(0.012)
    after["points"][2]["delay"] = 0.001
    with pytest.raises(Failure, match="on a net"):
        sdf.difference(split_path(0.012), after, annotation, NANOSECOND)


@pytest.mark.parametrize("steps, passed", [(5, True), (-5, True), (6, False), (-6, False)])
def test_an_arrival_that_moves_past_the_rounding_of_its_points_fails(steps, passed):
    after = split_path(0.012)
    after["arrival"] += steps * 1e-6
    if passed:
        (cause,) = sdf.difference(split_path(0.012), after, sdf.read(CASES / "small.sdf"), NANOSECOND)["causes"]
        assert cause["cause"] == sdf.ROUNDING
    else:
        with pytest.raises(Failure, match="named causes give"):
            sdf.difference(split_path(0.012), after, sdf.read(CASES / "small.sdf"), NANOSECOND)


def hold_path(value):
    return built([("in", "in", 0.0), ("reg[0]/D", "dfrtp_1", 0.0)], "min", {"kind": "hold", "value": value},
                 {"pin": "reg[0]/CLK", "edge": "rise"})


# reg[0]'s hold of D rising in small.sdf is -12.0 ps (min) and -55.5 ps (max)
def test_a_hold_check_read_back_as_the_max_field_is_named_and_another_move_fails():
    annotation = sdf.read(CASES / "small.sdf")
    check = sdf.difference(hold_path(-0.012), hold_path(-0.0555), annotation, NANOSECOND)["check"]
    assert check["cause"] == sdf.MAXIMUM_FIELD and check["fields"] == pytest.approx((-12 * PICOSECOND, -55.5 * PICOSECOND))
    assert sdf.difference(hold_path(-0.012), hold_path(-0.012), annotation, NANOSECOND)["check"]["cause"] is None
    with pytest.raises(Failure, match="not the SDF's max field"):
        sdf.difference(hold_path(-0.012), hold_path(-0.040), annotation, NANOSECOND)


def test_a_missing_input_fails_before_opensta_runs(tmp_path):
    with pytest.raises(Failure, match="liberty"):
        sdf.compare(tmp_path / "none.lib", MAPPED, "six", ROOT / "designs" / "six.sdc", "clk", 10, tmp_path)


def test_opensta_reads_back_its_own_sdf_of_the_sample_library_with_every_difference_named(tmp_path):
    result = sdf.compare(SAMPLE, MAPPED, "six", ROOT / "designs" / "six.sdc", "clk", 10, tmp_path)
    assert all(Path(log).is_file() for log in result["logs"]) and Path(result["sdf"]).is_file()
    hand = result["hand"]
    assert (hand["cell"], hand["arc"], hand["edge"]) == ("sky130_fd_sc_hd__a2bb2oi_1", "A1_N to Y", "rise")
    rows = {(row["endpoint"], row["edge"], row["worst"]): row for row in result["paths"]}
    assert len([row for row in result["paths"] if row["worst"] != "after"]) == 10

    # the worst path runs through arcs written once
    worst = rows[("_18_/D", "rise", "both")]
    assert worst["after"] == pytest.approx(worst["before"], rel=0, abs=2e-15)

    # xnor2_1 B to Y falling reads back the other sense's figure
    for endpoint in ("_23_/D", "_24_/D"):
        row = rows[(endpoint, "fall", "before")]
        (cause,) = [cause for cause in row["causes"] if cause["cause"] == sdf.SPLIT]
        assert (cause["cell"], cause["arc"], cause["edge"]) == ("sky130_fd_sc_hd__xnor2_1", "B to Y", "fall")
        assert row["difference"] == pytest.approx(-75.19 * PICOSECOND, rel=0, abs=0.01 * PICOSECOND)
        assert (endpoint, "rise", "after") in rows
    for row in result["paths"] + result["holds"]:
        assert row["difference"] == pytest.approx(row["after"] - row["before"], rel=0, abs=1e-18)
        assert {cause["cause"] for cause in row["causes"]} <= {sdf.SPLIT, sdf.ROUNDING}
