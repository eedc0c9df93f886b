import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from mostrain import conventions, disable, liberty
from mostrain import kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "disable"
LIBRARY = CASES / "mostrain_hd_nominal__tt_025.lib"
FULL = "sky130_fd_sc_hd__einvp_2"
BOUND = (5.0, 2e-12)
KIT = kits.load()
BUILD = Path(__file__).parent.parent / "build"


def read(path=LIBRARY):
    return disable.read_cell(path, FULL, "Z", "TE")


def changed(tmp_path, change, source=LIBRARY):
    """A copy of a library whose three_state_disable group the given function rewrites."""
    content = Path(source).read_text()
    at = content.index('timing_type : "three_state_disable"')
    start, end = content.rindex("timing () {", 0, at), content.index("\n            }\n", at)
    path = tmp_path / Path(source).name
    path.write_text(content[:start] + change(content[start:end]) + content[end:])
    return path


def doubled(group):
    def scale(match):
        return re.sub(r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?", lambda number: f"{2 * float(number[0]):.6g}", match[0])

    return re.sub(r'values\("[^;]*\);', scale, group)


def exchanged(group):
    return group.replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise").replace("cell_swap", "cell_fall")


def test_the_disable_tables_and_the_off_capacitance_are_read_in_seconds_and_farads():
    tables, capacitance = read()
    slews, loads, values = tables["rise"]
    assert slews[0] == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert loads[0] == pytest.approx(0.5e-15, rel=1e-9, abs=0)
    assert len(values) == len(slews) and len(values[0]) == len(loads)
    # the pull-down lets go within tens of picoseconds, and the pull-up behind TE's inverter later
    assert 5e-12 < values[0][0] < 30e-12 < tables["fall"][2][0][0] < 200e-12
    assert 1e-15 < capacitance["fall"] < capacitance["rise"] < 20e-15


def flat(rise, fall):
    return {"rise": ([1e-11, 1e-10], [1e-15, 1e-14, 1e-13], rise), "fall": ([1e-11, 1e-10], [1e-15, 1e-14, 1e-13], fall)}


@pytest.mark.parametrize("largest, passed", [(10.0e-12 / 0.9001, True), (10.0e-12 / 0.8999, False)])
def test_a_row_passes_below_a_tenth_of_spread_along_the_load_axis_and_fails_just_past_it(largest, passed):
    rows = [[10e-12, largest, 10.5e-12], [20e-12, 20e-12, 20e-12]]
    found = {one["edge"]: one for one in disable.flatness(flat(rows, rows[::-1]), BOUND)}
    assert found["rise"]["passed"] is passed and found["fall"]["passed"] is passed
    assert found["rise"]["slew"] == 1e-11 and found["fall"]["slew"] == 1e-10


@pytest.mark.parametrize("row", [[10e-12, 12e-12, 11e-12], [12e-12, 10e-12, 11e-12], [11e-12, 11e-12, -11e-12]])
def test_a_row_that_spreads_fails_in_any_order_and_sign(row):
    (rise, _) = disable.flatness(flat([row, [1e-12] * 3], [[1e-12] * 3] * 2), BOUND)
    assert rise["passed"] is False


# a row near zero is taken against the bound's 2 ps, so it may spread by just under 0.2 ps
@pytest.mark.parametrize("row, passed", [([0.04e-12, 0.04e-12, 0.2e-12], True), ([-0.01e-12, 0.0, 0.1899e-12], True),
                                         ([0.0, 0.0, 0.2001e-12], False), ([0.2001e-12, 0.0, 0.0], False)])
def test_a_row_near_zero_is_taken_against_the_bounds_seconds(row, passed):
    (rise, _) = disable.flatness(flat([row, [0.0] * 3], [[1e-12] * 3] * 2), BOUND)
    assert rise["passed"] is passed


def test_a_disable_split_by_output_edge_is_read_as_one(tmp_path):
    """A shipped library may write three_state_disable_rise and _fall groups, each with one table."""
    content = LIBRARY.read_text()
    at = content.index('timing_type : "three_state_disable"')
    start, end = content.rindex("timing () {", 0, at), content.index("\n            }\n", at) + len("\n            }")
    group = content[start:end]
    rise = re.sub(r"cell_fall \([^)]*\) \{[^}]*\}", "", group).replace('"three_state_disable"', '"three_state_disable_rise"')
    fall = re.sub(r"cell_rise \([^)]*\) \{[^}]*\}", "", group).replace('"three_state_disable"', '"three_state_disable_fall"')
    path = tmp_path / LIBRARY.name
    path.write_text(content[:start] + rise + "\n" + fall + content[end:])
    split, _ = read(path)
    whole, _ = read()
    assert split == whole


def test_one_cell_of_a_shipped_library_is_read_alone(tmp_path):
    library, cell = disable.shipped_cell(LIBRARY, FULL)
    tables = disable.read_group(library, cell, "case", "Z", "TE")
    assert tables == read()[0]
    with pytest.raises(Failure, match="holds no cell"):
        disable.shipped_cell(LIBRARY, "sky130_fd_sc_hd__einvp_1")
    with pytest.raises(Failure, match="is missing"):
        disable.shipped_cell(tmp_path / "nokit.lib", FULL)
    cut = tmp_path / LIBRARY.name
    cut.write_text(LIBRARY.read_text()[:-30])
    with pytest.raises(Failure, match="does not close"):
        disable.shipped_cell(cut, FULL)


@pytest.mark.parametrize("change, message", [
    (lambda group: group.replace("three_state_disable", "three_state_enable"), "0 three_state_disable group"),
    (lambda group: group.replace('related_pin : "TE"', 'related_pin : "A"'), "0 three_state_disable group"),
    (lambda group: group.replace("cell_rise", "rise_constraint"), "0 cell_rise"),
    (lambda group: re.sub(r'values\("', 'values("fast, ', group, count=1), "garbles"),
    (lambda group: re.sub(r'values\("[^"]*"', 'values("1, 2"', group, count=1), "garbles"),
    (lambda group: re.sub(r'values\("[^,"]*', 'values("nan', group, count=1), "not finite"),
])
def test_a_garbled_disable_group_fails(tmp_path, change, message):
    with pytest.raises(Failure, match=message):
        read(changed(tmp_path, change))


def on_z(change):
    """A change of the text of pin Z alone."""
    def apply(content):
        at = content.index('pin ("Z")')
        return content[:at] + change(content[at:])

    return apply


@pytest.mark.parametrize("change, message", [
    (on_z(lambda pin: pin.replace("rise_capacitance", "rise_capacitance_off", 1)), "rise_capacitance or fall_capacitance"),
    (lambda content: content.replace('time_unit : "1ns"', 'time_unit : "1us"'), "time or load unit"),
    (lambda content: content[:-4], "cannot be read as Liberty"),
    (lambda content: content.replace(FULL, "sky130_fd_sc_hd__einvp_1"), "0 cell"),
])
def test_a_garbled_library_fails(tmp_path, change, message):
    path = tmp_path / LIBRARY.name
    path.write_text(change(LIBRARY.read_text()))
    with pytest.raises(Failure, match=message):
        read(path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(Failure, match="missing"):
        read(tmp_path / LIBRARY.name)


@pytest.mark.parametrize("table, direct, passed", [
    (104.99e-12, 100e-12, True), (105.01e-12, 100e-12, False), (95.01e-12, 100e-12, True), (94.99e-12, 100e-12, False),
    (11.99e-12, 10e-12, True), (12.01e-12, 10e-12, False), (8.01e-12, 10e-12, True), (7.99e-12, 10e-12, False),
])
def test_a_delay_passes_within_the_arc_bound_and_fails_just_past_it(table, direct, passed):
    assert disable.judge_delay(table, direct, BOUND)["passed"] is passed


@pytest.mark.parametrize("written, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_a_capacitance_passes_within_five_percent_and_fails_just_past_it(written, passed):
    assert disable.judge_capacitance(written * 4e-15, 4e-15)["passed"] is passed


def test_the_points_are_a_middle_grid_point_and_one_between_on_both_axes():
    found = disable.points([1.0, 2.0, 4.0, 8.0], [1.0, 3.0, 9.0])
    assert found["grid"] == (4.0, 3.0)
    assert found["between"] == pytest.approx((math.sqrt(32), math.sqrt(27)), rel=1e-3)
    assert disable.points([1.0, 4.0], [1.0, 9.0])["between"] == pytest.approx((2.0, 3.0), rel=1e-3)


def built():
    library = KIT.library("hd")
    path = liberty.target(BUILD, library, "nominal", kits.corners("hd")["tt_025"])
    if not path.is_file():
        pytest.fail(f"{path} is missing; the flow tests read the build")
    return library, path


def check(tmp_path, path):
    library, _ = built()
    build = tmp_path / "build"
    for folder in ("netlists", "devices"):
        shutil.copytree(BUILD / folder, build / folder)
    return disable.check(KIT, library, "einvp_2", "nominal", kits.corners("hd")["tt_025"], build, path)


@pytest.mark.flow
def test_the_clean_build_passes(tmp_path):
    _, path = built()
    result = check(tmp_path, path)
    assert len(result["delays"]) == 4 and len(result["flatness"]) == 2 and len(result["capacitance"]) == 2
    assert all(item["passed"] for item in result["delays"] + result["flatness"] + result["capacitance"])


@pytest.mark.flow
@pytest.mark.parametrize("change", [doubled, exchanged], ids=["scaled by two", "rise and fall exchanged"])
def test_a_wrong_disable_table_fails(tmp_path, change):
    _, path = built()
    result = check(tmp_path, changed(tmp_path, change, path))
    assert not all(item["passed"] for item in result["delays"])
    assert all(item["passed"] for item in result["capacitance"])


@pytest.mark.flow
def test_exchanged_off_capacitances_fail(tmp_path):
    _, path = built()
    swap = on_z(lambda pin: pin.replace("rise_capacitance", "swap", 1).replace("fall_capacitance", "rise_capacitance", 1)
                .replace("swap", "fall_capacitance", 1))
    copy = tmp_path / path.name
    copy.write_text(swap(path.read_text()))
    result = check(tmp_path, copy)
    assert [item["passed"] for item in result["capacitance"]] == [False, False]


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_names_the_furthest_items_in_either_order(order):
    delays = [{"related_pin": "TE", "pin": "Z", "edge": edge, "point": "grid", "share": share, "passed": True}
              for edge, share in (("rise", 0.12), ("fall", 0.31))][::order]
    capacitance = [{"pin": "Z", "edge": edge, "error": error, "passed": True} for edge, error in (("rise", -0.031), ("fall", 0.02))][::order]
    flatness = [{"edge": edge, "spread": spread, "passed": True} for edge, spread in (("rise", 0.004), ("fall", 0.012))][::order]
    row = disable.report([{"library": "hd", "hook": "nominal", "corner": "tt_025", "cell": "einvp_2", "delays": delays,
                           "flatness": flatness, "capacitance": capacitance}]).splitlines()[-1]
    assert row == "| hd | nominal | tt_025 | einvp_2 | 2 | TE to Z fall, grid | 0.310 | fall 1.2 % | Z rise | -3.10 % | pass |"


class Answering:
    """A stand-in session that records its control block and answers with the given figures."""

    def __init__(self, **figures):
        self.figures, self.sent = figures, []

    def send(self, text):
        self.sent.append(text)
        return {f"d0_{key}": value for key, value in self.figures.items()}


# unequal thresholds, so that a level or a crossing taken from the other edge shows
READING = dataclasses.replace(conventions.read(KIT.library("hd")), output_threshold={"rise": 0.4, "fall": 0.6})


@pytest.mark.parametrize("output_edge, input_edge, level", [("rise", "fall", 0.72), ("fall", "fall", 1.08)])
def test_the_second_simulation_holds_the_output_and_crosses_in_the_direction_of_turning_off(output_edge, input_edge, level):
    session = Answering(input=1e-10, on=3e-4, off=1.3e-10, end=1e-6)
    delay = disable.held_delay(session, 1.8, READING, (("A", 1),), "te", "z", input_edge, output_edge, 100e-12, "d0")
    assert delay == pytest.approx(30e-12, rel=1e-9)
    (text,) = session.sent
    assert f"alter @vdrivez[pwl] = [ 0 {level:g} 1 {level:g} ]" in text and "alter @va[pwl] = [ 0 1.8 1 1.8 ]" in text
    assert f"meas tran d0_off when i(vdrivez)=$&d0_target {output_edge}=last" in text and "let d0_target = d0_on * 0.1" in text


@pytest.mark.parametrize("figures, message", [({"input": 1e-10, "on": 3e-4, "end": 1e-6}, "gave no delay"),
                                              ({"input": 1e-10, "on": 3e-4, "off": 1.3e-10, "end": 3.01e-5}, "still carries 10.0%"),
                                              ({"input": 1e-10, "on": 3e-4, "off": float("nan"), "end": 1e-6}, "gave no delay")])
def test_a_second_simulation_without_a_settled_crossing_fails(figures, message):
    with pytest.raises(Failure, match=message):
        disable.held_delay(Answering(**figures), 1.8, READING, (), "te", "z", "fall", "rise", 100e-12, "d0")


def test_a_second_simulation_just_below_the_share_at_its_end_passes():
    assert disable.held_delay(Answering(input=1e-10, on=3e-4, off=1.3e-10, end=2.99e-5), 1.8, READING, (), "te", "z", "fall", "rise",
                              100e-12, "d0") == pytest.approx(30e-12, rel=1e-9)
