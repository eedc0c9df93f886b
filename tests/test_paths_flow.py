import json
import re
from pathlib import Path

import pytest

from mostrain import kit as kits
from mostrain import liberty
from mostrain import paths
from mostrain.paths import compare, map as mapping

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases" / "paths"
KIT = kits.load()


def summary():
    path = BUILD / "paths" / "paths.json"
    assert path.is_file(), f"{path} is missing; the build ran no path step"
    return json.loads(path.read_text())


def results(library, corner, design):
    found = [one for one in summary()["results"] if (one["library"], one["corner"], one["design"]) == (library, corner, design)]
    assert len(found) == 1, f"{library} {corner} {design} was timed {len(found)} times"
    return found[0]


def deck_lines(library, corner, design, number):
    return (BUILD / "paths" / "nominal" / corner / library / design / f"path_{number}" / "deck.sp").read_text().splitlines()


def source(lines, node):
    (line,) = [line for line in lines if re.match(rf"v\d+ {re.escape(node)} 0 ", line)]
    return line.split(" ", 3)[3]


def pwl(text):
    numbers = [float(value) for value in re.fullmatch(r"pwl\((.*)\)", text)[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_every_timed_path_and_every_stage_alone_of_the_build_is_within_its_bound():
    found = summary()["results"]
    assert found
    assert all(one["paths"] for one in found)
    assert [line for one in found for line in compare.failures(one["paths"])] == []


def test_the_six_cell_design_is_timed_on_every_written_corner_of_hd_and_the_pair_design_on_every_corner_of_hdll():
    # the CI sample writes hd at tt_025 alone, and the main job at every corner
    written = [corner for corner in kits.corners("hd") if liberty.target(BUILD, KIT.library("hd"), "nominal", kits.corners("hd")[corner]).is_file()]
    assert written in (list(KIT.corners("hd", sample=True)), list(kits.corners("hd"))), written
    for corner in written:
        assert len(results("hd", corner, "six")["paths"]) == paths.time.PATHS
    for corner in kits.corners("hdll"):
        assert results("hdll", corner, "pair")["paths"]


def test_every_design_maps_onto_every_written_library_that_holds_its_cells():
    written = sorted(BUILD.glob("lib/*/*/*.lib"))
    assert written
    for liberty in written:
        library, hook = liberty.parent.parent.name, liberty.parent.name
        corner = liberty.stem.split("__")[-1]
        names = set(mapping.read_library(liberty))
        for design in paths.designs():
            netlist = BUILD / "paths" / hook / corner / library / design.name / f"{design.name}.v"
            holds = {KIT.library(library).full(cell) for cell in design.cells} <= names
            assert netlist.is_file() == holds, f"{liberty} {design.name}"


def test_an_hdll_path_from_a_port_is_driven_by_the_declared_ramp_and_not_by_the_thresholds_alone():
    # hdll's slew runs from 20 to 80 % of the swing and is derated by 0.75, so a 0.35 ns slew is a 0.4375 ns ramp
    found = results("hdll", "tt_025", "pair")["paths"][0]
    lines = deck_lines("hdll", "tt_025", "pair", found["number"])
    start = found["startpoint"]
    points = pwl(source(lines, start))
    assert points[2][0] - points[1][0] == pytest.approx(0.75 * 0.35e-9 / 0.6, rel=1e-4)


def test_the_deck_of_a_bus_path_holds_the_capture_pin_the_other_driver_off_and_its_own_driver_once():
    found = results("hd", "tt_025", "six")["paths"]
    number = next(one["number"] for one in found if any(stage["instance"] == "drive0" for stage in one["stages"]))
    lines = deck_lines("hd", "tt_025", "six", number)
    instances = [line.split()[0] for line in lines if line.startswith("x")]
    assert instances.count("xdrive0") == 1
    assert "xdrive1" in instances
    assert source(lines, "level_drive1_te") == "0"
    assert source(lines, "level_drive0_te") == "1.8"
    endpoint = next(one["endpoint"] for one in found if one["number"] == number)
    capture = [line for line in lines if line.startswith(f"x{endpoint} ")]
    assert len(capture) == 1 and f" {endpoint}_d " in capture[0]


def test_the_launching_flip_flop_is_out_of_reset_and_stores_its_old_state_an_edge_before_the_launch():
    found = results("hd", "tt_025", "six")["paths"][0]
    launch = found["stages"][0]["instance"]
    lines = deck_lines("hd", "tt_025", "six", found["number"])
    clock = pwl(source(lines, f"{launch}_clk"))
    data = pwl(source(lines, f"{launch}_d"))
    rising = [time for (time, level), (_, before) in zip(clock[1:], clock) if level > before]
    assert len(rising) == 2
    assert data[0][1] != data[-1][1]
    assert rising[0] < data[1][0] < data[-1][0] < rising[1] - 0.5e-9
    assert source(lines, f"level_{launch}_reset_b") == "1.8"


def enable_path(tmp_path):
    library, corner = KIT.library("hd"), kits.corners("hd")["tt_025"]
    design = paths.Design("enable", "bus_one", (), CASES / "enable.sdc", (), "virtual", "abc")
    (job,) = paths.decks(KIT, library, "nominal", corner, BUILD, ROOT / "designs" / "bus.v", design, tmp_path)
    job["folder"] = tmp_path / "path"
    return job, paths.simulate(job)


def test_an_enable_path_is_decked_by_the_project_s_own_deck_and_its_stages_alone_pass(tmp_path):
    job, found = enable_path(tmp_path)
    assert not list(tmp_path.glob("opensta_*"))
    assert found["stages"][0]["arc"] == "TE rise to Z rise"
    assert all(stage["alone_passes"] for stage in found["stages"])
    assert "bhold_u0_z" in job["deck"]


def test_an_enable_path_into_inv_8_is_within_ten_percent_of_opensta(tmp_path):
    _, found = enable_path(tmp_path)
    assert found["passes"]


def test_the_bus_design_is_timed_through_einvp_2_on_every_nominal_library_that_holds_its_cells():
    (design,) = [design for design in paths.designs() if design.name == "bus"]
    timed = 0
    for liberty in sorted(BUILD.glob("lib/*/nominal/*.lib")):
        library, corner = liberty.parent.parent.name, liberty.stem.split("__")[-1]
        full = {cell: KIT.library(library).full(cell) for cell in design.cells}
        if not set(full.values()) <= set(mapping.read_library(liberty)):
            continue
        (path,) = results(library, corner, "bus")["paths"]
        assert path["startpoint"] == "a0", f"{liberty}"
        assert path["stages"][0]["cell"] == full["einvp_2"] and path["stages"][0]["arc"].startswith("A "), f"{liberty}"
        assert path["passes"] and abs(path["error"]) <= compare.PATH_BOUND, f"{liberty}: {100 * path['error']:+.2f} %"
        timed += 1
    assert timed
