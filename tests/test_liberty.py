import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mostrain import characterise, conventions, grid, liberty
from mostrain import kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases"
TABLES = CASES / "tables"
KIT = kits.load()
DERATES = {"hd": 1.0, "hdll": 0.75}
COMPLAINT = re.compile(r"warning|error", re.I)


def corner(library):
    return kits.corners(library)["tt_025"]


def place(build, library, case, cell="inv_8"):
    path = Path(build, "tables", library, "nominal", "tt_025", f"{KIT.library(library).full(cell)}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(TABLES / case, path)
    return path


def write(build, library, cells=("inv_8",)):
    return liberty.write(KIT, KIT.library(library), "nominal", corner(library), build, list(cells))


def opensta(path, folder):
    """OpenSTA's exit code, its complaints on reading the library, and the number of cells it then lists."""
    script = Path(folder, "read.tcl")
    script.write_text(f'read_liberty "{path}"\nputs "cells read [llength [get_lib_cells */*]]"\n')
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    counted = re.search(r"^cells read (\d+)$", output, re.M)
    return done.returncode, [line for line in output.splitlines() if COMPLAINT.search(line)], int(counted[1]) if counted else None


def yosys(path, folder):
    """Yosys's exit code, its complaints on reading the library, and the number of cells it imported."""
    done = subprocess.run(["yosys", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    imported = re.search(r"Imported (\d+) cell types from liberty file", output)
    return done.returncode, [line for line in output.splitlines() if COMPLAINT.search(line)], int(imported[1]) if imported else None


def text(value):
    return str(value).strip('"')


@pytest.fixture(params=["hd", "hdll"])
def written(request, tmp_path):
    place(tmp_path / "build", request.param, f"{KIT.library(request.param).full('inv_8')}.json")
    path, kept, left = write(tmp_path / "build", request.param)
    assert (kept, left) == (["inv_8"], [])
    return request.param, path


def test_opensta_reads_the_written_library_without_complaint(written, tmp_path):
    _, path = written
    assert opensta(path, tmp_path) == (0, [], 1)


def test_yosys_reads_the_written_library_without_complaint(written, tmp_path):
    _, path = written
    assert yosys(path, tmp_path) == (0, [], 1)


# OpenSTA warns on a function that names no pin (and this build then ends on a
# signal); Yosys stops on an output without a direction and reads the other.
def test_the_readers_report_libraries_they_complain_about(tmp_path):
    _, complaints, _ = opensta((CASES / "liberty" / "unknown_port.lib").resolve(), tmp_path)
    assert any("function references unknown port B" in line for line in complaints)
    code, complaints, imported = yosys((CASES / "liberty" / "no_direction.lib").resolve(), tmp_path)
    assert code != 0 and imported is None
    assert any("Missing or invalid direction for pin Y" in line for line in complaints)


NETLIST = """module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_8 u (.A(a), .Y(y));
endmodule
"""


def test_opensta_interpolates_each_table_on_its_own_index_values(tmp_path):
    """The hd case's fall tables carry other loads than its rise tables. At 0.5 ns and 0.5 pF, off the grid in both axes and
    in the last interval of each, OpenSTA's delay and slew equal the project's bilinear interpolation of each table."""
    build = tmp_path / "build"
    place(build, "hd", "sky130_fd_sc_hd__inv_8.json")
    path, _, _ = write(build, "hd")
    tables = json.loads((TABLES / "sky130_fd_sc_hd__inv_8.json").read_text())
    (arc,) = tables["arcs"]
    assert arc["index"]["rise"]["loads"] != arc["index"]["fall"]["loads"]
    (tmp_path / "top.v").write_text(NETLIST)
    script = tmp_path / "dcalc.tcl"
    script.write_text(f'read_liberty "{path}"\nread_verilog top.v\nlink_design top\nset_input_transition 0.5 [get_ports a]\n'
                      "set_load 0.5 [get_ports y]\nreport_dcalc -from u/A -to u/Y -digits 6\n")
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and not COMPLAINT.search(done.stdout + done.stderr)
    for edge, mark in (("fall", "A ^ -> Y v"), ("rise", "A v -> Y ^")):
        section = done.stdout.split(mark, 1)[1]
        delay, slew = (float(re.search(rf"^{name} = (\S+)$", section, re.M)[1]) for name in ("Delay", "Slew"))
        index = arc["index"][edge]
        slews, loads = np.array(index["slews"]) / 1e-9, np.array(index["loads"]) / 1e-12
        assert slews[-2] < 0.5 < slews[-1] and loads[-2] < 0.5 < loads[-1]
        for found, name in ((delay, f"cell_{edge}"), (slew, f"{edge}_transition")):
            expected = grid.interpolate(slews, loads, np.array(arc[name]) / 1e-9, 0.5, 0.5)
            assert found == pytest.approx(expected, rel=1e-5, abs=0)
    assert yosys(path, tmp_path) == (0, [], 1)


def test_templates_are_numbered_from_one_within_each_family_and_size(tmp_path):
    """The hd case's fall tables carry other loads than its rise tables, so each family of 3 by 3 tables has two templates."""
    build = tmp_path / "build"
    place(build, "hd", "sky130_fd_sc_hd__inv_8.json")
    path, _, _ = write(build, "hd")
    library = parse_liberty(path.read_text())
    # the middle load of each template: 0.04 pF on the rise tables, 0.2 pF on the fall ones
    loads = {text(group.args[0]): float(group.get_array("index_2")[0][1]) for kind in ("lu_table_template", "power_lut_template")
             for group in library.get_groups(kind) if text(group.args[0]) != "mostrain_waveform_template"}
    assert loads == pytest.approx({"delay_3x3_1": 0.04, "delay_3x3_2": 0.2, "energy_3x3_1": 0.04, "energy_3x3_2": 0.2}, rel=1e-6, abs=0)
    (output,) = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if text(pin.args[0]) == "Y"]
    named = {name: text(group.get_groups(name)[0].args[0]) for group in output.get_groups("timing") + output.get_groups("internal_power")
             for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power") if group.get_groups(name)}
    assert named == {"cell_rise": "delay_3x3_1", "rise_transition": "delay_3x3_1", "cell_fall": "delay_3x3_2",
                     "fall_transition": "delay_3x3_2", "rise_power": "energy_3x3_1", "fall_power": "energy_3x3_2"}


def test_written_figures_are_in_the_header_units(written):
    library, path = written
    group = parse_liberty(path.read_text())
    tables = json.loads((TABLES / f"{KIT.library(library).full('inv_8')}.json").read_text())
    cell = group.get_groups("cell")[0]
    pin = {text(one.args[0]): one for one in cell.get_groups("pin")}
    assert float(pin["A"]["rise_capacitance"]) == pytest.approx(tables["capacitance"]["A"]["rise"] / 1e-12, rel=1e-5, abs=0)
    assert float(pin["A"]["fall_capacitance"]) == pytest.approx(tables["capacitance"]["A"]["fall"] / 1e-12, rel=1e-5, abs=0)
    assert float(pin["Y"]["max_capacitance"]) == pytest.approx(1.1e-12 / 1e-12, rel=1e-5, abs=0)
    leakages = {text(one["when"]): float(one["value"]) for one in cell.get_groups("leakage_power")}
    assert leakages == pytest.approx({"!A": 1.66e-12 / 1e-9, "A": 2.17e-11 / 1e-9}, rel=1e-5, abs=0)
    timing = pin["Y"].get_groups("timing")[0]
    power = pin["Y"].get_groups("internal_power")[0]
    # energy is written in the capacitance unit times the voltage unit squared, pF times V squared
    for name, parent, scale in (("cell_rise", timing, 1e-9), ("rise_transition", timing, 1e-9), ("cell_fall", timing, 1e-9),
                                ("fall_transition", timing, 1e-9), ("rise_power", power, 1e-12), ("fall_power", power, 1e-12)):
        found = parent.get_groups(name)[0]
        source = tables["power" if parent is power else "arcs"][0]
        assert found.get_array("values") == pytest.approx(np.array(source[name]) / scale, rel=1e-5, abs=0)
        index = source["index"][name.split("_")[1] if name.startswith("cell_") else name.split("_")[0]]
        assert found.get_array("index_1")[0] == pytest.approx(np.array(index["slews"]) / 1e-9, rel=1e-5, abs=0)
        assert found.get_array("index_2")[0] == pytest.approx(np.array(index["loads"]) / 1e-12, rel=1e-5, abs=0)


def crossing(times, levels, level):
    """The first time a piecewise-linear waveform passes a level, as in a simulator's 'when'."""
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"the waveform never reaches {level}")


def test_driver_waveform_has_the_derated_20_to_80_time_at_every_index(written):
    library, path = written
    group = parse_liberty(path.read_text())
    (waveform,) = group.get_groups("normalized_driver_waveform")
    assert text(waveform["driver_waveform_name"]) == "mostrain_ramp"
    cell = group.get_groups("cell")[0]
    assert text(cell["driver_waveform_rise"]) == text(cell["driver_waveform_fall"]) == "mostrain_ramp"
    slews = waveform.get_array("index_1")[0]
    voltages = waveform.get_array("index_2")[0]
    rows = waveform.get_array("values")
    assert list(slews) == pytest.approx([0.01, 0.12, 1.5], rel=1e-6, abs=0)
    for slew, times in zip(slews, rows):
        middle = crossing(times, voltages, 0.8) - crossing(times, voltages, 0.2)
        assert middle == pytest.approx(DERATES[library] * slew, rel=1e-5, abs=0)


def test_deck_ramp_has_the_same_20_to_80_time_as_the_waveform(written):
    library, path = written
    (waveform,) = parse_liberty(path.read_text()).get_groups("normalized_driver_waveform")
    voltages = waveform.get_array("index_2")[0]
    found = conventions.read(KIT.library(library))
    vdd = corner(library).vdd
    job = characterise.Job(None, KIT.cell("inv_8"), found, corner(library), KIT.grid, (5.0, 2e-12))
    (sensitisation,) = job.sensitisations
    for slew, row in zip(waveform.get_array("index_1")[0], waveform.get_array("values")):
        declared = crossing(row, voltages, 0.8) - crossing(row, voltages, 0.2)
        for output_edge in ("rise", "fall"):
            block = job.block("p0", sensitisation, output_edge, slew * 1e-9, 1e-15, 5e-9)
            (numbers,) = re.findall(r"alter @va\[pwl\] = \[ ([^\]]*) \]", block)
            numbers = [float(number) for number in numbers.split()]
            times, levels = numbers[0::2], numbers[1::2]
            assert (levels[-1] > levels[0]) == (output_edge == "fall")
            driven = abs(crossing(times, levels, 0.8 * vdd) - crossing(times, levels, 0.2 * vdd))
            assert driven == pytest.approx(DERATES[library] * slew * 1e-9, rel=1e-5, abs=0)
            assert driven == pytest.approx(declared * 1e-9, rel=1e-5, abs=0)


def test_cell_whose_table_lists_misses_is_left_out_and_named(tmp_path):
    build = tmp_path / "build"
    place(build, "hd", "sky130_fd_sc_hd__inv_8.json")
    place(build, "hd", "sky130_fd_sc_hd__xnor2_1.json", cell="xnor2_1")
    path, kept, left = write(build, "hd", ["inv_8", "xnor2_1"])
    assert kept == ["inv_8"]
    assert left == ["xnor2_1 (interpolation misses a direct run by 35 ps)"]
    text = path.read_text()
    assert "sky130_fd_sc_hd__inv_8" in text and "xnor2_1" not in text


def test_left_out_cell_is_named_with_its_worst_miss_in_either_order(tmp_path):
    build = tmp_path / "build"
    path = place(build, "hd", "sky130_fd_sc_hd__xnor2_1.json", cell="xnor2_1")
    tables = json.loads(path.read_text())
    for misses in (tables["misses"], tables["misses"][::-1]):
        path.write_text(json.dumps(tables | {"misses": misses}))
        with pytest.raises(Failure, match=re.escape("no cell of hd nominal tt_025 can be written: xnor2_1 (interpolation misses a direct run by 35 ps)")):
            write(build, "hd", ["xnor2_1"])
    assert not (build / "lib").exists()


def earlier_library(build, library):
    path = liberty.target(build, KIT.library(library), "nominal", corner(library))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("earlier\n")
    return path


@pytest.mark.parametrize("case, message", [
    (None, "sky130_fd_sc_hd__inv_8.json is missing; run mostrain characterise first"),
    ("garbled.json", "sky130_fd_sc_hd__inv_8.json is not a table file"),
    ("sky130_fd_sc_hdll__inv_8.json", "sky130_fd_sc_hd__inv_8.json holds another cell, corner or hook"),
])
def test_missing_or_garbled_table_fails_and_keeps_the_earlier_library(tmp_path, case, message):
    build = tmp_path / "build"
    if case:
        place(build, "hd", case)
    earlier = earlier_library(build, "hd")
    with pytest.raises(Failure, match=re.escape(message)) as caught:
        write(build, "hd")
    assert "\n" not in str(caught.value)
    assert earlier.read_text() == "earlier\n"


def test_table_that_lacks_a_figure_fails(tmp_path):
    build = tmp_path / "build"
    path = place(build, "hd", "sky130_fd_sc_hd__inv_8.json")
    tables = json.loads(path.read_text())
    del tables["capacitance"]
    path.write_text(json.dumps(tables))
    earlier = earlier_library(build, "hd")
    with pytest.raises(Failure, match="sky130_fd_sc_hd__inv_8.json lacks 'capacitance'"):
        write(build, "hd")
    assert earlier.read_text() == "earlier\n"


def xnor2_tables():
    """Tables of xnor2_1 in its four timing groups and two power groups, with inv_8's figures in each."""
    tables = json.loads((TABLES / "sky130_fd_sc_hd__inv_8.json").read_text())
    (arc,), (power,) = tables["arcs"], tables["power"]
    tables |= {"cell": KIT.library("hd").full("xnor2_1"), "capacitance": {pin: tables["capacitance"]["A"] for pin in ("A", "B")},
               "leakage": [{"when": when, "power": 1e-12} for when in ("!A&!B", "!A&B", "A&!B", "A&B")]}
    tables["arcs"] = [arc | {"related_pin": pin, "timing_sense": sense} for pin in ("A", "B") for sense in ("negative_unate", "positive_unate")]
    tables["power"] = [power | {"related_pin": pin} for pin in ("A", "B")]
    return tables


def test_senses_are_split_and_each_related_pin_has_one_power_group(tmp_path):
    build = tmp_path / "build"
    path = place(build, "hd", "sky130_fd_sc_hd__inv_8.json", cell="xnor2_1")
    path.write_text(json.dumps(xnor2_tables()))
    written, kept, _ = write(build, "hd", ["xnor2_1"])
    assert kept == ["xnor2_1"]
    (cell,) = parse_liberty(written.read_text()).get_groups("cell")
    (output,) = [pin for pin in cell.get_groups("pin") if text(pin.args[0]) == "Y"]
    timing = [(text(group["related_pin"]), text(group["timing_sense"])) for group in output.get_groups("timing")]
    assert timing == [("A", "negative_unate"), ("A", "positive_unate"), ("B", "negative_unate"), ("B", "positive_unate")]
    assert all(group.get("when") is None for group in output.get_groups("timing"))
    # signoff adds every power table under one related pin and when, so a second group would count the energy twice
    assert [text(group["related_pin"]) for group in output.get_groups("internal_power")] == ["A", "B"]
    assert opensta(written, tmp_path) == (0, [], 1)
    assert yosys(written, tmp_path) == (0, [], 1)


def test_a_table_written_without_its_checks_is_refused(tmp_path):
    build = tmp_path / "build"
    path = place(build, "hd", "sky130_fd_sc_hd__inv_8.json")
    path.write_text(json.dumps(json.loads(path.read_text()) | {"checks": None}))
    with pytest.raises(Failure, match="without its centre and edge checks"):
        write(build, "hd")
    assert not (build / "lib").exists()


def test_a_table_of_some_entries_alone_is_refused(tmp_path):
    build = tmp_path / "build"
    path = place(build, "hd", "sky130_fd_sc_hd__inv_8.json")
    path.write_text(json.dumps(json.loads(path.read_text()) | {"partial": "audit", "checks": None}))
    with pytest.raises(Failure, match="entries that the audit reads alone"):
        write(build, "hd")
    assert not (build / "lib").exists()


def einvp_2_tables(share=0.1):
    """Tables of einvp_2, a combinational, an enable and a disable group on Z, with inv_8's figures in each."""
    tables = json.loads((TABLES / "sky130_fd_sc_hd__inv_8.json").read_text())
    (arc,), (power,) = tables["arcs"], tables["power"]
    tables |= {"cell": KIT.library("hd").full("einvp_2"), "capacitance": {pin: tables["capacitance"]["A"] for pin in ("A", "TE")},
               "leakage": [{"when": when, "power": 1e-12} for when in ("!A&!TE", "!A&TE", "A&!TE", "A&TE")],
               "outputs": {"Z": tables["outputs"]["Y"]}, "off_capacitance": {"Z": {"rise": 4.8e-15, "fall": 4.2e-15}},
               "pulls": {"stiff_ohms": 0.01, "share": share, "hold_ohms": 1e3, "hold_seconds": 5e-9, "hold_edge_seconds": 1e-10,
                         "lead_seconds": 1e-11}}
    disable = {key: value for key, value in arc.items() if not key.endswith("_transition")}
    tables["arcs"] = [arc | {"pin": "Z"}, arc | {"pin": "Z", "related_pin": "TE", "timing_sense": "positive_unate", "timing_type": "three_state_enable"},
                      disable | {"pin": "Z", "related_pin": "TE", "timing_type": "three_state_disable"}]
    tables["power"] = [power | {"pin": "Z", "related_pin": pin} for pin in ("A", "TE")]
    return tables


def test_a_three_state_output_is_written_as_the_kit_writes_it(tmp_path):
    build = tmp_path / "build"
    path = place(build, "hd", "sky130_fd_sc_hd__inv_8.json", cell="einvp_2")
    path.write_text(json.dumps(einvp_2_tables()))
    written, kept, _ = write(build, "hd", ["einvp_2"])
    assert kept == ["einvp_2"]
    content = written.read_text()
    header = " ".join(line.strip(" /*") for line in content.split("technology")[0].splitlines())
    assert "a 1 kohm hold to the rail opposite the level that the enable drives comes on over 0.1 ns, stands for 5 ns" in header
    assert "goes off over 0.1 ns, which ends 10 ps before the enable pin's ramp starts" in header
    assert "holds the output at its output threshold through 10 mohm" in header
    assert "falls to 10 % of its value before the edge" in header
    assert ("The output's delay, transition and energy tables are indexed by the whole load on its net, the output's own "
            "capacitance with the driver off included, as OpenSTA counts it, and its max_capacitance is the heaviest load outside "
            "the cell plus the smaller of those capacitances.") in header
    assert "The three_state_disable tables, which do not depend on the load, are indexed by the load outside the cell." in header
    assert liberty.BUS_LOAD in header
    (cell,) = parse_liberty(content).get_groups("cell")
    (output,) = [pin for pin in cell.get_groups("pin") if text(pin.args[0]) == "Z"]
    assert (text(output["function"]), text(output["three_state"])) == ("(!A)", "(!TE)")
    assert [float(output[name]) for name in ("capacitance", "rise_capacitance", "fall_capacitance")] == pytest.approx([0.0045, 0.0048, 0.0042], rel=1e-9)
    timing = output.get_groups("timing")
    assert [(text(group["related_pin"]), text(group["timing_type"]), text(group["timing_sense"])) for group in timing] == [
        ("A", "combinational", "negative_unate"), ("TE", "three_state_enable", "positive_unate"),
        ("TE", "three_state_disable", "negative_unate")]
    for edge in ("rise", "fall"):
        (scalar,) = timing[2].get_groups(f"{edge}_transition")
        assert (text(scalar.args[0]), scalar.get_array("values").tolist()) == ("scalar", [[0.0]])
    assert timing[2].get_groups("cell_fall")[0].get_array("values")[0][0] == pytest.approx(0.008, rel=1e-9)
    assert opensta(written, tmp_path) == (0, [], 1)
    assert yosys(written, tmp_path) == (0, [], 1)


def test_three_state_cells_of_other_shares_are_refused(tmp_path):
    build = tmp_path / "build"
    # einvp_4 stands in for a second three-state cell, with einvp_2's pins
    kit = dataclasses.replace(KIT, cells=KIT.cells | {"einvp_4": dataclasses.replace(KIT.cell("einvp_2"), name="einvp_4")})
    for cell, share in (("einvp_2", 0.1), ("einvp_4", 0.5)):
        place(build, "hd", "sky130_fd_sc_hd__inv_8.json", cell=cell).write_text(json.dumps(
            einvp_2_tables(share) | {"cell": KIT.library("hd").full(cell)}))
    with pytest.raises(Failure, match="different pulls"):
        liberty.write(kit, KIT.library("hd"), "nominal", corner("hd"), build, ["einvp_2", "einvp_4"])


def test_a_three_state_cell_without_its_pulls_is_refused(tmp_path):
    build = tmp_path / "build"
    tables = einvp_2_tables()
    del tables["pulls"]["share"]
    place(build, "hd", "sky130_fd_sc_hd__inv_8.json", cell="einvp_2").write_text(json.dumps(tables))
    with pytest.raises(Failure, match="lacks 'share'"):
        write(build, "hd", ["einvp_2"])


# Z's index values in pF by hand: inv_8's loads, 0.0005, 0.04 and 1.1 pF rising and 0.0005, 0.2 and 1.1 pF falling, plus Z's
# own capacitance of that edge. Each order of the unequal capacitances gives max_capacitance 1.1 + 0.0042 pF.
SHIFTED = [
    ({"rise": 4.8e-15, "fall": 4.2e-15}, {"rise": [0.0053, 0.0448, 1.1048], "fall": [0.0047, 0.2042, 1.1042]}),
    ({"rise": 4.2e-15, "fall": 4.8e-15}, {"rise": [0.0047, 0.0442, 1.1042], "fall": [0.0053, 0.2048, 1.1048]}),
]
OUTSIDE = {"rise": [0.0005, 0.04, 1.1], "fall": [0.0005, 0.2, 1.1]}


def written_output(tmp_path, tables, cell, pin):
    build = tmp_path / "build"
    place(build, "hd", "sky130_fd_sc_hd__inv_8.json", cell=cell).write_text(json.dumps(tables))
    path, kept, _ = write(build, "hd", [cell])
    assert kept == [cell]
    (group,) = parse_liberty(path.read_text()).get_groups("cell")
    (output,) = [one for one in group.get_groups("pin") if text(one.args[0]) == pin]
    return output


@pytest.fixture(params=SHIFTED, ids=["rise_larger", "fall_larger"])
def three_state(request, tmp_path):
    own, loads = request.param
    return written_output(tmp_path, einvp_2_tables() | {"off_capacitance": {"Z": own}}, "einvp_2", "Z"), loads


def index_2(group, name):
    (table,) = group.get_groups(name)
    return list(table.get_array("index_2")[0])


def test_three_state_delay_and_transition_tables_are_indexed_by_the_load_with_own_z(three_state):
    output, loads = three_state
    driven = [group for group in output.get_groups("timing") if text(group["timing_type"]) != "three_state_disable"]
    assert [text(group["timing_type"]) for group in driven] == ["combinational", "three_state_enable"]
    for group in driven:
        for edge in ("rise", "fall"):
            assert index_2(group, f"cell_{edge}") == pytest.approx(loads[edge], rel=1e-6, abs=0)
            assert index_2(group, f"{edge}_transition") == pytest.approx(loads[edge], rel=1e-6, abs=0)


def test_three_state_disable_tables_keep_the_load_outside_the_cell(three_state):
    output, _ = three_state
    (disable,) = [group for group in output.get_groups("timing") if text(group["timing_type"]) == "three_state_disable"]
    for edge in ("rise", "fall"):
        assert index_2(disable, f"cell_{edge}") == pytest.approx(OUTSIDE[edge], rel=1e-6, abs=0)


def test_three_state_energy_tables_are_indexed_by_the_load_with_own_z(three_state):
    output, loads = three_state
    powers = output.get_groups("internal_power")
    assert [text(group["related_pin"]) for group in powers] == ["A", "TE"]
    for group in powers:
        for edge in ("rise", "fall"):
            assert index_2(group, f"{edge}_power") == pytest.approx(loads[edge], rel=1e-6, abs=0)


def test_three_state_max_capacitance_adds_the_smaller_own_z(three_state):
    output, _ = three_state
    assert float(output["max_capacitance"]) == pytest.approx(1.1042, rel=1e-6, abs=0)


def test_an_output_that_is_not_three_state_keeps_its_index_values_beside_an_off_capacitance(tmp_path):
    tables = json.loads((TABLES / "sky130_fd_sc_hd__inv_8.json").read_text())
    output = written_output(tmp_path, tables | {"off_capacitance": {"Y": {"rise": 4.8e-15, "fall": 4.2e-15}}}, "inv_8", "Y")
    (timing,), (power,) = output.get_groups("timing"), output.get_groups("internal_power")
    for edge in ("rise", "fall"):
        for group, name in ((timing, f"cell_{edge}"), (timing, f"{edge}_transition"), (power, f"{edge}_power")):
            assert index_2(group, name) == pytest.approx(OUTSIDE[edge], rel=1e-6, abs=0)
    assert float(output["max_capacitance"]) == pytest.approx(1.1, rel=1e-6, abs=0)


@pytest.mark.parametrize("off_capacitance, missing", [(None, "off_capacitance"), ({}, "Z")])
def test_a_three_state_output_without_its_own_capacitance_fails(tmp_path, off_capacitance, missing):
    tables = einvp_2_tables()
    if off_capacitance is None:
        del tables["off_capacitance"]
    else:
        tables["off_capacitance"] = off_capacitance
    build = tmp_path / "build"
    place(build, "hd", "sky130_fd_sc_hd__inv_8.json", cell="einvp_2").write_text(json.dumps(tables))
    with pytest.raises(Failure, match=re.escape(f"sky130_fd_sc_hd__einvp_2.json lacks '{missing}'")):
        write(build, "hd", ["einvp_2"])
    assert not (build / "lib").exists()
