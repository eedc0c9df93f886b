import dataclasses
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mostrain import liberty
from mostrain import kit as kits
from mostrain.errors import Failure
from test_liberty import corner, opensta, text, yosys

KIT = kits.load()
LIBRARY = KIT.library("hd")
# The table file of a nominal hd tt_025 job of dfrtp_1, whose constraints took one halving only. It is trimmed of the
# inner-net tables (inner_rise, inner_fall), the run windows (window_rise, window_fall) and the rows of its centre and
# edge checks (checks is an empty list), which the writer does not read. Every group that it writes is kept.
CASE = Path(__file__).parent / "cases" / "liberty" / "sky130_fd_sc_hd__dfrtp_1.json"
NANOSECOND, PICOJOULE = 1e-9, 1e-12


def case():
    return json.loads(CASE.read_text())


def place(build, tables, cell="dfrtp_1"):
    path = Path(build, "tables", "hd", "nominal", "tt_025", f"{LIBRARY.full(cell)}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tables | {"cell": LIBRARY.full(cell)}))
    return path


def write(build, kit=KIT, cells=("dfrtp_1",)):
    return liberty.write(kit, LIBRARY, "nominal", corner("hd"), build, list(cells))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    place(build, case())
    path, kept, left = write(build)
    assert (kept, left) == (["dfrtp_1"], [])
    return path


def coded_case():
    """The case with the values of its constraint table k set to k + 1 + i / 10 + j / 100 ns in row i and column j, so that
    no two tables and no two entries of one table are alike, which the case's coarse constraints are not."""
    tables = case()
    for at, entry in enumerate(tables["constraints"]):
        entry["values"] = [[(at + 1 + i / 10 + j / 100) * NANOSECOND for j in range(len(values))] for i, values in enumerate(entry["values"])]
    return tables


@pytest.fixture(scope="module")
def coded(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    tables = coded_case()
    place(build, tables)
    path, _, _ = write(build)
    return path, tables


def cell_group(path):
    (cell,) = parse_liberty(path.read_text()).get_groups("cell")
    return cell


def pins(path):
    return {text(pin.args[0]): pin for pin in cell_group(path).get_groups("pin")}


def tables_of(group):
    """The names of the tables in a group, in the order written."""
    return [name for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power",
                              "rise_constraint", "fall_constraint") if group.get_groups(name)]


def timing(pin):
    return [(text(group["related_pin"]), text(group["timing_type"]), text(group["timing_sense"]) if group.get("timing_sense") else None,
             tables_of(group)) for group in pin.get_groups("timing")]


def constraint(tables, timing_type, pin, edge):
    (entry,) = [entry for entry in tables["constraints"] if (entry["timing_type"], entry["pin"], entry["edge"]) == (timing_type, pin, edge)]
    return entry


def written_constraint(path, pin, timing_type, edge):
    (group,) = [group for group in pins(path)[pin].get_groups("timing") if text(group["timing_type"]) == timing_type]
    (table,) = group.get_groups(f"{edge}_constraint")
    return table


def test_the_flip_flop_has_every_group_of_the_kits_cell(written):
    cell = cell_group(written)
    (ff,) = cell.get_groups("ff")
    assert [text(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert {key: text(ff[key]) for key in ("clocked_on", "next_state", "clear")} == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    found = pins(written)
    assert {pin: text(group["direction"]) for pin, group in found.items()} == {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}
    assert str(found["CLK"]["clock"]) == "true" and found["D"].get("clock") is None and found["RESET_B"].get("clock") is None
    assert text(found["Q"]["function"]) == "IQ"
    assert timing(found["Q"]) == [("CLK", "rising_edge", "non_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
                                  ("RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"])]
    assert [(text(group["related_pin"]), tables_of(group)) for group in found["Q"].get_groups("internal_power")] == [
        ("CLK", ["rise_power", "fall_power"]), ("RESET_B", ["fall_power"])]
    assert timing(found["D"]) == [("CLK", "setup_rising", None, ["rise_constraint", "fall_constraint"]),
                                  ("CLK", "hold_rising", None, ["rise_constraint", "fall_constraint"])]
    assert timing(found["RESET_B"]) == [("CLK", "recovery_rising", None, ["rise_constraint"]), ("CLK", "removal_rising", None, ["rise_constraint"]),
                                        ("RESET_B", "min_pulse_width", None, ["fall_constraint"])]
    assert timing(found["CLK"]) == [("CLK", "min_pulse_width", None, ["rise_constraint", "fall_constraint"])]
    for pin in ("CLK", "D", "RESET_B"):
        (power,) = found[pin].get_groups("internal_power")
        assert power.get("related_pin") is None and tables_of(power) == ["rise_power", "fall_power"]
        assert all(found[pin].get(name) is not None for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"))
    tables = case()
    assert [text(group["when"]) for group in cell.get_groups("leakage_power")] == [entry["when"] for entry in tables["leakage"]]
    assert float(cell["cell_leakage_power"]) == pytest.approx(np.mean([entry["power"] for entry in tables["leakage"]]) / 1e-9, rel=1e-5)


DELAY = ("input_net_transition", "total_output_net_capacitance")
ENERGY = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT = ("related_pin_transition", "constrained_pin_transition")


def test_the_templates_name_the_variables_as_the_kit_does(written):
    library = parse_liberty(written.read_text())
    variables = {text(group.args[0]): tuple(text(group[f"variable_{at}"]) for at in (1, 2) if group.get(f"variable_{at}") is not None)
                 for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)}
    found = {}
    for pin, group in pins(written).items():
        for kind in ("timing", "internal_power"):
            for one in group.get_groups(kind):
                label = text(one["timing_type"]) if kind == "timing" else "from" if one.get("related_pin") is not None else "own"
                for name in tables_of(one):
                    found.setdefault((label, name), set()).add(variables[text(one.get_groups(name)[0].args[0])])
    assert found == {("rising_edge", "cell_rise"): {DELAY}, ("rising_edge", "rise_transition"): {DELAY},
                     ("rising_edge", "cell_fall"): {DELAY}, ("rising_edge", "fall_transition"): {DELAY},
                     ("clear", "cell_fall"): {DELAY}, ("clear", "fall_transition"): {DELAY},
                     ("from", "rise_power"): {ENERGY}, ("from", "fall_power"): {ENERGY},
                     ("own", "rise_power"): {("input_transition_time",)}, ("own", "fall_power"): {("input_transition_time",)},
                     **{(timing_type, f"{edge}_constraint"): {CONSTRAINT} for timing_type in ("setup_rising", "hold_rising")
                        for edge in ("rise", "fall")},
                     ("recovery_rising", "rise_constraint"): {CONSTRAINT}, ("removal_rising", "rise_constraint"): {CONSTRAINT},
                     ("min_pulse_width", "rise_constraint"): {("related_pin_transition",)},
                     ("min_pulse_width", "fall_constraint"): {("related_pin_transition",)}}


def test_a_constraint_is_written_in_the_library_unit_on_its_own_axes(written):
    tables = case()
    entry = constraint(tables, "setup_rising", "D", "rise")
    values = np.array(entry["values"])
    # the two entries off the diagonal differ, so that exchanged axes show
    assert values[0][2] != pytest.approx(values[2][0], rel=1e-3)
    table = written_constraint(written, "D", "setup_rising", "rise")
    assert table.get_array("values")[0][2] == pytest.approx(values[0][2] / NANOSECOND, rel=1e-5, abs=1e-9)
    assert table.get_array("values") == pytest.approx(values / NANOSECOND, rel=1e-5, abs=1e-9)
    assert table.get_array("index_1")[0] == pytest.approx(np.array(entry["index"]["related"]) / NANOSECOND, rel=1e-5)
    assert table.get_array("index_2")[0] == pytest.approx(np.array(entry["index"]["constrained"]) / NANOSECOND, rel=1e-5)


def test_each_constraint_table_is_written_in_its_own_place(coded):
    """Rise and fall, and the groups of one pin, are not exchanged."""
    path, tables = coded
    for entry in tables["constraints"]:
        found = written_constraint(path, entry["pin"], entry["timing_type"], entry["edge"])
        assert text(found.args[0]).startswith("pulse_" if entry["timing_type"] == "min_pulse_width" else "constraint_")
        assert found.get_array("values") == pytest.approx(np.array(entry["values"]) / NANOSECOND, rel=1e-9, abs=0)


def test_the_pin_energies_are_written_in_the_energy_unit(written):
    tables = case()
    for entry in tables["pin_power"]:
        (power,) = pins(written)[entry["pin"]].get_groups("internal_power")
        for edge in ("rise", "fall"):
            (table,) = power.get_groups(f"{edge}_power")
            assert table.get_array("index_1")[0] == pytest.approx(np.array(entry["index"]["slews"]) / NANOSECOND, rel=1e-5)
            assert table.get_array("values")[0] == pytest.approx(np.array(entry[f"{edge}_power"]) / PICOJOULE, rel=1e-5, abs=1e-9)
    (clear,) = [group for group in pins(written)["Q"].get_groups("internal_power") if text(group["related_pin"]) == "RESET_B"]
    (entry,) = [entry for entry in tables["power"] if entry["related_pin"] == "RESET_B"]
    assert clear.get_groups("fall_power")[0].get_array("values") == pytest.approx(np.array(entry["fall_power"]) / PICOJOULE, rel=1e-5, abs=1e-9)


def test_the_header_states_the_flip_flop_definitions(written):
    """The case's constraints took one halving, which the header names in the singular."""
    figures = case()["register"]
    assert figures["halvings"] == 1
    content = written.read_text()
    comment = " ".join(content[content.index("/* Flip-flop"):content.index("*/")].split())
    for words in (f"input edges {figures['gap_seconds'] * 1e9:g} ns apart up to {figures['set_seconds'] * 1e9:g} ns",
                  f"voltages of the cell's nets {figures['still_seconds'] * 1e9:g} ns later",
                  f"within {figures['push_out'] * 100:g} % of the delay", f"more than {figures['move'] * 100:g} % of the swing",
                  "takes 1 halving of the separation from -2 to 2 ns", "pulse widths from 0 to 4 ns",
                  f"drive {figures['constraint_load'] * 1e15:g} fF with a largest time step of {figures['constraint_step_seconds'] * 1e12:g} ps",
                  f"{figures['finer']} times finer", "are nodesets of the state's circuit",
                  f"more than {figures['railed'] * 100:g} % of the swing from both rails there",
                  "also takes its voltage as an initial condition", "starts in the state that the setting edges leave", " ".join(liberty.CLEAR_CLOCK_HIGH.split())):
        assert words in comment


def test_opensta_and_yosys_read_the_flip_flop_without_complaint(written, tmp_path):
    assert opensta(written, tmp_path) == (0, [], 1)
    assert yosys(written, tmp_path) == (0, [], 1)


NETLIST = """module top (clk, rst, d, q);
  input clk, rst, d;
  output q;
  sky130_fd_sc_hd__dfrtp_1 u (.CLK(clk), .D(d), .RESET_B(rst), .Q(q));
endmodule
"""


def test_opensta_takes_the_setup_at_the_clock_slew_and_the_data_slew(coded, tmp_path):
    """OpenSTA's setup and hold at the fastest clock and the slowest data slew are the entries [0][2] of their tables."""
    written, tables = coded
    (tmp_path / "top.v").write_text(NETLIST)
    entry = constraint(tables, "setup_rising", "D", "rise")
    clock, data = entry["index"]["related"][0] / NANOSECOND, entry["index"]["constrained"][2] / NANOSECOND
    script = tmp_path / "checks.tcl"
    script.write_text(f'read_liberty "{written}"\nread_verilog top.v\nlink_design top\ncreate_clock -name c -period 20 [get_ports clk]\n'
                      f"set_clock_transition {clock:.6g} [get_clocks c]\nset_input_transition {data:.6g} [get_ports {{d rst}}]\n"
                      "set_input_delay 1 -clock c [get_ports {d rst}]\n"
                      "report_checks -rise_to u/D -path_delay max -digits 6\nreport_checks -fall_to u/D -path_delay max -digits 6\n"
                      "report_checks -rise_to u/D -path_delay min -digits 6\n")
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    found = [float(value) for value in re.findall(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library (?:setup|hold) time$", done.stdout, re.M)]
    # OpenSTA prints a setup as the time taken off the clock's edge
    expected = [-constraint(tables, "setup_rising", "D", edge)["values"][0][2] / NANOSECOND for edge in ("rise", "fall")]
    expected.append(constraint(tables, "hold_rising", "D", "rise")["values"][0][2] / NANOSECOND)
    assert found == pytest.approx(expected, rel=1e-4, abs=2e-6)


def test_yosys_maps_a_flip_flop_with_a_low_clear_onto_the_cell(written, tmp_path):
    (tmp_path / "flop.v").write_text("module flop (input clk, input rst_n, input d, output reg q);\n"
                                     "  always @(posedge clk or negedge rst_n) if (!rst_n) q <= 0; else q <= d;\nendmodule\n")
    done = subprocess.run(["yosys", "-p", f'read_verilog flop.v; synth -top flop; dfflibmap -liberty "{written}"; stat'],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^\s+1\s+sky130_fd_sc_hd__dfrtp_1$", done.stdout, re.M)


def garble_row(tables):
    constraint(tables, "hold_rising", "D", "fall")["values"][1].pop()


def garble_rows(tables):
    constraint(tables, "min_pulse_width", "CLK", "rise")["values"].append([1e-10, 1e-10, 1e-10])


def garble_value(tables):
    constraint(tables, "recovery_rising", "RESET_B", "rise")["values"][2][1] = None


def garble_pin_power(tables):
    tables["pin_power"][0]["fall_power"].pop()


def repeat_edge(tables):
    tables["constraints"].append(constraint(tables, "setup_rising", "D", "rise"))


def stray_pin(tables):
    constraint(tables, "setup_rising", "D", "rise")["related_pin"] = "CLK_N"


def drop_pin_power(tables):
    tables["pin_power"] = [entry for entry in tables["pin_power"] if entry["pin"] != "D"]


def unknown_edge(tables):
    arc = next(arc for arc in tables["arcs"] if arc["timing_type"] == "clear")
    arc["index"]["high"] = arc["index"].pop("fall")


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables.pop("constraints"), "holds no constraint tables"),
    (lambda tables: tables.update(constraints=None), "holds no constraint tables"),
    (lambda tables: tables.pop("pin_power"), "lacks 'pin_power'"),
    (lambda tables: tables.pop("register"), "lacks 'register'"),
    (lambda tables: tables["register"].pop("still_seconds"), "lacks 'still_seconds'"),
    (lambda tables: tables["register"].pop("railed"), "lacks 'railed'"),
    (garble_row, "the fall_constraint table of D hold_rising from CLK is not 3 by 3"),
    (garble_rows, "the rise_constraint table of CLK min_pulse_width from CLK is not 1 by 3"),
    (garble_value, "the rise_constraint table of RESET_B recovery_rising from CLK holds a value that is not a finite number"),
    (garble_pin_power, "the fall_power table of CLK is not 1 by 8"),
    (repeat_edge, "the setup_rising constraints of D hold a rise table that is unknown or repeated"),
    (stray_pin, "name CLK_N, which is no input"),
    (drop_pin_power, "pin_power holds 0 entries of D, not one"),
    (unknown_edge, "the index of Q from RESET_B holds the edges high"),
])
def test_a_flip_flop_table_file_that_lacks_or_garbles_a_group_fails(tmp_path, change, message):
    tables = case()
    change(tables)
    place(tmp_path / "build", tables)
    with pytest.raises(Failure, match=re.escape(message)):
        write(tmp_path / "build")
    assert not (tmp_path / "build" / "lib").exists()


def two_flops(build, halvings):
    """dfrtp_2 stands in for a second flip-flop, with dfrtp_1's pins and register figures of its own."""
    kit = dataclasses.replace(KIT, cells=KIT.cells | {"dfrtp_2": dataclasses.replace(KIT.cell("dfrtp_1"), name="dfrtp_2")})
    tables = case()
    place(build, tables)
    place(build, tables | {"register": tables["register"] | {"halvings": halvings}}, "dfrtp_2")
    return kit


def test_flip_flops_of_the_same_register_figures_share_a_library(tmp_path):
    kit = two_flops(tmp_path / "build", case()["register"]["halvings"])
    _, kept, _ = write(tmp_path / "build", kit, ["dfrtp_1", "dfrtp_2"])
    assert kept == ["dfrtp_1", "dfrtp_2"]


@pytest.mark.parametrize("cells", [["dfrtp_1", "dfrtp_2"], ["dfrtp_2", "dfrtp_1"]])
def test_flip_flops_of_different_register_figures_are_refused(tmp_path, cells):
    kit = two_flops(tmp_path / "build", case()["register"]["halvings"] + 1)
    with pytest.raises(Failure, match="the flip-flops of mostrain_hd_nominal__tt_025 were characterised with different register figures"):
        write(tmp_path / "build", kit, cells)
    assert not (tmp_path / "build" / "lib").exists()
