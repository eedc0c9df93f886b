import collections
import re
from pathlib import Path

import pytest

from mostrain import kit as kits
from mostrain import paths
from mostrain.errors import Failure
from mostrain.logic import Expression
from mostrain.paths import map as mapping

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
SAMPLE = ROOT / "samples" / "mostrain_hd_nominal__tt_025.lib"
HD = kits.load().library("hd")
LIBRARY = mapping.read_library(SAMPLE)
SIX = [HD.full(cell) for cell in ("inv_8", "xnor2_1", "a2bb2oi_1", "mux2i_1", "einvp_2", "dfrtp_1")]


def fails(path, *words, cells=SIX, library=LIBRARY):
    with pytest.raises(Failure) as raised:
        mapping.check(mapping.read_netlist(path), cells, library)
    message = str(raised.value)
    assert str(path) in message and "\n" not in message
    for word in words:
        assert word in message
    return message


def changed(tmp_path, old, new):
    content = (CASES / "six.v").read_text()
    assert old in content
    path = tmp_path / "six.v"
    path.write_text(content.replace(old, new, 1))
    return path


def design(name):
    (found,) = [design for design in paths.designs() if design.name == name]
    return found


def counts(path):
    return collections.Counter(instance.cell.split("__")[1] for instance in mapping.read_netlist(path).instances.values())


def test_the_mapped_six_cell_netlist_passes():
    mapping.check(mapping.read_netlist(CASES / "six.v"), SIX, LIBRARY)


def test_the_reader_gives_ports_by_bit_and_every_pin_on_a_net():
    netlist = mapping.read_netlist(CASES / "six.v")
    assert netlist.module == "six"
    assert netlist.ports["clk"] == "input" and netlist.ports["q[3]"] == "output" and "ra[0]" not in netlist.ports
    assert list(netlist.ports)[2:6] == ["a[3]", "a[2]", "a[1]", "a[0]"]
    assert len(netlist.instances) == 41 and netlist.assigns == ()
    on_bus = sorted((instance.name, pin) for instance, pin in netlist.pins("bus"))
    assert on_bus == [("_18_", "D"), ("drive0", "Z"), ("drive1", "Z")]
    assert len(netlist.pins("wide")) == 10
    assert netlist.instances["_04_"].pins == {"A1_N": "equal[0]", "A2_N": "equal[1]", "B1": "rotated[2]", "B2": "rotated[3]",
                                              "Y": "term"}


def test_a_tied_instance_fails():
    fails(CASES / "tied.v", "_04_", "A1_N and A2_N on one net equal[0]")


def test_a_generic_cell_left_fails():
    fails(CASES / "generic.v", "_15_ ($_XNOR_) is a generic cell")


def test_a_netlist_without_einvp_2_fails():
    fails(CASES / "no_einvp.v", "no instance of sky130_fd_sc_hd__einvp_2")


@pytest.mark.parametrize("old, new, words", [
    ("    .RESET_B(rst_n)\n", "    .RESET_B(1'b1)\n", ["ties RESET_B to 1'b1"]),
    ("  sky130_fd_sc_hd__einvp_2 drive0", "  assign z = 1'b0;\n  sky130_fd_sc_hd__einvp_2 drive0", ["assign z = 1'b0 is a constant"]),
    ("  sky130_fd_sc_hd__einvp_2 drive0", "  assign z = bus;\n  sky130_fd_sc_hd__einvp_2 drive0", ["assign z = bus is a buffer"]),
    ("  sky130_fd_sc_hd__xnor2_1 _15_", "  coverage_nand2 _15_", ["_15_ (coverage_nand2) is a coverage gate"]),
    ("  sky130_fd_sc_hd__xnor2_1 _15_", "  sky130_fd_sc_hd__nand2_1 _15_", ["is not in the library"]),
])
def test_a_constant_an_assign_a_coverage_gate_and_a_foreign_cell_fail(tmp_path, old, new, words):
    fails(changed(tmp_path, old, new), *words)


def test_a_cell_whose_function_is_a_buffer_fails(tmp_path):
    buffer = mapping.LibraryCell("sky130_fd_sc_hd__buf_8", 11.26, {"A": "input", "Y": "output"}, {"Y": "(A)"}, {}, False)
    path = changed(tmp_path, "  sky130_fd_sc_hd__inv_8 _05_", "  sky130_fd_sc_hd__buf_8 _05_")
    fails(path, "_05_ (sky130_fd_sc_hd__buf_8) is a buffer", library=LIBRARY | {buffer.name: buffer})


def test_every_problem_is_named_in_one_line(tmp_path):
    path = changed(tmp_path, "    .A2_N(equal[1]),", "    .A2_N(equal[0]),")
    path.write_text(path.read_text().replace("sky130_fd_sc_hd__xnor2_1 _15_", "\\$_XNOR_ _15_"))
    assert fails(path).count(";") == 1


@pytest.mark.parametrize("name", ["garbled.v", "missing.v"])
def test_a_garbled_or_missing_netlist_fails(name):
    with pytest.raises(Failure, match=re.escape(str(CASES / name))):
        mapping.read_netlist(CASES / name)


@pytest.mark.parametrize("old, new, words", [
    ("  sky130_fd_sc_hd__einvp_2 drive0", "  always @(posedge clk) z <= bus;\n  sky130_fd_sc_hd__einvp_2 drive0", ["always statement"]),
    ("    .D(bus),", "    .D({bus}),", ["'{' where"]),
    ("    .D(bus),", "    .D(),", ["leaves pin D open"]),
    ("    .D(bus),", "    .D(ra),", ["takes the whole vector ra"]),
    ("    .D(bus),", "    .D(ra[4]),", ["takes bit 4 of ra"]),
    ("    .D(bus),", "    .D(nothing),", ["nothing, which is not declared"]),
    ("endmodule", "endmodule\nmodule other;\nendmodule", ["a mapped netlist holds one module"]),
])
def test_a_netlist_that_is_no_plain_module_of_cells_fails_to_read(tmp_path, old, new, words):
    path = changed(tmp_path, old, new)
    with pytest.raises(Failure) as raised:
        mapping.read_netlist(path)
    assert str(path) in str(raised.value) and all(word in str(raised.value) for word in words)


def test_the_gate_library_holds_the_combinational_cells_and_the_coverage_gates():
    gates = dict(re.findall(r"(?m)^GATE (\S+) \S+ (\S+);", mapping.gate_library(SAMPLE)))
    assert gates == {
        "sky130_fd_sc_hd__inv_8": "Y=!A",
        "sky130_fd_sc_hd__xnor2_1": "Y=!(A*!B+!A*B)",
        "sky130_fd_sc_hd__a2bb2oi_1": "Y=!(!A1_N*!A2_N+B1*B2)",
        "sky130_fd_sc_hd__mux2i_1": "Y=!(A0*!S+A1*S)",
        "coverage_zero": "Y=CONST0",
        "coverage_one": "Y=CONST1",
        "coverage_buffer": "Y=A",
        "coverage_nand2": "Y=!(A*B)",
    }
    assert "sky130_fd_sc_hd__xnor2_1 8.7584 " in mapping.gate_library(SAMPLE)


@pytest.mark.parametrize("function, expected", [
    ("A & (B ^ C)", "A*(B*!C+!B*C)"),
    ("!(A | B) & C'", "!(A+B)*!C"),
    ("!(A & 0)", "!(A*CONST0)"),
])
def test_genlib_expressions_keep_the_precedence_of_the_function(function, expected):
    assert mapping.genlib_expression(Expression(function).tree) == expected


def test_a_library_that_cannot_be_read_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SAMPLE.read_text().replace('function : "(!A)";', 'function : "(!A";', 1))
    with pytest.raises(Failure, match="sky130_fd_sc_hd__inv_8 pin Y"):
        mapping.gate_library(path)
    with pytest.raises(Failure, match="missing"):
        mapping.gate_library(tmp_path / "missing.lib")


def log(net):
    return (f"Warning: multiple conflicting drivers for six.\\{net}:\n    port Z[0] of cell drive1 (einvp_2)\n"
            f"    port Z[0] of cell drive0 (einvp_2)\nWarnings: 1 unique messages, 2 total\n")


def test_only_the_warning_on_the_three_state_bus_is_taken():
    netlist = mapping.read_netlist(CASES / "six.v")
    assert mapping.unexplained(log("bus"), netlist, LIBRARY) == []
    assert mapping.unexplained(log("wide"), netlist, LIBRARY) == ["Warning: multiple conflicting drivers for six.\\wide:"]
    others = "Warning: Replacing memory \\m with list of registers.\nABC: Warning: The network is combinational.\n"
    assert len(mapping.unexplained(others, netlist, LIBRARY)) == 2


def test_the_bus_warning_fails_when_a_driver_is_not_three_state():
    netlist = mapping.read_netlist(CASES / "no_einvp.v")
    assert mapping.unexplained(log("bus"), netlist, LIBRARY) == ["Warning: multiple conflicting drivers for six.\\bus:"]


def test_yosys_maps_both_designs_onto_the_sample(tmp_path):
    six = mapping.map_design(design("six"), SAMPLE, HD, tmp_path)
    assert counts(six) == {"a2bb2oi_1": 1, "dfrtp_1": 21, "einvp_2": 2, "inv_8": 1, "mux2i_1": 8, "xnor2_1": 8}
    pair = mapping.map_design(design("pair"), SAMPLE, HD, tmp_path)
    assert counts(pair) == {"inv_8": 2, "xnor2_1": 4}
    assert "multiple conflicting drivers for six.\\bus" in (tmp_path / "six.yosys.log").read_text()


def test_the_pair_design_maps_onto_a_library_of_inv_8_and_xnor2_1_alone(tmp_path):
    content = SAMPLE.read_text()
    for cell in ("a2bb2oi_1", "mux2i_1", "einvp_2", "dfrtp_1"):
        start = content.index(f'    cell ("{HD.full(cell)}") {{')
        content = content[:start] + content[content.index("\n    }\n", start) + 7:]
    two = tmp_path / "two.lib"
    two.write_text(content)
    assert list(mapping.read_library(two)) == [HD.full("inv_8"), HD.full("xnor2_1")]
    assert counts(mapping.map_design(design("pair"), two, HD, tmp_path)) == {"inv_8": 2, "xnor2_1": 4}


def test_a_yosys_error_fails_and_names_the_log(tmp_path):
    garbled = paths.Design("garbled", "six", (CASES / "garbled.v",), ROOT / "designs" / "six.sdc", ("inv_8",), "clk", "abc")
    with pytest.raises(Failure, match=r"yosys stopped with code 1 .*ERROR.*garbled\.yosys\.log"):
        mapping.map_design(garbled, SAMPLE, HD, tmp_path)
    assert not (tmp_path / "garbled.v").exists()


def test_an_output_that_drives_nothing_fails(tmp_path):
    # the capture flop of the bus reads another net, so the two einvp_2 drive nothing
    path = changed(tmp_path, ".D(bus)", ".D(wide)")
    fails(path, "drives bus, which nothing reads")


def test_an_output_that_drives_a_port_alone_passes():
    netlist = mapping.read_netlist(CASES / "six.v")
    port_drivers = [instance for instance in netlist.instances.values() if instance.pins.get("Q") in netlist.ports]
    assert port_drivers and all(len(netlist.pins(instance.pins["Q"])) == 1 for instance in port_drivers)
    mapping.check(netlist, SIX, LIBRARY)


def test_the_techmap_replaces_each_of_yosys_gates_by_the_cell_of_its_function_with_its_pins_matched():
    text = mapping.techmap(LIBRARY)
    modules = dict(re.findall(r"module \\(\S+) \([^)]*\);\n(.*?)endmodule", text, re.S))
    assert sorted(modules) == ["$_NMUX_", "$_NOT_", "$_XNOR_"]
    assert f"{HD.full('inv_8')} _TECHMAP_REPLACE_ (.A(A), .Y(Y));" in modules["$_NOT_"]
    assert f"{HD.full('xnor2_1')} _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));" in modules["$_XNOR_"]
    assert f"{HD.full('mux2i_1')} _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));" in modules["$_NMUX_"]


def test_the_techmap_matches_a_cell_whose_inputs_come_in_another_order(tmp_path):
    content = SAMPLE.read_text().replace('function : "(!((A0 & !S) | (A1 & S)))"', 'function : "(!((A1 & !S) | (A0 & S)))"')
    assert content != SAMPLE.read_text()
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(content)
    text = mapping.techmap(mapping.read_library(swapped))
    assert f"{HD.full('mux2i_1')} _TECHMAP_REPLACE_ (.A1(A), .A0(B), .S(S), .Y(Y));" in text
