import concurrent.futures
import contextlib
import dataclasses
import itertools
import json
import re
import shutil
import time
from pathlib import Path

import numpy as np

from mostrain import conventions, files, grid, logic, sequential, spice, states
from mostrain import kit as kits
from mostrain.errors import Failure
from mostrain.hook import instances

SEED = 1
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
LEAD = 10e-12
STEPS = 50
SETTLED = 0.01
WIDENINGS = 4
SECANT_STEPS = 8
QUANTITIES = ("delay", "transition")
# A disable holds its output at the output threshold through the pull resistor set stiff, and runs until the driver's
# current into the output falls to SHARE of its value before the edge. The hold brings an undriven output to the rail
# before an enable (doc/method.rst, Three-state outputs). Between those runs both stand open.
STIFF = 0.01
SHARE = 0.1
DISABLE_AFTER = 0.4e-9
OPEN = 1e15
HOLD_SIEMENS = 1e-3
HOLD = 5e-9
HOLD_EDGE = 0.1e-9
HELD = HOLD + 2 * HOLD_EDGE
CHECK_FIELDS = ("related_pin", "timing_sense", "edge", "quantity", "at", "axis", "slew", "load", "direct", "interpolated", "estimated")


def subckt_ports(netlist, name):
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise Failure(f"{netlist} is missing; run mostrain extract and join first") from None
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)", text)
    if not match:
        raise Failure(f"{netlist} has no .subckt {name}")
    return match[1].split()


class Written:
    """The written tables of one output: for each variant, timing group and output edge, the figures of its slowest kept side state."""

    def __init__(self, job, kept):
        self.job, self.kept = job, kept
        self.keys = [(variant, index, edge, quantity) for variant, found in kept.items() for index, edge in found
                     for quantity in job.quantities(index)]

    def run(self, points, purpose):
        members = {(member, edge): None for found in self.kept.values() for (index, edge), chosen in found.items() for member in chosen}
        self.job.simulate([(member, edge, slew, load) for member, edge in members for slew, load in points], purpose)

    def value(self, key, slew, load):
        variant, index, edge, quantity = key
        chosen = self.job.slowest(self.kept[variant][(index, edge)], edge, slew, load, variant)
        return self.job.value(chosen, edge, quantity, slew, load, variant)


class Job:
    """The runs of one cell at one corner, on one ngspice session per variant (nominal or a hook).

    Every point is run on every variant, so the variants share their index values and each hooked entry has a
    nominal run at the same point (design review RC3). A bare session stands for the single variant nominal."""

    def __init__(self, sessions, cell, conventions, corner, settings, bound, inner=(), lanes=1, windows=None, nets=(), constraints=None):
        self.sessions = sessions if isinstance(sessions, dict) else {"nominal": sessions}
        self.lanes = max(1, min(lanes, len(self.sessions)))
        self.variants = list(self.sessions)
        self.cell, self.conventions, self.corner, self.settings = cell, conventions, corner, settings
        self.bound = bound
        self.inner = list(inner)
        self.nets = list(nets) or list(inner)
        self.vdd = corner.vdd
        self.sensitisations = states.sensitisations(cell)
        self.steps = STEPS
        self.excess = {}
        self.groups = states.groups(self.sensitisations)
        self.cache = {}
        self.raws = {}
        self.transients = 0
        self.spent = {}
        self.windows = windows or {}
        self.share = SHARE
        # the nominal constraint tables that hooks run alone keep
        self.constraints = constraints

    def send(self, text):
        """{variant: values} of one control block sent to every variant's session, up to lanes of them at once."""
        if self.lanes == 1:
            return {variant: session.send(text) for variant, session in self.sessions.items()}
        with concurrent.futures.ThreadPoolExecutor(self.lanes) as pool:
            return dict(zip(self.variants, pool.map(lambda session: session.send(text), self.sessions.values())))

    def send_each(self, texts):
        """{variant: values} of a control block of each variant's own, up to lanes of them at once."""
        if self.lanes == 1:
            return {variant: self.sessions[variant].send(text) for variant, text in texts.items()}
        with concurrent.futures.ThreadPoolExecutor(self.lanes) as pool:
            return dict(zip(texts, pool.map(lambda item: self.sessions[item[0]].send(item[1]), texts.items())))

    def quantities(self, index):
        """A disable leaves its output undriven, so its arc has a delay and no transition."""
        return ("delay",) if self.groups[index].kind == states.DISABLE else QUANTITIES

    def levels(self, state):
        return "\n".join(f"alter @v{pin.lower()}[pwl] = [ 0 {self.vdd * level:g} 1 {self.vdd * level:g} ]" for pin, level in state)

    def window(self, sensitisation, output_edge, slew, load):
        """A first guess of the run length: the input ramp and six 20-80 % output times, from the runs made so far, or
        for a disable the input ramp and DISABLE_AFTER.

        A point whose window an earlier job recorded takes that window, so that its run repeats the earlier one."""
        recorded = self.windows.get(window_key(sensitisation, output_edge, slew, load))
        if recorded:
            return recorded
        ramp = self.conventions.ramp(slew, sensitisation.input_edge(output_edge))

        # A disable does not depend on the load, so its window is the same at every load of a slew and its runs there
        # take the same time steps. A window from the runs so far would differ from load to load and move the figure by
        # a few tenths of a picosecond.
        if sensitisation.kind == states.DISABLE:
            return self.lead(sensitisation) + ramp + DISABLE_AFTER
        known = self.raws.get((sensitisation, output_edge), [])
        if len(known) >= 2:
            loads, raws = np.array(known).T
            slope, offset = np.polyfit(loads, raws, 1) if np.ptp(loads) > 0 else (0.0, raws.max())
            raw = max(offset + slope * load, raws.max() if load >= loads.max() else raws.min())
        else:
            raw = 200e-12 + load * 5e3
        return self.lead(sensitisation) + ramp + 6 * max(raw, 5e-12) + 20e-12

    @staticmethod
    def lead(sensitisation):
        """The time before the input's ramp starts, which holds an enable's output at its rail first. A flip-flop's runs
        start from the circuit of a stored state, its constraint runs with no sensitisation."""
        if sensitisation is None or sensitisation.kind in states.CLOCKED:
            return LEAD
        return LEAD + (HELD if sensitisation.kind == states.ENABLE else 0.0)

    def pull(self, sensitisation, output_edge):
        """The control lines that set the pulls of a three-state arc's output before its run, and that open them after it.

        A disable holds its output at the output threshold through the stiff pull. An enable starts from the operating
        point with its output undriven, which the hold then brings to the rail and keeps there until just before the
        input's ramp."""
        if sensitisation.kind == "combinational":
            return "", ""
        output = sensitisation.output.lower()
        if sensitisation.kind == states.DISABLE:
            level = self.held(output_edge)
            return (f"alter @vpull{output}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]\nalter rpull{output} = {STIFF:g}",
                    f"alter rpull{output} = {OPEN:g}")
        level = 0.0 if output_edge == "rise" else self.vdd
        lines = [f"alter @vpull{output}[pwl] = [ 0 {level:g} 1 {level:g} ]"]
        lines.append(f"alter @vhold{output}[pwl] = [ 0 0 {HOLD_EDGE:g} {HOLD_SIEMENS:g} {HOLD + HOLD_EDGE:g} {HOLD_SIEMENS:g} "
                     f"{HELD:g} 0 1 0 ]")
        return "\n".join(lines), f"alter @vhold{output}[pwl] = [ 0 0 1 0 ]"

    def held(self, output_edge):
        """The level at which a disable holds its output: the output threshold of the edge."""
        return self.vdd * self.conventions.output_threshold[output_edge]

    def block(self, name, sensitisation, output_edge, slew, load, stop):
        if sensitisation.kind in states.CLOCKED:
            return sequential.arc_block(self, name, sensitisation, output_edge, slew, load, stop)
        conventions, output, pin = self.conventions, sensitisation.output.lower(), sensitisation.pin.lower()
        input_edge = sensitisation.input_edge(output_edge)
        ramp = conventions.ramp(slew, input_edge)
        start, end = (0.0, self.vdd) if input_edge == "rise" else (self.vdd, 0.0)
        pull, release = self.pull(sensitisation, output_edge)
        lead = self.lead(sensitisation)
        common = dict(
            levels=self.levels(sensitisation.state), pin=pin, output=output, id=name, pull=pull, release=release,
            ramp=f"0 {start:g} {lead:.6g} {start:g} {lead + ramp:.6g} {end:g} {stop * 2:.6g} {end:g}",
            load=f"{load:.6g}", step=f"{stop / STEPS:.6g}", stop=f"{stop:.6g}",
            input_middle=f"{self.vdd * conventions.input_threshold[input_edge]:.6g}", input_edge=input_edge, output_edge=output_edge,
            inner="\n".join(f"meas tran {name}_inner{at} when v(xdut.{net.lower()})={self.vdd / 2:.6g} cross=1"
                             for at, net in enumerate(self.inner)))
        if sensitisation.kind == states.DISABLE:
            return spice.template("disable.sp").format(**common, on_at=f"{LEAD / 2:.6g}", share=f"{self.share:g}",
                                                       last=f"{stop * (1 - 0.5 / STEPS):.6g}")
        return spice.template("edge.sp").format(
            **common, last=f"{stop * (1 - 0.5 / STEPS):.6g}",
            output_middle=f"{self.vdd * conventions.output_threshold[output_edge]:.6g}",
            output_lower=f"{self.vdd * conventions.slew_lower[output_edge]:.6g}",
            output_upper=f"{self.vdd * conventions.slew_upper[output_edge]:.6g}")

    def simulate(self, points, purpose):
        """Run each (sensitisation, output edge, slew, load) not yet run, widening the window of any that does not settle."""
        waiting = [point for point in dict.fromkeys(points) if point not in self.cache]
        self.spent[purpose] = self.spent.get(purpose, 0) + len(waiting)
        stops = {point: self.window(*point) for point in waiting}
        for widening in range(WIDENINGS + 1):
            if not waiting:
                return
            names = {point: f"p{self.transients + at}" for at, point in enumerate(waiting)}
            self.transients += len(waiting)
            if widening:
                self.spent["widening"] = self.spent.get("widening", 0) + len(waiting)
            text = "\n".join(self.block(names[point], *point, stops[point]) for point in waiting)
            values = self.send(text)
            unsettled = []
            for point in waiting:
                results = {variant: self.result(point, names[point], values[variant], stops[point]) for variant in self.variants}
                if any(result is None for result in results.values()):
                    unsettled.append(point)
                    stops[point] *= 2
                else:
                    self.cache[point] = results
                    self.raws.setdefault(point[:2], []).append((point[3], max(result["raw"] for result in results.values())))
            waiting = unsettled
        if not waiting:
            return
        sensitisation, output_edge, slew, load = waiting[0]
        raise Failure(f"{sensitisation.pin} to {sensitisation.output} {output_edge} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF "
                      f"did not settle within {WIDENINGS} widenings of its window")

    def result(self, point, name, values, stop):
        sensitisation, output_edge, slew, load = point
        if sensitisation.kind == states.DISABLE:
            return self.disabled(point, name, values, stop)
        wanted = ("input", "middle", "lower", "upper", "final", "supply", "charge")
        found = {key: values.get(f"{name}_{key}") for key in wanted}
        target = self.vdd if output_edge == "rise" else 0.0
        if any(value is None for value in found.values()) or abs(found["final"] - target) > SETTLED * self.vdd:
            return None
        if not all(np.isfinite(list(found.values()))):
            raise Failure(f"{sensitisation.pin} to {sensitisation.output} {output_edge}: ngspice gave a value that is not finite")
        raw = abs(found["upper"] - found["lower"])
        energy = -found["supply"] * self.vdd - (load * self.vdd ** 2 if output_edge == "rise" else 0.0)
        # a flip-flop's energy is counted from the edge on
        span = stop - (self.lead(sensitisation) if sensitisation.kind in states.CLOCKED else 0.0)
        return {"delay": found["middle"] - found["input"], "transition": raw / self.conventions.slew_derate, "raw": raw,
                "energy": energy, "charge": abs(found["charge"]), "stop": stop, "span": span,
                "inner": self.crossings(name, values, found["input"])}

    def disabled(self, point, name, values, stop):
        """A disable's delay, from the input at its threshold to the last time the driver's current into the held output
        falls to its share of its value before the edge, or None where the current still stands above that at the run's end."""
        sensitisation, output_edge, slew, load = point
        found = {key: values.get(f"{name}_{key}") for key in ("input", "on", "off", "final", "supply", "charge")}
        if found["off"] is None or found["final"] is None or abs(found["final"]) > self.share * abs(found["on"] or 0.0):
            return None
        if any(value is None or not np.isfinite(value) for value in found.values()):
            raise Failure(f"{sensitisation.pin} to {sensitisation.output} disable {output_edge}: ngspice gave no figure or one that is not finite")

        # a driver that holds the output low draws current from the held source, which ngspice counts negative
        sign = -1.0 if output_edge == "rise" else 1.0
        if sign * found["on"] <= 0:
            raise Failure(f"{sensitisation.pin} to {sensitisation.output} disable {output_edge}: before the edge the driver carried "
                          f"{found['on'] * 1e6:.4g} uA into the held output, not toward the {'low' if output_edge == 'rise' else 'high'} "
                          "level that it drives")
        delay = found["off"] - found["input"]
        return {"delay": delay, "transition": None, "raw": delay, "energy": -found["supply"] * self.vdd, "charge": abs(found["charge"]),
                "stop": stop, "span": stop, "inner": self.crossings(name, values, found["input"])}

    def crossings(self, name, values, start):
        inner = {}
        for at, net in enumerate(self.inner):
            crossing = values.get(f"{name}_inner{at}")
            inner[net] = None if crossing is None or not np.isfinite(crossing) else crossing - start
        return inner

    def output_points(self, output):
        """The points whose transitions set an output's heaviest load: every arc that drives it, and no disable."""
        return [(sensitisation, edge) for sensitisation in self.sensitisations
                if sensitisation.output == output and sensitisation.kind != states.DISABLE for edge in sensitisation.edges]

    def heaviest(self, output):
        """The load at which the slowest output edge on the fastest input reaches the maximum transition (secant search)."""
        fastest, target = self.settings["fastest_ns"] * 1e-9, self.settings["max_transition_ns"] * 1e-9
        lightest = self.settings["lightest_pf"] * 1e-12

        def slowest(load):
            points = [(sensitisation, edge, fastest, load) for sensitisation, edge in self.output_points(output)]
            self.simulate(points, "heaviest load")
            return max(result["transition"] for point in points for result in self.cache[point].values())

        loads = [lightest, grid.rounded(lightest * 200)]
        errors = [slowest(load) - target for load in loads]
        for _ in range(SECANT_STEPS):
            if abs(errors[-1]) <= 0.01 * target:
                return loads[-1]
            slope = (errors[-1] - errors[-2]) / (loads[-1] - loads[-2])
            if slope <= 0:
                raise Failure(f"{output}: the output transition does not grow with load")
            loads.append(grid.rounded(max(lightest * 2, loads[-1] - errors[-1] / slope)))
            errors.append(slowest(loads[-1]) - target)
        raise Failure(f"{output}: no load within {SECANT_STEPS} secant steps gives the maximum transition")

    def reach(self, written, slews, loads):
        """The load at which the slowest written transition on the fastest input reaches the maximum transition.

        It interpolates between the two loads around the crossing, and gives the heaviest load where no load reaches it."""
        target = self.settings["max_transition_ns"] * 1e-9
        slowest = [max(written.value(key, slews[0], load) for key in written.keys if key[3] == "transition") for load in loads]
        for at in range(1, len(loads)):
            if slowest[at] >= target > slowest[at - 1]:
                share = (target - slowest[at - 1]) / (slowest[at] - slowest[at - 1])
                return grid.rounded(loads[at - 1] + share * (loads[at] - loads[at - 1]))
        if slowest[0] >= target:
            raise Failure("the output transition passes the maximum at the lightest load")
        return loads[-1]

    def value(self, sensitisation, edge, quantity, slew, load, variant=None):
        return self.cache[(sensitisation, edge, slew, load)][variant or self.variants[0]][quantity]

    def screen(self, output, pin, edge, slews, loads):
        """The kept side states of each variant for the timing groups of one related pin and output edge, screened per variant."""
        points = states.screening_points(slews, loads)
        kept = {variant: {} for variant in self.variants}
        for index, group in enumerate(self.groups):
            if (group.output, group.pin) != (output, pin):
                continue
            members = group.making(edge)
            if len(members) > 1:
                self.simulate([(member, edge, slew, load) for member in members for slew, load in points], "screening")
            preferred = None
            for variant in self.variants:
                delay = lambda member, slew, load: self.value(member, edge, "delay", slew, load, variant)
                kept[variant][(index, edge)] = states.screen(members, delay, points, self.bound, preferred)
                preferred = preferred or kept[variant][(index, edge)][0]
                if group.kind == states.CLEAR:
                    # A clear's states differ in the clock level alone, and their delays cross within the table. A table
                    # that follows the slowest would step in its transition where they cross, by the difference of their
                    # slews, which no index value can follow. So it keeps the state that the screen puts first, and a
                    # state slower than that one by more than half the arc bound fails the job.
                    first = kept[variant][(index, edge)][0]
                    kept[variant][(index, edge)] = [first]
                    share = states.excess(members, delay, points, self.bound, first)
                    self.excess[(variant, index, edge)] = share
                    if share > grid.HALF:
                        raise Failure(f"{self.cell.name} {variant}: a state of the clear from {pin} is slower than the kept one by "
                                      f"{share:.2f} of the arc bound")
        return kept

    def capacitance(self, pin, grids, variant):
        """Charge drawn from the input's source over its swing, on the middle slew of the arc's grid into the lightest load.

        The largest over side states and output edges is kept for each input edge."""
        found = {}
        for sensitisation in self.sensitisations:
            if sensitisation.pin != pin:
                continue
            for output_edge in sensitisation.edges:
                axes = grids[(sensitisation.output, pin, output_edge)]
                slew, load = axes["slews"][len(axes["slews"]) // 2], axes["loads"][0]
                point = (sensitisation, output_edge, slew, load)
                self.simulate([point], "capacitance")
                edge = sensitisation.input_edge(output_edge)
                found[edge] = max(found.get(edge, 0.0), self.value(*point[:2], "charge", slew, load, variant) / self.vdd)
        if set(found) != {"rise", "fall"}:
            raise Failure(f"{self.cell.name}: input {pin} drives no arc, so its capacitance was not measured")
        return found

    def off_capacitance(self, output, grids):
        """The capacitance of a three-state output with its driver off, by charge over swing, as the inputs' is taken.

        The pull resistor, set to one ohm, carries a ramp of the middle slew of the output's first index values onto the
        output with no load. The largest over the states that turn the driver off is kept for each edge."""
        off = logic.Expression(self.cell.three_state[output])
        slews = next(axes["slews"] for key, axes in grids.items() if key[0] == output)
        slew = slews[len(slews) // 2]
        found = {variant: {} for variant in self.variants}
        for at, levels in enumerate(itertools.product((0, 1), repeat=len(self.cell.inputs))):
            state = dict(zip(self.cell.inputs, levels))
            if not off(state):
                continue
            for edge in states.EDGES:
                ramp = self.conventions.ramp(slew, edge)
                stop = LEAD + ramp + 100e-12
                start, end = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
                name = f"o{at}{edge[0]}"
                text = spice.template("off.sp").format(
                    levels=self.levels(state.items()), pull=f"pull{output.lower()}", output=output.lower(), id=name, ohms=1,
                    open=f"{OPEN:g}", ramp=f"0 {start:g} {LEAD:.6g} {start:g} {LEAD + ramp:.6g} {end:g} {stop * 2:.6g} {end:g}",
                    step=f"{stop / STEPS:.6g}", stop=f"{stop:.6g}", last=f"{stop * (1 - 0.5 / STEPS):.6g}")
                self.transients += 1
                self.spent["off capacitance"] = self.spent.get("off capacitance", 0) + 1
                for variant, values in self.send(text).items():
                    final, charge = values.get(f"{name}_final"), values.get(f"{name}_charge")
                    if final is None or charge is None or not np.isfinite([final, charge]).all() or abs(final - end) > SETTLED * self.vdd:
                        raise Failure(f"{self.cell.name} {variant}: no off capacitance of {output} for state {logic.when(state)} {edge}")
                    found[variant][edge] = max(found[variant].get(edge, 0.0), abs(charge) / self.vdd)
        return found

    def leakage(self):
        # A session that had run the transients of hdll einvp_2 at tt_m40 solved its states' operating points at 75 to
        # 103 pW, where a fresh one gives 0.01 to 3.4 pW. The circuit is therefore set up anew first.
        self.send("reset")
        found = {variant: [] for variant in self.variants}
        for at, levels in enumerate(itertools.product((0, 1), repeat=len(self.cell.inputs))):
            state = dict(zip(self.cell.inputs, levels))
            # the power that every source delivers, since an input held high feeds gate leakage of its own
            power = " ".join([f"-i(vvpwr)*{self.vdd:g}"] + [f"-i(v{pin.lower()})*{self.vdd:g}" for pin, level in state.items() if level])
            text = spice.template("leakage.sp").format(levels=self.levels(state.items()), id=f"l{at}", power=power)
            for variant, values in self.send(text).items():
                value = values.get(f"l{at}_power")
                if value is None or not np.isfinite(value):
                    raise Failure(f"{self.cell.name} {variant}: no leakage figure for state {logic.when(state)}")
                found[variant].append({"when": logic.when(state), "power": value})
        return found

    def finding(self, found):
        variant, index, edge, quantity = found["key"]
        group = self.groups[index]
        return variant, {"pin": group.output, "related_pin": group.pin, "timing_sense": group.sense, "edge": edge, "quantity": quantity,
                         **{key: found[key] for key in ("at", "axis", "slew", "load", "direct", "interpolated", "estimated", "share")}}

    def slowest(self, members, edge, slew, load, variant=None):
        """The member with the largest delay at an entry (the first on a tie)."""
        return members[states.largest([self.value(member, edge, "delay", slew, load, variant) for member in members])[1]]

    def arc_tables(self, variant, group, members, edge, slews, loads, wanted=None):
        """The delay, transition and inner-net tables of one group and output edge, from the slowest of members at each entry.

        wanted, a set of (slew, load) index pairs, leaves every other entry empty (None)."""
        picked = [[self.slowest(members, edge, slew, load, variant) if wanted is None or (i, j) in wanted else None
                   for j, load in enumerate(loads)] for i, slew in enumerate(slews)]

        def table(read):
            return [[None if member is None else read(member, slew, load) for member, load in zip(row, loads)] for row, slew in zip(picked, slews)]

        found = {}
        for name, quantity in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
            if quantity in self.quantities(self.groups.index(group)):
                found[name] = table(lambda member, slew, load: self.value(member, edge, quantity, slew, load, variant))
        found[f"cell_{edge}_state"] = table(lambda member, slew, load: group.members.index(member))
        found[f"window_{edge}"] = table(lambda member, slew, load: self.value(member, edge, "stop", slew, load, variant))
        found[f"inner_{edge}"] = {net: table(lambda member, slew, load: self.value(member, edge, "inner", slew, load, variant)[net])
                                  for net in self.inner}
        return found

    def drift(self, points):
        """Each variant's slowest side state of every group on fixed points, which are the same at every corner."""
        slews, loads = points
        self.simulate([(member, edge, slew, load) for group in self.groups for member in group.members for edge in member.edges
                       for slew in slews for load in loads], "drift")
        found = {}
        for variant in self.variants:
            arcs = []
            for group in self.groups:
                arc = {"pin": group.output, "related_pin": group.pin, "timing_sense": group.sense, "timing_type": group.kind}
                for edge in group.edges:
                    tables = self.arc_tables(variant, group, group.making(edge), edge, slews, loads)
                    arc |= {key: tables[key] for key in (f"cell_{edge}", f"cell_{edge}_state")}
                arcs.append(arc)
            found[variant] = {"slews": list(slews), "loads": list(loads), "arcs": arcs}
        return found

    def pins(self):
        """(output, related pin) of every timing group, in the order of the groups."""
        return list(dict.fromkeys((group.output, group.pin) for group in self.groups))

    def edges(self, output, pin):
        """The output edges that the groups of one output and related pin make, in the order rise, fall."""
        made = {edge for group in self.groups if (group.output, group.pin) == (output, pin) for edge in group.edges}
        return [edge for edge in states.EDGES if edge in made]

    def run(self, fixed=None, drift=None, checks=True, entries=None):
        """Characterise the cell for every variant, on index values placed here or on the ones that fixed gives.

        Each related pin and output edge has index values of its own, which every table of that pin and edge shares:
        both senses, delay, transition and power. fixed maps (output, related pin, output edge) to its slews and loads.
        drift, a (slews, loads) pair, adds the runs of the drift study. On fixed index values the centre and edge checks
        may be left out (checks false), which changes no entry of the tables, and entries, a pair of a name and a function
        that gives the (slew, load) index pairs to run from the slews and loads, leaves every other entry empty. Returns one
        result per variant."""
        if not (checks or fixed):
            raise Failure("index values can only be placed with their checks")
        if entries and checks:
            raise Failure("a table of some entries alone has no centre and edge checks")
        if self.cell.ff:
            self.stored = sequential.Stored(self).prepare()
        kept = {variant: {} for variant in self.variants}
        findings = {variant: [] for variant in self.variants}
        grids, wanted, maximum = {}, {}, {variant: {} for variant in self.variants}
        for output in self.cell.outputs:
            reaches = {variant: [] for variant in self.variants}
            if not fixed:
                heaviest = self.heaviest(output)
                first = (grid.geometric(self.settings["fastest_ns"] * 1e-9, self.settings["max_transition_ns"] * 1e-9, int(self.settings["slews"])),
                         grid.geometric(self.settings["lightest_pf"] * 1e-12, heaviest, int(self.settings["loads"])))
            for pin, edge in [(pin, edge) for (driven, pin) in self.pins() if driven == output for edge in self.edges(output, pin)]:
                key = (output, pin, edge)
                if fixed:
                    if key not in fixed:
                        raise Failure(f"the fixed index values have none for {pin} to {output} {edge}")
                    slews, loads = list(fixed[key]["slews"]), list(fixed[key]["loads"])
                else:
                    slews, loads = first
                mine = self.screen(output, pin, edge, slews, loads)
                for variant in self.variants:
                    kept[variant] |= mine[variant]
                written = Written(self, mine)
                placer = grid.Grid(written, self.bound)
                if entries:
                    wanted[key] = set(entries[1](slews, loads))
                    written.run([(slews[i], loads[j]) for i, j in sorted(wanted[key])], "entries")
                    found = []
                elif fixed and not checks:
                    placer.run(slews, loads)
                    found = []
                elif fixed:
                    found = placer.judge(slews, loads)
                else:
                    slews, loads, found = placer.refine(slews, loads)
                grids[key] = {"slews": slews, "loads": loads, "estimated_centres": placer.estimated, "untrusted_estimates": placer.untrusted}
                for variant in self.variants:
                    if fixed and not entries:
                        reaches[variant].append(self.reach(Written(self, {variant: mine[variant]}), slews, loads))
                for one in found:
                    variant, finding = self.finding(one)
                    findings[variant].append(finding)
            for variant in self.variants:
                # placed grids end where the slowest variant reaches the maximum transition, and on fixed ones the
                # first related pin and edge to reach it sets the output's figure
                maximum[variant][output] = heaviest if not fixed else min(reaches[variant]) if reaches[variant] else None

        flop = bool(self.cell.ff)
        leakage = self.stored.leakage() if flop else self.leakage()
        means = {variant: float(np.mean([entry["power"] for entry in leakage[variant]])) for variant in self.variants}
        undriven = {output: self.off_capacitance(output, grids) for output in self.cell.three_state}
        drifted = self.drift(drift) if drift else {}
        table_transients = self.transients - self.spent.get("drift", 0)
        if flop:
            # inputs toggled with the stored level left as it is, at the slews of the arcs they start and, for the data
            # pin, at the first slews of its constraint tables; and the constraints themselves, into the lightest load
            lightest = self.settings["lightest_pf"] * 1e-12
            slews = {pin: sorted({value for key, axes in grids.items() if key[1] == pin for value in axes["slews"]})
                     or sequential.constraint_slews(self.settings) for pin in self.cell.inputs}
            toggled = sequential.toggles(self, slews, lightest, means)
            constraints = {} if entries or not checks else sequential.Constraints(self, lightest, fixed=self.constraints).run()
        results = {}
        for variant in self.variants:
            mean_leakage = means[variant]
            if flop:
                pins = {pin: {edge: toggled[variant][pin][edge][slews[pin][len(slews[pin]) // 2]][1] / self.vdd for edge in states.EDGES}
                        for pin in self.cell.inputs}
            else:
                pins = {pin: self.capacitance(pin, grids, variant) for pin in self.cell.inputs}

            arcs, entries_written = [], 0
            for index, group in enumerate(self.groups):
                arc = {"pin": group.output, "related_pin": group.pin, "timing_sense": group.sense, "timing_type": group.kind,
                       "states": [member.when for member in group.members], "index": {}}
                for edge in group.edges:
                    key = (group.output, group.pin, edge)
                    axes = grids[key]
                    members = kept[variant][(index, edge)]
                    arc["index"][edge] = {"slews": axes["slews"], "loads": axes["loads"]}
                    arc[f"kept_{edge}"] = [member.when for member in members]
                    arc |= self.arc_tables(variant, group, members, edge, axes["slews"], axes["loads"], wanted.get(key))
                    entries_written += len(wanted[key]) if key in wanted else len(axes["slews"]) * len(axes["loads"])
                arcs.append(arc)

            power = []
            for output, pin in self.pins():
                # a disable lets its output go, so the pin's energy is that of the arcs that drive it
                related = [index for index, group in enumerate(self.groups)
                           if (group.output, group.pin) == (output, pin) and group.kind != states.DISABLE]
                every = [member for index in related for member in self.groups[index].members]
                entry = {"pin": output, "related_pin": pin, "states": [{"sense": member.sense, "when": member.when} for member in every],
                         "index": {}}
                for edge in self.edges(output, pin):
                    key = (output, pin, edge)
                    axes = grids[key]
                    entry["index"][edge] = {"slews": axes["slews"], "loads": axes["loads"]}
                    members = [member for index in related for member in kept[variant][(index, edge)]]
                    table, chosen = [], []
                    for i, slew in enumerate(axes["slews"]):
                        picked = [self.slowest(members, edge, slew, load, variant) if key not in wanted or (i, j) in wanted[key] else None
                                  for j, load in enumerate(axes["loads"])]
                        # a flip-flop's input edge has an energy of its own, which its pin's table holds
                        own = toggled[variant][pin][members[0].input_edge(edge)][slew][0] if flop else 0.0
                        table.append([None if member is None else self.value(member, edge, "energy", slew, load, variant)
                                      - mean_leakage * self.value(member, edge, "span", slew, load, variant) - own
                                      for member, load in zip(picked, axes["loads"])])
                        chosen.append([None if member is None else every.index(member) for member in picked])
                    entry[f"{edge}_power"] = table
                    entry[f"{edge}_power_state"] = chosen
                power.append(entry)

            found = findings[variant]
            results[variant] = {
                "grids": [{"pin": output, "related_pin": pin, "edge": edge, **axes} for (output, pin, edge), axes in grids.items()],
                "outputs": {output: {"max_capacitance": maximum[variant][output]} for output in self.cell.outputs},
                "variants": self.variants, "capacitance": pins, "leakage": leakage[variant], "arcs": arcs, "power": power,
                **({"drift": drifted[variant]} if drifted else {}),
                **({"off_capacitance": {output: measured[variant] for output, measured in undriven.items()}, "pulls": pulls()} if undriven else {}),
                **({"pin_power": pin_power(toggled[variant], slews), "constraints": constraints.get(variant), "register": register_figures(self),
                    "unkept_excess": [{"related_pin": self.groups[index].pin, "edge": edge, "share": share}
                                      for (one, index, edge), share in self.excess.items() if one == variant]}
                   if flop else {}),
                "loose": [entry for entry in found if grid.HALF < entry["share"] <= 1],
                "misses": [entry for entry in found if entry["share"] > 1],
                "checks": [[entry[key] for key in CHECK_FIELDS] for entry in found] if checks else None,
                "partial": entries[0] if entries else None,
                "transients": self.transients, "spent": self.spent, "entries": entries_written,
                "transients_per_entry": round(table_transients / entries_written, 3)}
        return results


def pin_power(toggled, slews):
    """The energy of each input's edges that leave the stored level as it is, on the pin's own slews."""
    return [{"pin": pin, "index": {"slews": slews[pin]},
             **{f"{edge}_power": [toggled[pin][edge][slew][0] for slew in slews[pin]] for edge in states.EDGES},
             **{f"{edge}_power_state": [toggled[pin][edge][slew][2] for slew in slews[pin]] for edge in states.EDGES}}
            for pin in slews]


def register_figures(job):
    """The settings of a flip-flop's runs, which the written library states."""
    return {"set_seconds": sequential.SET, "gap_seconds": sequential.GAP, "still_seconds": sequential.STILL, "railed": sequential.RAILED,
            "bracket_seconds": list(sequential.BRACKET), "pulse_bracket_seconds": list(sequential.PULSES),
            "halvings": sequential.HALVINGS, "narrow_bounds": sequential.NARROW, "resolution": sequential.RESOLUTION, "push_out": sequential.PUSH_OUT, "move": sequential.MOVE,
            "constraint_step_seconds": sequential.STEP, "finer": sequential.FINER,
            "constraint_load": job.settings["lightest_pf"] * 1e-12}


def pulls():
    """The pulls of a three-state output, which the written library states."""
    return {"stiff_ohms": STIFF, "share": SHARE, "hold_ohms": 1 / HOLD_SIEMENS, "hold_seconds": HOLD, "hold_edge_seconds": HOLD_EDGE,
            "lead_seconds": LEAD}


def window_key(sensitisation, output_edge, slew, load):
    return (sensitisation.output, sensitisation.pin, sensitisation.sense, sensitisation.when, output_edge, slew, load)


def recorded_windows(tables):
    """The window of every entry of a table file, keyed as Job.window looks it up, from the state that gave the entry."""
    found = {}
    for arc in tables["arcs"]:
        for edge, index in arc["index"].items():
            for i, slew in enumerate(index["slews"]):
                for j, load in enumerate(index["loads"]):
                    state, window = arc[f"cell_{edge}_state"][i][j], arc[f"window_{edge}"][i][j]
                    if window is not None:
                        found[(arc["pin"], arc["related_pin"], arc["timing_sense"], arc["states"][state], edge, slew, load)] = window
    return found


def cell_deck(library, cell, hook, corner, netlist, ports, includes=(), extra=()):
    """The circuit of one job: models, the cell's netlist, supplies, a source on each input and a load on each output, and
    the extra source lines given."""
    sources = [f"vvpwr vpwr 0 {corner.vdd:g}", "vvpb vpb vpwr 0", "vvgnd vgnd 0 0", "vvnb vnb vgnd 0"]
    sources += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    sources += [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in cell.outputs]
    # the hold is a conductance that its source sets in siemens, so that it can rise and fall within a run
    for pin in (pin.lower() for pin in cell.three_state):
        sources += [f"rpull{pin} {pin} pull{pin} {OPEN:g}", f"vpull{pin} pull{pin} 0 pwl(0 0 1 0)",
                    f"bhold{pin} {pin} 0 i=v(hold{pin})*(v({pin})-v(pull{pin}))", f"vhold{pin} hold{pin} 0 pwl(0 0 1 0)"]
    sources += list(extra)
    # KLU stopped idmult transients of hooked stacks on a time step too small and gave one wrong leakage state
    # (doc/method.rst, Measurements), so the idmult circuits take ngspice's default sparse solver
    solver = "" if hook == "idmult" else "klu "
    return spice.template("cell.sp").format(
        library=library.name, cell=library.full(cell.name), hook=hook, corner=corner.name, models=spice.models(corner), solver=solver,
        includes="\n".join(f'.include "{Path(path).resolve()}"' for path in includes),
        netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}", seed=SEED, ports=" ".join(port.lower() for port in ports),
        sources="\n".join(sources))


def variant_deck(library, spec, hook, corner, build, extra=()):
    """The netlist, its ports and the deck of one variant of a cell, with the extra source lines given."""
    netlist = netlist_path(build, library, hook, spec.name)
    ports = subckt_ports(netlist, library.full(spec.name))
    expected = set(spec.inputs) | set(spec.outputs) | set(SUPPLIES)
    if {port.upper() for port in ports} != {port.upper() for port in expected}:
        raise Failure(f"{netlist}: ports {' '.join(ports)} are not the cell's pins and supplies {' '.join(sorted(expected))}")
    includes = ()
    if hook != "nominal":
        includes = (Path(build, "devices", "hooks.spice"),)
        if not includes[0].is_file():
            raise Failure(f"{includes[0]} is missing; run mostrain devices first")
    return netlist, ports, cell_deck(library, spec, hook, corner, netlist, ports, includes, extra)


def table_path(build, library, hook, corner, cell):
    return Path(build, "tables", library.name, hook, corner.name, f"{library.full(cell)}.json")


def netlist_path(build, library, hook, cell):
    return Path(build, "netlists", library.name, hook, f"{library.full(cell)}.spice")


def nominal_axes(build, library, corner, cell):
    """The nominal table's index values per (output, related pin, output edge), which a hooked job keeps so that every
    hooked entry has a nominal run at the same point, the window of each of its entries, and the index values and entries
    of its constraint tables."""
    path = table_path(build, library, "nominal", corner, cell)
    try:
        tables = json.loads(path.read_text())
        if tables.get("partial"):
            raise ValueError(f"it holds the {tables['partial']} entries alone")
        axes = {(axes["pin"], axes["related_pin"], axes["edge"]): {key: axes[key] for key in ("slews", "loads")} for axes in tables["grids"]}
        return axes, recorded_windows(tables), constraint_axes(tables)
    except FileNotFoundError:
        raise Failure(f"{path} is missing; a hooked job takes its index values from the nominal job") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise Failure(f"{path} holds no index values ({error})") from None


def constraint_axes(tables):
    """{(timing_type, pin, edge): (related slews, constrained slews or None, {(related, constrained or None): entry})} of
    a flip-flop's table file, or None for another cell."""
    if not tables.get("constraints"):
        return None
    found = {}
    for entry in tables["constraints"]:
        related, constrained = entry["index"]["related"], entry["index"].get("constrained")
        if constrained is None:
            values = {(slew, None): value for slew, value in zip(related, entry["values"][0], strict=True)}
        else:
            values = {(slew, other): value for slew, row in zip(related, entry["values"], strict=True)
                      for other, value in zip(constrained, row, strict=True)}
        found[(entry["timing_type"], entry["pin"], entry["edge"])] = (related, constrained, values)
    return found


def internal_nets(netlist, full, ports):
    """Every net of a cell that is none of its ports, in the order of the netlist."""
    found = instances(netlist.read_text(), full, netlist)
    outside = {port.upper() for port in ports}
    return list(dict.fromkeys(node for _, nodes, _, _ in sorted(found.values()) for node in nodes if node.upper() not in outside))


def inner_nets(netlist, full, ports):
    """The internal nets of a cell that drive a gate, in the order of the netlist: the outputs of its inner stages."""
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise Failure(f"{netlist} is missing; run mostrain hook first") from None
    found = instances(text, full, netlist)
    outside = {port.upper() for port in ports}
    return list(dict.fromkeys(nodes[1] for _, nodes, _, _ in sorted(found.values()) if nodes[1].upper() not in outside))


def drift_points(kit):
    """The fixed (slews, loads) of the drift study, in seconds and farads."""
    if not kit.drift:
        raise Failure("the cell table has no [drift] points, which a job of nominal and hooks runs")
    return [grid.rounded(value * 1e-9) for value in kit.drift["slews_ns"]], [grid.rounded(value * 1e-12) for value in kit.drift["loads_pf"]]


def characterise(kit, library, cell, hooks, corner, build, checks=True, entries=None, lanes=1):
    """One ngspice session per variant, nominal or hook, at one corner, run side by side on up to lanes cores.

    The variants run every point together and so share their index values. Without nominal among them, they run on the
    index values of the nominal table already written, each point in the window that nominal ran it in. checks false then
    leaves out their centre and edge checks, and entries, a (name, function) pair, runs only the entries that the function
    picks, as the fault rebuilds do. The table files of such a job say so."""
    began = time.monotonic()
    spec = kit.cell(cell)
    full = library.full(cell)
    build = Path(build)
    hooks = list(hooks)
    decks = {}
    for hook in hooks:
        netlist, ports, text = variant_deck(library, spec, hook, corner, build)
        decks[hook] = (netlist, text)
    inner = inner_nets(netlist_path(build, library, "nominal", cell), full, ports)
    nets = internal_nets(netlist_path(build, library, "nominal", cell), full, ports)
    fixed, windows, constraints = None, None, None
    if "nominal" not in hooks:
        fixed, windows, constraints = nominal_axes(build, library, corner, cell)
    elif not checks or entries:
        raise Failure(f"{full}: nominal places the index values, which it cannot do without its checks or on some entries alone")
    drift = drift_points(kit) if "nominal" in hooks and len(hooks) > 1 else None
    found = conventions.read(library)
    bound = kits.arc_bound(library.name)
    def start(hook):
        folder = build / "work" / "characterise" / library.name / corner.name / hook / full
        shutil.rmtree(folder, ignore_errors=True)
        return spice.Session(folder, decks[hook][1])

    with contextlib.ExitStack() as stack:
        # the sessions load their models side by side; each one that started is closed however the others end
        sessions, failed = {}, None
        with concurrent.futures.ThreadPoolExecutor(max(1, lanes)) as pool:
            for hook, future in [(hook, pool.submit(start, hook)) for hook in decks]:
                try:
                    sessions[hook] = stack.enter_context(future.result())
                except Failure as error:
                    failed = failed or error
        if failed:
            raise failed
        loaded = round(time.monotonic() - began, 1)
        started = time.monotonic()
        job = Job(sessions, spec, found, corner, kit.grid, bound, inner, lanes, windows, nets, constraints)
        results = job.run(fixed, drift, checks, entries)
        seconds = round(time.monotonic() - started, 1)
    for hook, result in results.items():
        result |= {"library": library.name, "cell": full, "hook": hook, "netlist": str(decks[hook][0]), "seed": SEED,
                   "corner": dataclasses.asdict(corner), "conventions": dataclasses.asdict(found),
                   "seconds": seconds, "model_load_seconds": loaded, "lanes": lanes}
        files.replace(table_path(build, library, hook, corner, cell), json.dumps(result, indent=1) + "\n")
    first = results[hooks[0]]
    loose = sum(len(result["loose"]) for result in results.values())
    left = sum(len(result["misses"]) for result in results.values())
    return (f"{len(hooks)} variants on {lanes} cores, models loaded in {loaded} s; {first['transients']} transients a variant for "
            f"{first['entries']} entries ({first['transients_per_entry']:.2f} each) in {seconds} s"
            + (f", {loose} checks beyond half the arc bound" if loose else "")
            + (f", {left} checks beyond the arc bound" if left else ""))
