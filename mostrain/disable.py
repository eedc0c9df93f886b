import concurrent.futures
import itertools
import json
import math
import re
import shutil
from pathlib import Path

from mostrain import characterise, conventions, files, grid, liberty, logic, spice, states
from mostrain import kit as kits
from mostrain.errors import Failure

# Z's capacitance with the driver off against the second simulation, and the spread of a disable table along its load
# axis (design, Checks the project writes)
CAPACITANCE_BOUND = 0.05
FLATNESS = 0.10
# The second simulation drives the output from a source of its own, with no pull resistor. For the capacitance it ramps
# over the whole swing in RAMP, since the library states the charge over the whole swing, which a small signal at one
# bias does not give. For a disable it holds the output at its output threshold and runs a fixed window at a fixed
# largest step, where the characterisation widens its window and takes a fiftieth of it.
RAMP = 1e-9
LEAD = 20e-12
WINDOW = 2e-9
STEP = 1e-12
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}


def text(value):
    return str(value).strip('"')


def units(library, where):
    """The time and load units of a library, in seconds and farads."""
    try:
        size, unit = library.get_attribute("capacitive_load_unit")
        return TIME_UNITS[text(library["time_unit"])], float(size) * LOAD_UNITS[text(unit).lower()]
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"{where} states no time or load unit that this check reads ({error})") from None


def read_table(group, time, load, where):
    """(slews, loads, values) of a two-index table, in seconds and farads."""
    try:
        slews = [float(value) * time for value in group.get_array("index_1")[0]]
        loads = [float(value) * load for value in group.get_array("index_2")[0]]
        rows = [[float(value) * time for value in row] for row in group.get_array("values")]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise Failure(f"{where} lacks or garbles index_1, index_2 or values ({error})") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise Failure(f"{where} is not {len(slews)} slews by {len(loads)} loads")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise Failure(f"{where} holds a value that is not finite")
    return slews, loads, rows


def one(groups, name, where):
    if len(groups) != 1:
        raise Failure(f"{where} holds {len(groups)} {name} where one was expected")
    return groups[0]


def written(path, full):
    """The text of a written library, its parsed form and the group of one of its cells."""
    from liberty.parser import parse_liberty

    try:
        content = Path(path).read_text()
    except FileNotFoundError:
        raise Failure(f"{path} is missing; run mostrain liberty first") from None
    try:
        library = parse_liberty(content)
    except Exception as error:
        raise Failure(f"{path} cannot be read as Liberty ({type(error).__name__}: {error})") from None
    cell = one([group for group in library.get_groups("cell") if text(group.args[0]) == full], f"cell {full}", str(path))
    return content, library, cell


def read_cell(path, full, output, related):
    """The disable tables by output edge and the output's capacitances with the driver off, from a written library."""
    _, library, cell = written(path, full)
    return read_group(library, cell, f"{path} {full}", output, related, capacitance=True)


def read_group(library, cell, where, output, related, capacitance=False):
    """The disable tables by output edge of a parsed library's cell, in seconds and farads, and the output's rise and
    fall capacitance where asked."""
    time, load = units(library, where)
    where = f"{where} pin {output}"
    pin = one([group for group in cell.get_groups("pin") if text(group.args[0]) == output], f"pin {output}", where)
    # a shipped library may split the disable into three_state_disable_rise and _fall groups
    kinds = {states.DISABLE, *(f"{states.DISABLE}_{edge}" for edge in states.EDGES)}
    disables = [group for group in pin.get_groups("timing")
                if text(group.get("timing_type")) in kinds and text(group.get("related_pin")) == related]
    if not disables:
        raise Failure(f"{where} holds 0 three_state_disable group from {related} where one was expected")
    tables = {edge: read_table(one([table for group in disables for table in group.get_groups(f"cell_{edge}")], f"cell_{edge}", where),
                               time, load, f"{where} disable cell_{edge}")
              for edge in states.EDGES}
    if not capacitance:
        return tables
    try:
        found = {edge: float(pin[f"{edge}_capacitance"]) * load for edge in states.EDGES}
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"{where} states no rise_capacitance or fall_capacitance ({error})") from None
    return tables, found


def shipped_cell(path, full):
    """The parsed header and cell group of one cell of a shipped library, which is read alone since the whole library
    takes long to parse."""
    from liberty.parser import parse_liberty

    try:
        content = kits.read_text(path)
    except FileNotFoundError:
        raise Failure(f"shipped Liberty {path} is missing") from None
    first = re.search(r"(?m)^\s*cell\s*\(", content)
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(full)}"?\s*\)', content)
    if not first or not start:
        raise Failure(f"shipped Liberty {path} holds no cell {full}")
    depth, end = 0, None
    for at in range(content.index("{", start.end()), len(content)):
        depth += {"{": 1, "}": -1}.get(content[at], 0)
        if depth == 0:
            end = at + 1
            break
    if end is None:
        raise Failure(f"shipped Liberty {path}: the group of cell {full} does not close")
    try:
        library = parse_liberty(content[:first.start()] + content[start.start():end] + "\n}\n")
    except Exception as error:
        raise Failure(f"shipped Liberty {path}: cell {full} cannot be parsed ({type(error).__name__})") from None
    return library, one([group for group in library.get_groups("cell") if text(group.args[0]) == full], f"cell {full}", str(path))


def points(slews, loads):
    """A grid point at the middle of the table and a point between the index values of the interval after it on both axes."""
    i, j = len(slews) // 2, len(loads) // 2
    i, j = min(i, len(slews) - 2), min(j, len(loads) - 2)
    return {"grid": (slews[i], loads[j]),
            "between": (grid.rounded(math.sqrt(slews[i] * slews[i + 1])), grid.rounded(math.sqrt(loads[j] * loads[j + 1])))}


def judge_delay(interpolated, direct, bound):
    error = interpolated - direct
    share = grid.share(error, direct, bound)
    return {"table": interpolated, "direct": direct, "error": error, "share": share, "passed": share <= 1}


def judge_capacitance(written, simulated):
    error = written / simulated - 1
    return {"written": written, "simulated": simulated, "error": error, "passed": abs(error) <= CAPACITANCE_BOUND}


def flatness(tables, bound):
    """The row of each disable table that spreads most along the load axis, as a share of its largest value. A row
    near zero, where a share of its value means nothing, is taken against the arc bound's seconds instead."""
    found = []
    for edge, (slews, loads, rows) in tables.items():
        spreads = [((max(values) - min(values)) / max(max(abs(value) for value in values), bound[1]), slew)
                   for slew, values in zip(slews, rows)]
        spread, slew = max(spreads)
        found.append({"edge": edge, "slew": slew, "spread": spread, "passed": spread < FLATNESS})
    return found


def held_delay(session, vdd, reading, state, pin, net, input_edge, output_edge, slew, name):
    """A disable's delay in the second simulation: the output held at its output threshold by an ideal source, from
    the enable pin at its input threshold to the last time the source's current passes SHARE of its value before the
    edge in the direction of turning off."""
    ramp = reading.ramp(slew, input_edge)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    held = vdd * reading.output_threshold[output_edge]
    stop = LEAD + ramp + WINDOW

    # a driver that holds the output low draws current from the source, which ngspice counts negative, so its
    # current rises toward zero as it turns off, and a disable's output edge names that direction
    lines = [f"alter @v{other.lower()}[pwl] = [ 0 {vdd * level:g} 1 {vdd * level:g} ]" for other, level in state]
    lines += [f"alter @vdrive{net}[pwl] = [ 0 {held:.6g} 1 {held:.6g} ]",
              f"alter @v{pin}[pwl] = [ 0 {start:g} {LEAD:g} {start:g} {LEAD + ramp:.6g} {end:g} 1 {end:g} ]",
              f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
              f"meas tran {name}_input when v({pin})={vdd * reading.input_threshold[input_edge]:.6g} {input_edge}=1",
              f"meas tran {name}_on find i(vdrive{net}) at={LEAD / 2:g}",
              f"let {name}_target = {name}_on * {characterise.SHARE:g}",
              f"meas tran {name}_off when i(vdrive{net})=$&{name}_target {output_edge}=last",
              f"meas tran {name}_end find i(vdrive{net}) at={stop - STEP:.6g}", "destroy all"]
    found = session.send("\n".join(lines))
    values = [found.get(f"{name}_{key}") for key in ("input", "on", "off", "end")]
    if any(value is None or not math.isfinite(value) for value in values):
        raise Failure(f"{pin} disable {output_edge} at slew {slew * 1e12:.4g} ps: the second simulation gave no delay")
    start_time, on, off, ending = values
    if abs(ending) > characterise.SHARE * abs(on):
        raise Failure(f"{pin} disable {output_edge} at slew {slew * 1e12:.4g} ps: the driver still carries {abs(ending) / abs(on):.1%} "
                      f"of its current {WINDOW * 1e9:g} ns after the edge")
    return off - start_time


def direct_delays(library, spec, corner, session, output, related, tables):
    """Each disable table at its two points against the second simulation, the slowest over the states that make the edge."""
    bound = kits.arc_bound(library.name)
    reading = conventions.read(library)
    members = [member for member in states.sensitisations(spec) if member.kind == states.DISABLE and (member.output, member.pin) == (output, related)]
    found = []
    for edge in states.EDGES:
        making = [member for member in members if edge in member.edges]
        if not making:
            raise Failure(f"{spec.name} has no disable state that lets {output} go from {'low' if edge == 'rise' else 'high'}")
        slews, loads, values = tables[edge]
        for name, (slew, load) in points(slews, loads).items():
            direct = max(held_delay(session, corner.vdd, reading, member.state, related.lower(), output.lower(),
                                    member.input_edge(edge), edge, slew, f"d{edge[0]}{name[0]}{at}")
                         for at, member in enumerate(making))
            found.append({"edge": edge, "point": name, "slew": slew, "load": load,
                          **judge_delay(grid.interpolate(slews, loads, values, slew, load), direct, bound)})
    return found


def second_capacitance(spec, vdd, session, output):
    """The output's charge over swing with the driver off, from a source of its own on a ramp of RAMP, the largest over
    the states that turn the driver off, for each edge."""
    off = logic.Expression(spec.three_state[output])
    net = output.lower()
    stop = LEAD + RAMP + 100e-12
    found = {}
    for at, levels in enumerate(itertools.product((0, 1), repeat=len(spec.inputs))):
        state = dict(zip(spec.inputs, levels))
        if not off(state):
            continue
        for edge in states.EDGES:
            start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            name = f"s{at}{edge[0]}"
            lines = [f"alter @v{pin.lower()}[pwl] = [ 0 {vdd * level:g} 1 {vdd * level:g} ]" for pin, level in state.items()]
            lines += [f"alter @vdrive{net}[pwl] = [ 0 {start:g} {LEAD:g} {start:g} {LEAD + RAMP:g} {end:g} 1 {end:g} ]",
                      f"tran {stop / 200:g} {stop:g} 0 {stop / 200:g}",
                      f"meas tran {name}_charge integ i(vdrive{net}) from=0 to={stop:g}", "destroy all"]
            charge = session.send("\n".join(lines)).get(f"{name}_charge")
            if charge is None or not math.isfinite(charge):
                raise Failure(f"{spec.name}: no charge of {output} in state {logic.when(state)} {edge}")
            found[edge] = max(found.get(edge, 0.0), abs(charge) / vdd)
    if set(found) != set(states.EDGES):
        raise Failure(f"{spec.name}: no state turns the driver of {output} off")
    return found


def check(kit, library, cell, hook, corner, build, path=None):
    """The disable tables and the off capacitance of one three-state cell in one written library, the build's own unless
    path names another."""
    try:
        return checked(kit, library, cell, hook, corner, build, path)
    except Failure as error:
        raise Failure(f"{library.name} {hook} {corner.name} {cell}: {error}") from None


def checked(kit, library, cell, hook, corner, build, path):
    spec = kit.cell(cell)
    full = library.full(cell)
    path = path or liberty.target(build, library, hook, corner)
    folder = Path(build, "work", "disable", library.name, hook, corner.name, full)
    shutil.rmtree(folder, ignore_errors=True)
    found = {"library": library.name, "hook": hook, "corner": corner.name, "cell": cell, "liberty": str(path), "delays": [],
             "flatness": [], "capacitance": []}
    for output, off in spec.three_state.items():
        net = output.lower()
        deck = characterise.variant_deck(library, spec, hook, corner, build, [f"vdrive{net} {net} 0 pwl(0 0 1 0)"])[2]
        with spice.Session(folder / net, deck) as session:
            # the load stands on the driven output and would add its own charge
            session.send(f"alter c{net} = 0")
            for related in logic.Expression(off).names():
                tables, written = read_cell(path, full, output, related)
                found["flatness"] += [{"pin": output, "related_pin": related, **one} for one in flatness(tables, kits.arc_bound(library.name))]
                found["delays"] += [{"pin": output, "related_pin": related, **one}
                                    for one in direct_delays(library, spec, corner, session, output, related, tables)]
            simulated = second_capacitance(spec, corner.vdd, session, output)
        found["capacitance"] += [{"pin": output, "edge": edge, **judge_capacitance(written[edge], simulated[edge])} for edge in states.EDGES]
    return found


def lines(result):
    said = []
    head = f"disable {result['library']} {result['hook']} {result['corner']} {result['cell']}"
    for one in result["delays"]:
        said.append(f"{head} {one['related_pin']} to {one['pin']} {one['edge']} at the {one['point']} point: {'pass' if one['passed'] else 'fail'}, "
                    f"table {one['table'] * 1e12:.4g} ps against {one['direct'] * 1e12:.4g} ps run directly at slew "
                    f"{one['slew'] * 1e12:.4g} ps and load {one['load'] * 1e15:.4g} fF, {one['share']:.2f} of the arc bound")
    for one in result["flatness"]:
        said.append(f"{head} {one['related_pin']} to {one['pin']} {one['edge']} along the load axis: {'pass' if one['passed'] else 'fail'}, "
                    f"spread {one['spread'] * 100:.3g} % of the largest value or the bound's seconds at slew {one['slew'] * 1e12:.4g} ps, "
                    f"against {FLATNESS * 100:g} %")
    for one in result["capacitance"]:
        said.append(f"{head} {one['pin']} {one['edge']}_capacitance with the driver off: {'pass' if one['passed'] else 'fail'}, "
                    f"written {one['written'] * 1e15:.4g} fF against {one['simulated'] * 1e15:.4g} fF in the second simulation, "
                    f"{one['error'] * 100:+.2f} %")
    return said


def report(results):
    """One row per written library: the delay item furthest from its second simulation as a share of the arc bound, the
    table that spreads most along its load axis, and the capacitance furthest from the second simulation."""
    rows = ["# Disable check", "",
            f"Written by `mostrain disable` in the build{files.revision()}. Each disable table of a written library is read at its middle grid point and at a point "
            "between index values on both axes and compared with a second simulation of the same definition, within the arc bound. "
            f"Every row of each disable table must spread less than {FLATNESS * 100:g} % of its largest value along the load axis, "
            "or of the arc bound's seconds where that is larger. "
            "Each capacitance of the output with the driver off is compared with a second simulation, within 5 %. Every item is in "
            "disable.json.", "",
            "| library | hook | corner | cell | delay items | furthest delay | share of the bound | largest spread | capacitance furthest | error | verdict |",
            "|---|---|---|---|---:|---|---:|---:|---|---:|---|"]
    for result in results:
        delay = max(result["delays"], key=lambda one: one["share"])
        spread = max(result["flatness"], key=lambda one: one["spread"])
        capacitance = max(result["capacitance"], key=lambda one: abs(one["error"]))
        passed = all(one["passed"] for one in result["delays"] + result["flatness"] + result["capacitance"])
        rows.append(f"| {result['library']} | {result['hook']} | {result['corner']} | {result['cell']} | {len(result['delays'])} | "
                    f"{delay['related_pin']} to {delay['pin']} {delay['edge']}, {delay['point']} | {delay['share']:.3f} | "
                    f"{spread['edge']} {spread['spread'] * 100:.3g} % | "
                    f"{capacitance['pin']} {capacitance['edge']} | {capacitance['error'] * 100:+.2f} % | {'pass' if passed else 'fail'} |")
    return "\n".join(rows) + "\n"


def run(kit, libraries, cells, corners, build, jobs=1):
    """Check every written library of the three-state cells, write build/checks/disable.json and .md, and fail naming
    each failure. cells maps (library name, hook) to the cells written for that hook."""
    work = [(library, cell, hook, corner) for library in libraries for (name, hook), names in cells.items() if name == library.name
            for cell in names if kit.cell(cell).three_state for corner in corners(library)]
    if not work:
        return "no three-state cell is written here, so there is nothing to judge"
    with concurrent.futures.ProcessPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(check, *zip(*[(kit, library, cell, hook, corner, build) for library, cell, hook, corner in work])))
    said = [line for result in results for line in lines(result)]
    print("\n".join(said), flush=True)
    files.replace(Path(build, "checks", "disable.json"), json.dumps(results, indent=1) + "\n")
    files.replace(Path(build, "checks", "disable.md"), report(results))
    failed = [line for line in said if ": fail, " in line]
    if failed:
        raise Failure(f"the disable check fails {len(failed)} of {len(said)} items, first {failed[0]}")
    return f"{len(said)} items pass"
