import dataclasses
import itertools
import json
import re
import shutil
import time
from pathlib import Path

import numpy as np

from mostrain import conventions, files, logic, spice
from mostrain import kit as kits
from mostrain.errors import Failure

SEED = 1
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
LEAD = 10e-12
STEPS = 50
SETTLED = 0.01
WIDENINGS = 4
ROUNDS = 3
MOST_INDICES = 16
SECANT_STEPS = 8
DIGITS = 4


@dataclasses.dataclass(frozen=True)
class Sensitisation:
    """One side state of one arc, with the input edge that makes each output edge."""

    output: str
    pin: str
    state: tuple
    sense: str

    def input_edge(self, output_edge):
        same = self.sense == "positive_unate"
        return output_edge if same else ("fall" if output_edge == "rise" else "rise")

    @property
    def when(self):
        return logic.when(dict(self.state))


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def geometric(low, high, count):
    return [rounded(value) for value in np.geomspace(low, high, count)]


def interpolate(slews, loads, table, slew, load):
    """Bilinear in the index values, as OpenSTA and signoff read a table."""
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def misses(direct, interpolated, percent, seconds):
    """Whether interpolation misses a direct run by more than half the arc bound."""
    return abs(interpolated - direct) > max(percent / 200 * abs(direct), seconds / 2)


def largest(values):
    """The largest of the side states' values and the index of the state that gave it (the first on a tie)."""
    at = int(np.argmax(values))
    return values[at], at


def subckt_ports(netlist, name):
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise Failure(f"{netlist} is missing; run mostrain extract and join first") from None
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)", text)
    if not match:
        raise Failure(f"{netlist} has no .subckt {name}")
    return match[1].split()


def arcs(cell):
    if cell.three_state or cell.ff:
        raise Failure(f"{cell.name}: three-state and sequential arcs are not built yet")
    found = []
    for output, function in cell.outputs.items():
        for pin in cell.inputs:
            states = list(logic.sensitising(function, cell.inputs, pin))
            found += [Sensitisation(output, pin, tuple(state.items()), sense) for state, sense in states]
    if not found:
        raise Failure(f"{cell.name}: no input changes any output")
    return found


class Job:
    def __init__(self, session, cell, conventions, corner, grid, bound):
        self.session, self.cell, self.conventions, self.corner, self.grid = session, cell, conventions, corner, grid
        self.percent, self.seconds = bound
        self.vdd = corner.vdd
        self.sensitisations = arcs(cell)
        self.cache = {}
        self.raws = {}
        self.transients = 0

    def levels(self, state):
        return "\n".join(f"alter @v{pin.lower()}[pwl] = [ 0 {self.vdd * level:g} 1 {self.vdd * level:g} ]" for pin, level in state)

    def window(self, sensitisation, output_edge, slew, load):
        """A first guess of the run length: the input ramp and six 20-80 % output times, from the runs made so far."""
        known = self.raws.get((sensitisation, output_edge), [])
        if len(known) >= 2:
            loads, raws = np.array(known).T
            slope, offset = np.polyfit(loads, raws, 1) if np.ptp(loads) > 0 else (0.0, raws.max())
            raw = max(offset + slope * load, raws.max() if load >= loads.max() else raws.min())
        else:
            raw = 200e-12 + load * 5e3
        ramp = self.conventions.ramp(slew, sensitisation.input_edge(output_edge))
        return LEAD + ramp + 6 * max(raw, 5e-12) + 20e-12

    def block(self, name, sensitisation, output_edge, slew, load, stop):
        conventions, output, pin = self.conventions, sensitisation.output.lower(), sensitisation.pin.lower()
        input_edge = sensitisation.input_edge(output_edge)
        ramp = conventions.ramp(slew, input_edge)
        start, end = (0.0, self.vdd) if input_edge == "rise" else (self.vdd, 0.0)
        return spice.template("edge.sp").format(
            levels=self.levels(sensitisation.state), pin=pin, output=output, id=name,
            ramp=f"0 {start:g} {LEAD:.6g} {start:g} {LEAD + ramp:.6g} {end:g} {stop * 2:.6g} {end:g}",
            load=f"{load:.6g}", step=f"{stop / STEPS:.6g}", stop=f"{stop:.6g}", last=f"{stop * (1 - 0.5 / STEPS):.6g}",
            input_middle=f"{self.vdd * conventions.input_threshold[input_edge]:.6g}", input_edge=input_edge,
            output_middle=f"{self.vdd * conventions.output_threshold[output_edge]:.6g}", output_edge=output_edge,
            output_lower=f"{self.vdd * conventions.slew_lower[output_edge]:.6g}",
            output_upper=f"{self.vdd * conventions.slew_upper[output_edge]:.6g}")

    def simulate(self, points):
        """Run each (sensitisation, output edge, slew, load) not yet run, widening the window of any that does not settle."""
        waiting = [point for point in dict.fromkeys(points) if point not in self.cache]
        stops = {point: self.window(*point) for point in waiting}
        for widening in range(WIDENINGS + 1):
            if not waiting:
                return
            names = {point: f"p{self.transients + at}" for at, point in enumerate(waiting)}
            self.transients += len(waiting)
            values = self.session.send("\n".join(self.block(names[point], *point, stops[point]) for point in waiting))
            unsettled = []
            for point in waiting:
                result = self.result(point, names[point], values, stops[point])
                if result is None:
                    unsettled.append(point)
                    stops[point] *= 2
                else:
                    self.cache[point] = result
                    self.raws.setdefault(point[:2], []).append((point[3], result["raw"]))
            waiting = unsettled
        if not waiting:
            return
        sensitisation, output_edge, slew, load = waiting[0]
        raise Failure(f"{sensitisation.pin} to {sensitisation.output} {output_edge} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF "
                      f"did not settle within {WIDENINGS} widenings of its window")

    def result(self, point, name, values, stop):
        sensitisation, output_edge, slew, load = point
        wanted = ("input", "middle", "lower", "upper", "final", "supply", "charge")
        found = {key: values.get(f"{name}_{key}") for key in wanted}
        target = self.vdd if output_edge == "rise" else 0.0
        if any(value is None for value in found.values()) or abs(found["final"] - target) > SETTLED * self.vdd:
            return None
        if not all(np.isfinite(list(found.values()))):
            raise Failure(f"{sensitisation.pin} to {sensitisation.output} {output_edge}: ngspice gave a value that is not finite")
        raw = abs(found["upper"] - found["lower"])
        energy = -found["supply"] * self.vdd - (load * self.vdd ** 2 if output_edge == "rise" else 0.0)
        return {"delay": found["middle"] - found["input"], "transition": raw / self.conventions.slew_derate, "raw": raw,
                "energy": energy, "charge": abs(found["charge"]), "stop": stop}

    def output_points(self, output):
        return [(sensitisation, edge) for sensitisation in self.sensitisations if sensitisation.output == output for edge in ("rise", "fall")]

    def heaviest(self, output):
        """The load at which the slowest output edge on the fastest input reaches the maximum transition (secant search)."""
        fastest, target = self.grid["fastest_ns"] * 1e-9, self.grid["max_transition_ns"] * 1e-9
        lightest = self.grid["lightest_pf"] * 1e-12

        def slowest(load):
            points = [(sensitisation, edge, fastest, load) for sensitisation, edge in self.output_points(output)]
            self.simulate(points)
            return max(self.cache[point]["transition"] for point in points)

        loads = [lightest, lightest * 200]
        errors = [slowest(load) - target for load in loads]
        for _ in range(SECANT_STEPS):
            if abs(errors[-1]) <= 0.01 * target:
                return rounded(loads[-1])
            slope = (errors[-1] - errors[-2]) / (loads[-1] - loads[-2])
            if slope <= 0:
                raise Failure(f"{output}: the output transition does not grow with load")
            loads.append(max(lightest * 2, loads[-1] - errors[-1] / slope))
            errors.append(slowest(loads[-1]) - target)
        raise Failure(f"{output}: no load within {SECANT_STEPS} secant steps gives the maximum transition")

    def reach(self, output, slews, loads):
        """The load at which the slowest output edge on the fastest input reaches the maximum transition, read from a run table.

        It interpolates between the two loads around the crossing, and gives the heaviest load where no load reaches it."""
        target = self.grid["max_transition_ns"] * 1e-9
        slowest = [max(self.value(one, edge, "transition", slews[0], load) for one, edge in self.output_points(output)) for load in loads]
        for at in range(1, len(loads)):
            if slowest[at] >= target > slowest[at - 1]:
                share = (target - slowest[at - 1]) / (slowest[at] - slowest[at - 1])
                return rounded(loads[at - 1] + share * (loads[at] - loads[at - 1]))
        if slowest[0] >= target:
            raise Failure(f"{output}: the output transition passes the maximum at the lightest load")
        return loads[-1]

    def tables(self, output, slews, loads):
        self.simulate([(sensitisation, edge, slew, load) for sensitisation, edge in self.output_points(output)
                       for slew in slews for load in loads])

    def value(self, sensitisation, edge, quantity, slew, load):
        return self.cache[(sensitisation, edge, slew, load)][quantity]

    def refine(self, output, slews, loads):
        """Add an index point wherever a run halfway along one axis misses interpolation, then check the centre of every cell.

        Returns the axes and the centres that still miss."""
        points = self.output_points(output)
        quantities = ("delay", "transition")

        def bent(where, low, high):
            """Whether a run halfway between two index points misses their mean by more than half the bound."""
            return any(misses(self.value(one, edge, quantity, *where),
                              (self.value(one, edge, quantity, *low) + self.value(one, edge, quantity, *high)) / 2, self.percent, self.seconds)
                       for (one, edge), quantity in itertools.product(points, quantities))

        for _ in range(ROUNDS):
            self.tables(output, slews, loads)
            along_slew = {((slews[i] + slews[i + 1]) / 2, load): ((slews[i], load), (slews[i + 1], load)) for i in range(len(slews) - 1) for load in loads}
            along_load = {(slew, (loads[j] + loads[j + 1]) / 2): ((slew, loads[j]), (slew, loads[j + 1])) for j in range(len(loads) - 1) for slew in slews}
            self.simulate([(sensitisation, edge, *where) for where in [*along_slew, *along_load] for sensitisation, edge in points])
            added_slews = sorted({rounded(where[0]) for where, (low, high) in along_slew.items() if bent(where, low, high)} - set(slews))
            added_loads = sorted({rounded(where[1]) for where, (low, high) in along_load.items() if bent(where, low, high)} - set(loads))
            if not (added_slews or added_loads):
                break
            if len(slews) + len(added_slews) > MOST_INDICES or len(loads) + len(added_loads) > MOST_INDICES:
                raise Failure(f"{output}: interpolation still misses with {MOST_INDICES} index points on an axis")
            slews, loads = sorted(slews + added_slews), sorted(loads + added_loads)
        return slews, loads, self.centres(output, slews, loads)

    def centres(self, output, slews, loads):
        """The centres of table cells where interpolation misses a direct run by more than half the arc bound."""
        points = self.output_points(output)
        quantities = ("delay", "transition")
        self.tables(output, slews, loads)
        centres = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2, i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        self.simulate([(sensitisation, edge, slew, load) for slew, load, _, _ in centres for sensitisation, edge in points])
        found = []
        for slew, load, i, j in centres:
            for (sensitisation, edge), quantity in itertools.product(points, quantities):
                table = [[self.value(sensitisation, edge, quantity, slews[a], loads[b]) for b in (j, j + 1)] for a in (i, i + 1)]
                guess = interpolate(slews[i:i + 2], loads[j:j + 2], table, slew, load)
                direct = self.value(sensitisation, edge, quantity, slew, load)
                if misses(direct, guess, self.percent, self.seconds):
                    found.append({"pin": sensitisation.pin, "output": output, "when": sensitisation.when, "edge": edge, "quantity": quantity,
                                  "slew": slew, "load": load, "direct": direct, "interpolated": guess,
                                  "beyond_bound": misses(direct, guess, 2 * self.percent, 2 * self.seconds)})
        return found

    def capacitance(self, pin, slews, loads):
        """Charge drawn from the input's source over its swing, on a mid-grid slew into the lightest load; the largest over side states."""
        slew, load = slews[len(slews) // 2], loads[0]
        found = {}
        for sensitisation in self.sensitisations:
            if sensitisation.pin != pin:
                continue
            for output_edge in ("rise", "fall"):
                point = (sensitisation, output_edge, slew, load)
                self.simulate([point])
                edge = sensitisation.input_edge(output_edge)
                found[edge] = max(found.get(edge, 0.0), self.cache[point]["charge"] / self.vdd)
        if set(found) != {"rise", "fall"}:
            raise Failure(f"{self.cell.name}: input {pin} drives no arc, so its capacitance was not measured")
        return found

    def leakage(self):
        found = []
        for at, levels in enumerate(itertools.product((0, 1), repeat=len(self.cell.inputs))):
            state = dict(zip(self.cell.inputs, levels))
            values = self.session.send(spice.template("leakage.sp").format(levels=self.levels(state.items()), id=f"l{at}", vdd=f"{self.vdd:g}"))
            power = values.get(f"l{at}_power")
            if power is None or not np.isfinite(power):
                raise Failure(f"{self.cell.name}: no leakage figure for state {logic.when(state)}")
            found.append({"when": logic.when(state), "power": power})
        return found

    def run(self, fixed=None):
        """Characterise the cell, on its own refined grid or on the index values that fixed gives per output."""
        fastest, slowest = self.grid["fastest_ns"] * 1e-9, self.grid["max_transition_ns"] * 1e-9
        outputs, loose = {}, []
        for output in self.cell.outputs:
            if fixed:
                slews, loads = list(fixed[output]["slews"]), list(fixed[output]["loads"])
                missed = self.centres(output, slews, loads)
                heaviest = self.reach(output, slews, loads)
            else:
                heaviest = self.heaviest(output)
                slews = geometric(fastest, slowest, int(self.grid["slews"]))
                loads = geometric(self.grid["lightest_pf"] * 1e-12, heaviest, int(self.grid["loads"]))
                slews, loads, missed = self.refine(output, slews, loads)
            outputs[output] = {"slews": slews, "loads": loads, "max_capacitance": heaviest}
            loose += missed
        pins = {pin: self.capacitance(pin, outputs[self.sensitisations[0].output]["slews"], outputs[self.sensitisations[0].output]["loads"])
                for pin in self.cell.inputs}
        leakage = self.leakage()
        mean_leakage = float(np.mean([entry["power"] for entry in leakage]))
        arcs_found = []
        for (output, pin), group in itertools.groupby(self.sensitisations, key=lambda one: (one.output, one.pin)):
            group = list(group)
            senses = {one.sense for one in group}
            axes = outputs[output]
            arc = {"pin": output, "related_pin": pin, "timing_sense": senses.pop() if len(senses) == 1 else "non_unate",
                   "timing_type": "combinational", "states": [one.when for one in group]}
            for edge in ("rise", "fall"):
                for name, quantity in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition"), (f"{edge}_power", "energy")):
                    table, chosen = [], []
                    for slew in axes["slews"]:
                        row, picks = [], []
                        for load in axes["loads"]:
                            values = [self.value(one, edge, quantity, slew, load) for one in group]
                            _, pick = largest([self.value(one, edge, "delay", slew, load) for one in group])
                            if quantity == "energy":
                                values = [value - mean_leakage * self.cache[(one, edge, slew, load)]["stop"] for one, value in zip(group, values)]
                            row.append(values[pick] if quantity == "energy" else largest(values)[0])
                            picks.append(pick)
                        table.append(row)
                        chosen.append(picks)
                    arc[name] = table
                    if quantity == "delay":
                        arc[f"{name}_state"] = chosen
            arcs_found.append(arc)
        return {"outputs": outputs, "capacitance": pins, "leakage": leakage, "arcs": arcs_found,
                "loose_centres": [entry for entry in loose if not entry["beyond_bound"]],
                "misses": [entry for entry in loose if entry["beyond_bound"]], "transients": self.transients}


def cell_deck(library, cell, hook, corner, netlist, ports, includes=()):
    """The circuit of one job: models, the cell's netlist, supplies, a source on each input and a load on each output."""
    sources = [f"vvpwr vpwr 0 {corner.vdd:g}", "vvpb vpb vpwr 0", "vvgnd vgnd 0 0", "vvnb vnb vgnd 0"]
    sources += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    sources += [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in cell.outputs]
    return spice.template("cell.sp").format(
        library=library.name, cell=library.full(cell.name), hook=hook, corner=corner.name, models=spice.models(corner),
        includes="\n".join(f'.include "{Path(path).resolve()}"' for path in includes),
        netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}", seed=SEED, ports=" ".join(port.lower() for port in ports),
        sources="\n".join(sources))


def table_path(build, library, hook, corner, cell):
    return Path(build, "tables", library.name, hook, corner.name, f"{library.full(cell)}.json")


def netlist_path(build, library, hook, cell):
    return Path(build, "netlists", library.name, hook, f"{library.full(cell)}.spice")


def nominal_axes(build, library, corner, cell):
    """The nominal table's index values, which a hooked job keeps so that every hooked entry has a nominal run at the same point."""
    path = table_path(build, library, "nominal", corner, cell)
    try:
        tables = json.loads(path.read_text())
        return {output: {key: axes[key] for key in ("slews", "loads")} for output, axes in tables["outputs"].items()}
    except FileNotFoundError:
        raise Failure(f"{path} is missing; a hooked job takes its index values from the nominal job") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise Failure(f"{path} holds no index values ({error})") from None


def characterise(kit, library, cell, hook, corner, build):
    began = time.monotonic()
    spec = kit.cell(cell)
    full = library.full(cell)
    build = Path(build)
    netlist = netlist_path(build, library, hook, cell)
    ports = subckt_ports(netlist, full)
    expected = set(spec.inputs) | set(spec.outputs) | set(SUPPLIES)
    if {port.upper() for port in ports} != {port.upper() for port in expected}:
        raise Failure(f"{netlist}: ports {' '.join(ports)} are not the cell's pins and supplies {' '.join(sorted(expected))}")
    fixed, includes = None, ()
    if hook != "nominal":
        fixed = nominal_axes(build, library, corner, cell)
        includes = (build / "devices" / "hooks.spice",)
        if not includes[0].is_file():
            raise Failure(f"{includes[0]} is missing; run mostrain devices first")
    found = conventions.read(library)
    bound = kits.arc_bound(library.name)
    deck = cell_deck(library, spec, hook, corner, netlist, ports, includes)
    folder = build / "work" / "characterise" / library.name / hook / corner.name / full
    shutil.rmtree(folder, ignore_errors=True)
    with spice.Session(folder, deck) as session:
        result = Job(session, spec, found, corner, kit.grid, bound).run(fixed)
    result |= {"library": library.name, "cell": full, "hook": hook, "netlist": str(netlist), "seed": SEED,
               "corner": dataclasses.asdict(corner), "conventions": dataclasses.asdict(found),
               "seconds": round(time.monotonic() - began, 1)}
    files.replace(table_path(build, library, hook, corner, cell), json.dumps(result, indent=1) + "\n")
    loose = f", {len(result['loose_centres'])} centres beyond half the arc bound" if result["loose_centres"] else ""
    left = f", {len(result['misses'])} centres beyond the arc bound" if result["misses"] else ""
    return f"{result['transients']} transients in {result['seconds']} s{loose}{left}"
