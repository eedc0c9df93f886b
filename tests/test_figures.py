import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from mostrain import kit as kits

pytestmark = pytest.mark.flow

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT = kits.load()
CORNER = "tt_025"
DERATES = {"hd": 1.0, "hdll": 0.75}
LOWER, UPPER = 0.2, 0.8
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I | re.M)

# The cell's own supplies each have a source, so every current the cell draws
# is seen; the input is driven by one source whose levels and ramps the control
# block sets for each analysis. Trapezoidal integration is used, where the
# characterisation uses gear, so the two runs do not share an integration error.
DECK = """* {cell} at {corner}: figures checked against the built tables
.lib "{models}" {process}
{includes}
.include "{netlist}"
.temp {temp}
.option seed=1 reltol=1e-5 method=trap
xcell {nodes} {cell}
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 0 1 0)
cload y 0 1f
.control
{control}
.endc
.end
"""


def built(library, hook):
    """The built table file of inv_8 at tt_025 and the netlist that it was characterised on."""
    path = BUILD / "tables" / library / hook / CORNER / f"{KIT.library(library).full('inv_8')}.json"
    assert path.is_file(), f"{path} is missing; the flow tests read the tables that the build wrote"
    tables = json.loads(path.read_text())
    netlist = BUILD / "netlists" / library / hook / f"{KIT.library(library).full('inv_8')}.spice"
    assert netlist.is_file(), f"{netlist} is missing"
    assert Path(tables["netlist"]).parts[-4:] == netlist.parts[-4:]
    return tables, netlist


def edges(first, vdd, ramp, hold):
    """An input that starts at the level before its first edge, makes that edge at 1 ns and the other one hold later."""
    start, end = (0.0, vdd) if first == "rise" else (vdd, 0.0)
    second = 1e-9 + ramp + hold
    times = [0.0, 1e-9, 1e-9 + ramp, second, second + ramp, second + ramp + hold]
    levels = [start, start, end, end, start, start]
    return " ".join(f"{time:.6g} {level:g}" for time, level in zip(times, levels)), second


def control(library, tables):
    vdd = tables["corner"]["vdd"]
    derate = DERATES[library]
    (arc,) = tables["arcs"]
    index = arc["index"]
    lines = []

    # leakage in each input state, at the same gmin as the build
    lines.append("option gmin=1e-15")
    for level in (0, 1):
        lines += [f"alter @va[pwl] = [ 0 {vdd * level:g} 1 {vdd * level:g} ]", "op",
                  f"let leakage_{level} = -(i(vpwr) + i(vpb)) * {vdd:g} - i(va) * {vdd * level:g}", f"print leakage_{level}"]
    lines.append("option gmin=1e-12")

    # input charge on each edge at the middle slew into the lightest load
    slews, loads = index["rise"]["slews"], index["rise"]["loads"]
    middle_ramp = slews[len(slews) // 2] * derate / (UPPER - LOWER)
    pwl, second = edges("rise", vdd, middle_ramp, 5e-9)
    lines += [f"alter @va[pwl] = [ {pwl} ]", f"alter cload = {loads[0]:.6g}", f"tran 1e-12 {second * 2:.6g} 0 2e-12",
              f"meas tran charge_rise integ i(va) from=0.5e-9 to={second - 0.5e-9:.6g}",
              f"meas tran charge_fall integ i(va) from={second - 0.5e-9:.6g} to={2 * second - 0.5e-9:.6g}"]

    # supply energy of each output edge at the middle point of its own table, each edge in a run of its own that
    # ends before the input returns
    for edge, first in (("rise", "fall"), ("fall", "rise")):
        slews, loads = index[edge]["slews"], index[edge]["loads"]
        pwl, second = edges(first, vdd, slews[len(slews) // 2] * derate / (UPPER - LOWER), 5e-9)
        lines += [f"alter @va[pwl] = [ {pwl} ]", f"alter cload = {loads[len(loads) // 2]:.6g}", f"tran 1e-12 {second:.6g} 0 2e-12",
                  f"meas tran supply_{edge} integ i(vpwr) from=0.5e-9 to={second - 0.5e-9:.6g}",
                  f"meas tran well_{edge} integ i(vpb) from=0.5e-9 to={second - 0.5e-9:.6g}"]

    # output transitions at max_capacitance on the fastest slew
    # at the maximum transition the time constant is about 1.1 ns, so 8 ns settles the output far within 1 %
    pwl, second = edges("fall", vdd, index["rise"]["slews"][0] * derate / (UPPER - LOWER), 8e-9)
    lower, upper = LOWER * vdd, UPPER * vdd
    lines += [f"alter @va[pwl] = [ {pwl} ]", f"alter cload = {tables['outputs']['Y']['max_capacitance']:.6g}", f"tran 1e-12 {second * 2:.6g} 0 2e-12",
              f"meas tran raw_rise trig v(y) val={lower:g} rise=1 targ v(y) val={upper:g} rise=1",
              f"meas tran raw_fall trig v(y) val={upper:g} fall=1 targ v(y) val={lower:g} fall=1",
              f"meas tran settled_rise find v(y) at={second:.6g}", f"meas tran settled_fall find v(y) at={2 * second - 1e-9:.6g}"]
    return "\n".join(lines)


# nominal in both libraries, and two hooks whose devices differ from the kit's
@pytest.fixture(scope="module", params=[("hd", "nominal"), ("hdll", "nominal"), ("hdll", "delvto"), ("hdll", "idmult")])
def simulated(request, tmp_path_factory):
    """The built tables of one library's inv_8 at tt_025 under one hook, and the figures of this file's own simulation."""
    library, hook = request.param
    tables, netlist = built(library, hook)
    corner = kits.corners(library)[CORNER]
    assert tables["corner"]["vdd"] == corner.vdd and tables["corner"]["temp"] == corner.temp
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert models.is_file(), f"{models} is missing"
    name = KIT.library(library).full("inv_8")
    ports = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+([^\n]*)", netlist.read_text())[1].split()
    assert {port.lower() for port in ports} == {"vnb", "vpb", "vgnd", "vpwr", "y", "a"}
    includes = ""
    if hook != "nominal":
        devices = BUILD / "devices" / "hooks.spice"
        assert devices.is_file(), f"{devices} is missing"
        includes = f'.include "{devices}"'
    folder = tmp_path_factory.mktemp(f"{library}_{hook}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "figures.sp").write_text(DECK.format(
        cell=name, corner=CORNER, models=models, process=corner.process, includes=includes, netlist=netlist, temp=f"{corner.temp:g}",
        nodes=" ".join(port.lower() for port in ports), vdd=f"{corner.vdd:g}", control=control(library, tables)))
    done = subprocess.run(["ngspice", "-b", "figures.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "figures.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|failed|aborted|too small", line, re.I)]
    assert done.returncode == 0 and not errors, f"ngspice failed in {folder}: {errors[:3]}"
    values = {key.lower(): float(value) for key, value in VALUE.findall(output)}
    wanted = ["leakage_0", "leakage_1", "charge_rise", "charge_fall", "supply_rise", "supply_fall", "well_rise", "well_fall",
              "raw_rise", "raw_fall", "settled_rise", "settled_fall"]
    missing = [key for key in wanted if key not in values]
    assert not missing, f"ngspice gave no {', '.join(missing)}; see {folder / 'figures.log'}"
    return library, hook, tables, values


# pytest.approx keeps an absolute tolerance of 1e-12 unless it is given one, which
# would pass any two figures in seconds, farads, joules or watts, so each sets abs=0.

# Both runs take the charge that the input source delivers over a whole, settled
# edge. That charge depends only on the states before and after the edge, so the
# two agree to their integration error, far below 1 %. A full swing moves the same
# charge on a rising and a falling input, so inv_8's two figures are alike and an
# exchange of them cannot be told apart; each is compared with its own edge.
def test_input_capacitance_on_each_edge(simulated):
    library, _, tables, values = simulated
    vdd = tables["corner"]["vdd"]
    found = tables["capacitance"]["A"]
    assert values["charge_rise"] < 0 < values["charge_fall"]
    assert found["rise"] == pytest.approx(abs(values["charge_rise"]) / vdd, rel=0.01, abs=0)
    assert found["fall"] == pytest.approx(abs(values["charge_fall"]) / vdd, rel=0.01, abs=0)


# Both are DC solutions of the same netlist at the same gmin, so they agree to the
# solver's convergence tolerance, far below 1 %; the states differ by a factor of
# more than two, so an exchange of them fails.
def test_leakage_in_each_input_state(simulated):
    library, _, tables, values = simulated
    found = {entry["when"]: entry["power"] for entry in tables["leakage"]}
    assert set(found) == {"!A", "A"}
    assert found["!A"] == pytest.approx(values["leakage_0"], rel=0.01, abs=0)
    assert found["A"] == pytest.approx(values["leakage_1"], rel=0.01, abs=0)
    assert max(values["leakage_0"], values["leakage_1"]) > 2 * min(values["leakage_0"], values["leakage_1"])


# Both runs drive the same ramp into the same load and integrate the supply
# current (VPWR and the n-well) over a settled edge. Their time steps and
# integration methods differ, which moves the energy by a few tenths of a
# percent at most, so 1 % is allowed; the n-well's share, about 3 % of a rise,
# would not pass unseen. Leakage over a 5 ns window is below 1e-19 J and is left
# in. An output rise draws about 50 fJ and a fall a small negative figure (the
# input's coupling drives charge back into VPWR), so an exchange of edges fails.
def test_internal_energy_of_each_output_edge(simulated):
    library, _, tables, values = simulated
    vdd = tables["corner"]["vdd"]
    (power,) = tables["power"]
    found = {}
    for edge in ("rise", "fall"):
        slews, loads = power["index"][edge]["slews"], power["index"][edge]["loads"]
        i, j = len(slews) // 2, len(loads) // 2
        found[edge] = power[f"{edge}_power"][i][j]
        delivered = -(values[f"supply_{edge}"] + values[f"well_{edge}"]) * vdd
        simulated = delivered - (loads[j] * vdd ** 2 if edge == "rise" else 0.0)
        assert found[edge] == pytest.approx(simulated, rel=0.01, abs=0)
    rise, fall = found["rise"], found["fall"]
    assert abs(rise - fall) > 0.5 * abs(rise)


# The build's search stops within 1 % of the maximum transition and rounds the
# load to four digits; this run differs from it only in its integration, so the
# 2 % of the check holds with room. The search follows the slowest variant of the
# job, a hook here, so nominal reaches the load with a shorter transition.
def test_max_capacitance_gives_the_maximum_transition(simulated):
    library, hook, tables, values = simulated
    vdd = tables["corner"]["vdd"]
    assert values["settled_rise"] == pytest.approx(vdd, abs=0.01 * vdd)
    assert values["settled_fall"] == pytest.approx(0.0, abs=0.01 * vdd)
    (arc,) = tables["arcs"]
    assert all(arc["index"][edge]["slews"][0] == pytest.approx(KIT.grid["fastest_ns"] * 1e-9, rel=1e-6, abs=0) for edge in ("rise", "fall"))
    transitions = {edge: values[f"raw_{edge}"] / DERATES[library] for edge in ("rise", "fall")}
    if hook == "nominal":
        assert max(transitions.values()) <= 1.02 * KIT.grid["max_transition_ns"] * 1e-9
    else:
        assert max(transitions.values()) == pytest.approx(KIT.grid["max_transition_ns"] * 1e-9, rel=0.02, abs=0)

    # a hooked job reads max_capacitance between two loads of its nominal grid, so each table is read there too
    heaviest = tables["outputs"]["Y"]["max_capacitance"]
    for edge in ("rise", "fall"):
        loads = arc["index"][edge]["loads"]
        assert loads[0] < heaviest <= loads[-1]
        at = next(index for index, load in enumerate(loads) if load >= heaviest)
        share = (heaviest - loads[at - 1]) / (loads[at] - loads[at - 1])
        row = arc[f"{edge}_transition"][0]
        assert row[at - 1] + share * (row[at] - row[at - 1]) == pytest.approx(transitions[edge], rel=0.02, abs=0)
