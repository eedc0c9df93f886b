import concurrent.futures
import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

from mostrain import characterise, conventions, files, grid, liberty, sequential, spice, states
from mostrain import kit as kits
from mostrain.disable import LOAD_UNITS, TIME_UNITS, one, text, written
from mostrain.errors import Failure

CORNER = "tt_025"
# The items: each table of the rising data pin at its middle entry, judged by a sweep around the table value, and each of
# the falling data pin at its middle entry and at the first entry of both axes, judged by a bisection around the table
# value against the arc bound.
MIDDLE, FIRST = "middle", "first"
ITEMS = ((sequential.SETUP, "rise", MIDDLE), (sequential.HOLD, "rise", MIDDLE), (sequential.SETUP, "fall", MIDDLE),
         (sequential.HOLD, "fall", MIDDLE), (sequential.SETUP, "fall", FIRST), (sequential.HOLD, "fall", FIRST))
SWEPT = "rise"
# The sweep runs the separations from REACH before the table's value to REACH after it, SPACING apart. The settled
# clock-to-Q delay of a member that moves Q is that of one run whose data pin leads the clock by SETTLED for a setup and
# follows it by SETTLED for a hold.
REACH = 5e-12
SPACING = 0.5e-12
SETTLED = 2e-9
# A right table and a right sweep can be apart by the sweep's spacing and the bisection's last interval, no more.
INTERVAL = (sequential.BRACKET[1] - sequential.BRACKET[0]) / 2 ** sequential.HALVINGS
BOUND = SPACING + INTERVAL
# A bisection runs from REACHES arc bounds at the table value below it to as many above, and halves until its interval is
# no wider than the characterisation's last one.
REACHES = 2
# The runs take a largest time step of their own rather than the bisection's, so that the sweep does not repeat its
# numerics. Each runs TAIL times the table's longest settled delay past its last edge, and a settled run SETTLED_TAIL.
TIME_STEP = 1e-12
TAIL = 3
SETTLED_TAIL = 2e-9
# the placed and the simulated crossings of an input agree to rounding on a straight ramp
PLACED = 1e-15
PASSES = "every run passes"
# Between points, every constraint and pulse-width table is read by bilinear interpolation at the geometric middle of
# its last interval along the related pin's axis, along the constrained pin's axis and along both, an axis that stays
# on the grid at the start of that interval, and each pulse width at the middle of its last interval. Each is bisected
# against the arc bound as a falling item is. A bracket of arc bounds that does not straddle the criterion widens to
# the characterisation's whole bracket on the side of the change, so that a miss is measured and not only found.
RELATED, CONSTRAINED, BOTH = "related", "constrained", "both"
BETWEEN = {"constraint": (RELATED, CONSTRAINED, BOTH), "pulse": (RELATED,)}


def time_unit(library, where):
    try:
        return TIME_UNITS[text(library["time_unit"])]
    except (KeyError, TypeError) as error:
        raise Failure(f"{where} states no time unit that this check reads ({error})") from None


def stated_load(content):
    """The load that the header comment of a written library states for the constraint runs ("The constraint runs drive
    0.5 fF"), in farads, or None."""
    header = content[:match.start()] if (match := re.search(r"(?m)^\s*cell\s*\(", content)) else content
    found = re.search(r"constraint\s+runs\s+drive\s+(\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*(fF|pF)\b", header, re.I)
    return float(found[1]) * LOAD_UNITS[found[2].lower()] if found else None


def table_of(group, library, time, where):
    """{variable: axis} and the rows of a constraint or pulse-width table, in seconds, with the axes in the template's
    order. A pulse-width table has one axis and one row."""
    indices = "index_1, index_2"
    try:
        template = one([found for found in library.get_groups("lu_table_template") if text(found.args[0]) == text(group.args[0])],
                       f"template {text(group.args[0])}", where)
        count = 2 if template.get("variable_2") is not None else 1
        indices = "index_1, index_2" if count == 2 else "index_1"
        variables = [text(template.get(f"variable_{axis}")) for axis in range(1, count + 1)]
        axes = [[float(value) * time for value in group.get_array(f"index_{axis}")[0]] for axis in range(1, count + 1)]
        rows = [[float(value) * time for value in row] for row in group.get_array("values")]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise Failure(f"{where} lacks or garbles its template, {indices} or values ({error})") from None
    wanted = ["constrained_pin_transition", "related_pin_transition"][2 - count:]
    if sorted(variables) != wanted:
        named = "the related and the constrained pin's transitions" if count == 2 else "the related pin's transition"
        raise Failure(f"{where} is indexed by {' and '.join(variables)}, not by {named}")
    shape = (len(axes[0]), len(axes[1])) if count == 2 else (1, len(axes[0]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise Failure(f"{where} is not {shape[0]} by {shape[1]}")
    if not all(math.isfinite(value) for row in rows for value in row + [value for axis in axes for value in axis]):
        raise Failure(f"{where} holds an index or a value that is not finite")
    if any(later <= earlier for axis in axes for earlier, later in zip(axis, axis[1:])):
        raise Failure(f"{where} has an axis that does not rise")
    return dict(zip(variables, axes)), rows


def entry(group, library, time, where, place):
    """(related slew, constrained slew, value) of a constraint table at the middle or the first entry of both axes, in
    seconds."""
    axes, rows = table_of(group, library, time, where)
    if len(axes) != 2:
        raise Failure(f"{where} is indexed by {' and '.join(axes)}, not by the related and the constrained pin's transitions")
    variables = list(axes)
    first, second = axes[variables[0]], axes[variables[1]]
    i, j = (len(first) // 2, len(second) // 2) if place == MIDDLE else (0, 0)
    slews = {variables[0]: first[i], variables[1]: second[j]}
    return slews["related_pin_transition"], slews["constrained_pin_transition"], rows[i][j]


def middle(low, high):
    return grid.rounded(math.sqrt(low * high) * 1e9) * 1e-9


def between(axes, rows, place):
    """(related slew, constrained slew or None, interpolated value) of a table at a point between its index values."""
    related = axes["related_pin_transition"]
    if "constrained_pin_transition" not in axes:
        if place != RELATED or len(related) < 2:
            raise Failure(f"a pulse-width table of {len(related)} index values has no {place} point between them")
        slew = middle(related[-2], related[-1])
        return slew, None, grid.linear(related, rows[0], slew)
    constrained = axes["constrained_pin_transition"]
    if len(related) < 2 or len(constrained) < 2:
        raise Failure("a constraint table needs two index values on each axis to be read between them")
    related_slew = middle(related[-2], related[-1]) if place in (RELATED, BOTH) else related[-2]
    constrained_slew = middle(constrained[-2], constrained[-1]) if place in (CONSTRAINED, BOTH) else constrained[-2]
    table = rows if list(axes)[0] == "related_pin_transition" else [list(column) for column in zip(*rows)]
    return related_slew, constrained_slew, grid.interpolate(related, constrained, table, related_slew, constrained_slew)


def read_cell(path, full, data, clock):
    """{(timing_type, edge, place): entry} of the data pin's setup and hold at each item's entry, and the stated load or
    None."""
    content, library, cell = written(path, full)
    time = time_unit(library, str(path))
    pin = one([group for group in cell.get_groups("pin") if text(group.args[0]) == data], f"pin {data}", f"{path} {full}")
    where = f"{path} {full} pin {data}"
    found = {}
    for timing_type, edge, place in ITEMS:
        timing = one([group for group in pin.get_groups("timing")
                      if text(group.get("timing_type")) == timing_type and text(group.get("related_pin")) == clock],
                     f"{timing_type} group from {clock}", where)
        table = one(timing.get_groups(f"{edge}_constraint"), f"{edge}_constraint", f"{where} {timing_type}")
        found[(timing_type, edge, place)] = entry(table, library, time, f"{where} {timing_type} {edge}_constraint", place)
    return found, stated_load(content)


def read_tables(path, full, keys):
    """{(timing_type, pin, edge): (axes, rows)} of the named constraint and pulse-width tables of a written cell, each
    from the timing group of its pin whose related pin is the key's related pin, and the stated load or None."""
    content, library, cell = written(path, full)
    time = time_unit(library, str(path))
    found = {}
    for timing_type, pin, edge, related in keys:
        where = f"{path} {full} pin {pin}"
        group = one([found for found in cell.get_groups("pin") if text(found.args[0]) == pin], f"pin {pin}", f"{path} {full}")
        timing = one([found for found in group.get_groups("timing")
                      if text(found.get("timing_type")) == timing_type and text(found.get("related_pin")) == related],
                     f"{timing_type} group from {related}", where)
        table = one(timing.get_groups(f"{edge}_constraint"), f"{edge}_constraint", f"{where} {timing_type}")
        named = f"{where} {timing_type} {edge}_constraint"
        found[(timing_type, pin, edge)] = table_of(table, library, time, named)
        axes = 1 if timing_type == sequential.PULSE else 2
        if len(found[(timing_type, pin, edge)][0]) != axes:
            raise Failure(f"{named} has {len(found[(timing_type, pin, edge)][0])} axes, where a {timing_type} table has {axes}")
    return found, stated_load(content)


@dataclasses.dataclass(frozen=True)
class Member:
    """The runs of a table of one edge of a pin from one stored level, and whether a passing run moves Q to the other level
    as a setup's does or keeps Q where it stood. part names the pin that moves (data, clear or clock), and clock is the
    clock's level before the events where the clock does not move."""

    timing_type: str
    edge: str
    stored: int
    reaches: bool
    part: str = "data"
    clock: int = 0

    @property
    def new(self):
        return 1 - self.stored

    @property
    def before(self):
        """The moving pin's level before its edge."""
        return 0 if self.edge == "rise" else 1

    @property
    def prefix(self):
        if self.part == "data":
            return f"{self.timing_type[0]}{self.edge[0]}{self.stored}"
        return f"{self.timing_type[:3]}_{self.part}_{self.edge[0]}{self.stored}{self.clock}"

    def pin(self, flop):
        return {"data": flop.data, "clear": flop.clear, "clock": flop.clock}[self.part]

    def levels(self, flop):
        """The pins' levels before the events. The data pin stands at the level that a clock edge would store, so that a
        clear or a pulse of the clock moves Q where it passes."""
        _, idle = flop.idle()
        if self.part == "data":
            return {flop.clock: self.clock, flop.data: self.before, flop.clear: idle}
        if self.part == "clock":
            return {flop.clock: self.before, flop.data: self.new, flop.clear: idle}
        return {flop.clock: self.clock, flop.data: 1, flop.clear: self.before}


# A setup moves Q to the level that D takes. A hold from the level that D leaves keeps it, and from the other level moves
# Q to it. The table holds the larger answer (doc/method.rst, Sequential cells).
MEMBERS = {(sequential.SETUP, "rise"): (Member(sequential.SETUP, "rise", 0, True),),
           (sequential.HOLD, "rise"): (Member(sequential.HOLD, "rise", 0, False), Member(sequential.HOLD, "rise", 1, True)),
           (sequential.SETUP, "fall"): (Member(sequential.SETUP, "fall", 1, True),),
           (sequential.HOLD, "fall"): (Member(sequential.HOLD, "fall", 1, False), Member(sequential.HOLD, "fall", 0, True))}


def table_members(flop):
    """{(timing_type, pin, edge, related pin): members} of every constraint and pulse-width table of a flip-flop. A
    recovery moves Q from the cleared zero to the data pin's one, and a removal keeps the zero. A pulse of the clock,
    high or low, takes the data pin's level from either stored level, and a pulse of the clear pin clears a stored one
    with the clock low and high (doc/method.rst, Sequential cells)."""
    clearing, _ = flop.idle()
    release = "rise" if clearing == 0 else "fall"
    press = "fall" if release == "rise" else "rise"
    found = {(timing_type, flop.data, edge, flop.clock): members for (timing_type, edge), members in MEMBERS.items()}
    found[(sequential.RECOVERY, flop.clear, release, flop.clock)] = (Member(sequential.RECOVERY, release, 0, True, "clear"),)
    found[(sequential.REMOVAL, flop.clear, release, flop.clock)] = (Member(sequential.REMOVAL, release, 0, False, "clear"),)
    for edge in ("rise", "fall"):
        found[(sequential.PULSE, flop.clock, edge, flop.clock)] = tuple(Member(sequential.PULSE, edge, stored, True, "clock")
                                                                         for stored in (0, 1))
    found[(sequential.PULSE, flop.clear, press, flop.clear)] = tuple(Member(sequential.PULSE, press, 1, True, "clear", clock)
                                                                     for clock in (0, 1))
    return found


class Sweep:
    """The runs of a flip-flop's data pin against its clock, in a session that answers control text with {name: value}."""

    def __init__(self, send, flop, conventions, vdd, fastest, load):
        self.send, self.flop, self.conventions, self.vdd, self.fastest, self.load = send, flop, conventions, vdd, fastest, load
        self.begin = characterise.LEAD + sequential.SET

    def ramp(self, slew, edge="rise"):
        return self.conventions.ramp(slew, edge)

    def reach(self, edge):
        """The share of an input's ramp before it crosses the input threshold."""
        share = self.conventions.input_threshold[edge]
        return share if edge == "rise" else 1 - share

    def block(self, name, member, separation, related_slew, constrained_slew, tail):
        """One run of a member's edge or pulse, with the placed crossings of the inputs and the time from which Q is timed.

        A data or clear pin's edge leads the clock's rising edge by separation for a setup or a recovery and follows it
        by separation for a hold or a removal, both measured between the input threshold crossings. A pulse crosses the
        threshold away from its level and back separation later, and one shorter than its ramps is the triangle that
        they make. Q is timed from the clock's crossing, from the second crossing of a clock pulse that starts high and
        from the first of any other pulse. Edges before the events set the flip-flop to store the member's level with the
        pins at their levels before the events, a route to the stored state of its own. Q's crossing is its last one
        toward the other level."""
        flop, vdd, edge = self.flop, self.vdd, member.edge
        pin = member.pin(flop)
        stimulus = sequential.Stimulus(flop, self.conventions, self.fastest).setting(member.stored, member.levels(flop))
        ends = {name_: wave.points[-1][0] for name_, wave in stimulus.waves.items()}

        if member.timing_type == sequential.PULSE:
            first = self.begin + self.reach(edge) * self.ramp(related_slew, edge)
            back = "fall" if edge == "rise" else "rise"
            stimulus.pulse(pin, first, first + separation, related_slew)
            placed = {}
            timed = first + separation if (member.part == "clock" and member.before == 1) else first
            last = first + separation + (1 - self.reach(back)) * self.ramp(related_slew, back)
        else:
            # crossings with the clock's at zero, then the earlier start moved to the beginning of the events
            constrained = -separation if member.timing_type in (sequential.SETUP, sequential.RECOVERY) else separation
            starts = {flop.clock: -self.reach("rise") * self.ramp(related_slew),
                      pin: constrained - self.reach(edge) * self.ramp(constrained_slew, edge)}
            shift = self.begin - min(starts.values())
            for moving, slew, moving_edge in ((flop.clock, related_slew, "rise"), (pin, constrained_slew, edge)):
                start = starts[moving] + shift
                if start < ends[moving]:
                    raise Failure(f"the edge of {moving} at {start:.4g} s would start before its setting ends")
                stimulus.edge(moving, start + self.reach(moving_edge) * self.ramp(slew, moving_edge), slew)
            placed = {"related": shift, "constrained": shift + constrained}
            timed = shift
            last = max(starts[flop.clock] + self.ramp(related_slew), starts[pin] + self.ramp(constrained_slew, edge)) + shift
        stop = last + tail
        output = flop.output.lower()
        toward = "rise" if member.new else "fall"
        lines = [stimulus.sources(vdd), f"alter c{output} = {self.load:.6g}", f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}"]
        if placed:
            lines += [f"meas tran {name}_related when v({flop.clock.lower()})={self.conventions.input_threshold['rise'] * vdd:.6g} rise=1 "
                      f"td={self.begin:.6g}",
                      f"meas tran {name}_constrained when v({pin.lower()})={self.conventions.input_threshold[edge] * vdd:.6g} {edge}=1 "
                      f"td={self.begin:.6g}"]
        lines += [f"meas tran {name}_reached when v({output})={self.conventions.output_threshold[toward] * vdd:.6g} {toward}=LAST",
                  f"meas tran {name}_high max v({output}) from={self.begin:.6g} to={stop:.6g}",
                  f"meas tran {name}_low min v({output}) from={self.begin:.6g} to={stop:.6g}",
                  f"meas tran {name}_before find v({output}) at={self.begin:.6g}",
                  f"meas tran {name}_final find v({output}) at={stop - TIME_STEP / 2:.6g}", "destroy all"]
        return "\n".join(lines), placed, timed

    def figures(self, name, member, values, placed, timed):
        """The output's figures of one run and the delay from timed to the output's last crossing toward the other level.
        The output must stand at the stored level before the events, and the simulated crossings of the inputs must be
        the placed ones."""
        keys = ("before", "high", "low", "final", *placed)
        found = {key: values.get(f"{name}_{key}") for key in keys}
        missing = [key for key, value in found.items() if value is None or not math.isfinite(value)]
        if missing:
            raise Failure(f"run {name}: ngspice gave no {', '.join(missing)} figure")
        if abs(found["before"] - member.stored * self.vdd) > sequential.MOVE * self.vdd:
            raise Failure(f"run {name}: the output stood at {found['before']:.4g} V before the events, so the setting did not store "
                          f"{member.stored}")
        for key, at in placed.items():
            if abs(found[key] - at) > PLACED:
                raise Failure(f"run {name}: the {key} pin crossed its threshold at {found[key]:.6g} s, not at the placed {at:.6g} s")
        reached = values.get(f"{name}_reached")
        found["delay"] = reached - timed if reached is not None and math.isfinite(reached) and reached > timed else None
        return found

    def judge(self, member, found, settled):
        """A run that reaches passes when the output crosses toward the other level within the push-out of the settled
        delay and ends within the move of that rail, one that keeps when the output never moves past the move from the
        stored level."""
        vdd = self.vdd
        if not member.reaches:
            return max(abs(found["high"] - member.stored * vdd), abs(found["low"] - member.stored * vdd)) <= sequential.MOVE * vdd
        return (found["delay"] is not None and found["delay"] <= (1 + sequential.PUSH_OUT) * settled
                and abs(found["final"] - member.new * vdd) <= sequential.MOVE * vdd)

    def settled(self, member, related_slew, constrained_slew):
        """The clock-to-Q delay of a member's run at the passing end of the characterisation's bracket: a data pin that
        leads the clock by SETTLED for a setup and follows it by SETTLED for a hold, a clear pin that lets go SETTLED
        before the clock, or a pulse as wide as the pulse bracket."""
        name = f"{member.prefix}_settled"
        pulse = member.timing_type == sequential.PULSE
        separation = sequential.PULSES[1] if pulse else SETTLED
        block, placed, timed = self.block(name, member, separation, related_slew, constrained_slew, SETTLED_TAIL)
        found = self.figures(name, member, self.send(block), placed, timed)
        if found["delay"] is None or abs(found["final"] - member.new * self.vdd) > sequential.MOVE * self.vdd:
            if pulse:
                run = f"whose {member.part} pulse lasts {separation * 1e9:g} ns"
            else:
                moves = "leads" if member.timing_type in (sequential.SETUP, sequential.RECOVERY) else "follows"
                run = f"whose {member.part} pin {moves} the clock by {separation * 1e9:g} ns"
            raise Failure(f"run {name}: the {member.timing_type} run {run} did not store {member.new}")
        return found["delay"]

    def trials(self, member, separations, related_slew, constrained_slew, settled, tail, first=0):
        """The runs at the given separations, sent together and named from first, each with its verdict and delay."""
        blocks, placed = [], []
        for at, separation in enumerate(separations, first):
            block, crossings, timed = self.block(f"{member.prefix}_{at}", member, separation, related_slew, constrained_slew, tail)
            blocks.append(block)
            placed.append((crossings, timed))
        values = self.send("\n".join(blocks))
        found = []
        for at, (separation, (crossings, timed)) in enumerate(zip(separations, placed), first):
            figures = self.figures(f"{member.prefix}_{at}", member, values, crossings, timed)
            found.append({"separation": separation, "passed": self.judge(member, figures, settled), "delay": figures["delay"]})
        return found

    def run(self, member, table, related_slew, constrained_slew, settled, tail):
        """The separations around a table value, each with its verdict and delay."""
        separations = [table - REACH + at * SPACING for at in range(round(2 * REACH / SPACING) + 1)]
        return self.trials(member, separations, related_slew, constrained_slew, settled, tail)

    def bisect(self, member, table, bound, related_slew, constrained_slew, settled, tail, whole=None):
        """The runs of a bisection of the separation from REACHES times bound below the table value to as many above, its
        two ends first and then its halvings until its interval is no wider than INTERVAL, each with its verdict and
        delay. A bracket whose ends do not fail and pass in that order ends there, unless whole, the characterisation's
        bracket, is given. Then the bracket is kept within whole, and one whose ends both pass or both fail runs the end
        of whole on that side and is bisected from there, so that an answer far from the table is measured too."""
        failing, passing = table - REACHES * bound, table + REACHES * bound
        if whole:
            failing, passing = min(max(failing, whole[0]), whole[1]), max(min(passing, whole[1]), whole[0])
            if failing >= passing:
                failing, passing = whole
        runs = self.trials(member, [failing, passing], related_slew, constrained_slew, settled, tail)
        low, high = runs
        if whole and low["passed"] == high["passed"]:
            far = whole[0] if low["passed"] else whole[1]
            if far in (failing, passing):
                return runs
            [found] = self.trials(member, [far], related_slew, constrained_slew, settled, tail, len(runs))
            runs.append(found)
            if found["passed"] == low["passed"]:
                return runs
            failing, passing = (far, failing) if low["passed"] else (passing, far)
        elif low["passed"] or not high["passed"]:
            return runs
        for _ in range(max(0, math.ceil(math.log2((passing - failing) / INTERVAL)))):
            [found] = self.trials(member, [(failing + passing) / 2], related_slew, constrained_slew, settled, tail, len(runs))
            runs.append(found)
            if found["passed"]:
                passing = found["separation"]
            else:
                failing = found["separation"]
        return runs


def answer(runs):
    """(separation, None) where the verdicts of the runs change once from fail to pass, the smallest passing separation
    above the largest failing one; (None, reason) where they do not."""
    ordered = sorted(runs, key=lambda run: run["separation"])
    verdicts = [run["passed"] for run in ordered]
    if all(verdicts):
        return None, PASSES
    if not any(verdicts):
        return None, "every run fails"
    changes = sum(before != after for before, after in zip(verdicts, verdicts[1:]))
    if changes > 1:
        return None, f"the verdict changes {changes} times"
    if verdicts[0]:
        return None, "the runs pass below and fail above"
    largest = max(run["separation"] for run in ordered if not run["passed"])
    return min(run["separation"] for run in ordered if run["passed"] and run["separation"] > largest), None


def swept(member, runs, settled):
    found, reason = answer(runs)
    state = f"{member.stored}" + (f", clock {member.clock}" if member.timing_type == sequential.PULSE and member.part == "clear" else "")
    return {"stored": member.stored, "state": state, "reaches": member.reaches, "settled": settled, "runs": runs, "answer": found,
            "reason": reason}


def arc_bound(answer, limits):
    """The arc bound at an answer: (percent, seconds) of the sign-off's limits, whichever is larger."""
    percent, seconds = limits
    return max(percent / 100 * abs(answer), seconds)


def judge(table, members, limits=None):
    """The largest answer of the members against the table, within BOUND for a sweep, or within the arc bound of limits
    for a bisection, where they are given. A member whose runs all pass stands below them and adds nothing, and any other
    member without an answer leaves the item without one."""
    for member in members:
        if member["answer"] is None and member["reason"] != PASSES:
            return {"answer": None, "difference": None, "bound": None, "passed": False,
                    "reason": f"{member['reason']} from Q stored {member['state']}"}
    answers = [member["answer"] for member in members if member["answer"] is not None]
    if not answers:
        return {"answer": None, "difference": None, "bound": None, "passed": False, "reason": PASSES}
    found = max(answers)
    bound = BOUND if limits is None else arc_bound(found, limits)
    return {"answer": found, "difference": table - found, "bound": bound, "passed": abs(table - found) <= bound, "reason": None}


def check(kit, library, cell, hook, corner, build, path=None, table=None):
    """The constraint tables of one flip-flop in one written library, the build's own unless path names another, from
    each stored level of their definition, in a session of their own. Without table, the setup and hold of the data pin at
    the grid entries of ITEMS, against sweeps around each rising table value and bisections around each falling one. With
    table, a key of table_members, that table between its points (BETWEEN), each against a bisection."""
    spec = kit.cell(cell)
    flop = states.register(spec)
    full = library.full(cell)
    path = path or liberty.target(build, library, hook, corner)
    if table is None:
        tables, load = read_cell(path, full, flop.data, flop.clock)
        part = "grid"
    else:
        tables, load = read_tables(path, full, [table])
        part = "_".join(table[:3])
    source = "the library's header" if load is not None else "the lightest load of the grid"
    load = load if load is not None else kit.grid["lightest_pf"] * 1e-12
    folder = Path(build, "work", "constraints", library.name, hook, corner.name, full, part)
    shutil.rmtree(folder, ignore_errors=True)
    limits = kits.arc_bound(library.name)
    found = {"library": library.name, "hook": hook, "corner": corner.name, "cell": cell, "liberty": str(path), "load": load,
             "load_from": source, "time_step": TIME_STEP, "items": [], "index": []}
    try:
        with spice.Session(folder, characterise.variant_deck(library, spec, hook, corner, build)[2]) as session:
            sweep = Sweep(session.send, flop, conventions.read(library), corner.vdd, kit.grid["fastest_ns"] * 1e-9, load)
            if table is None:
                for timing_type, edge, place in ITEMS:
                    clock_slew, data_slew, value = tables[(timing_type, edge, place)]
                    found["items"].append(item(sweep, MEMBERS[(timing_type, edge)], (timing_type, flop.data, edge, flop.clock), place,
                                               clock_slew, data_slew, value, None if edge == SWEPT else limits))
            else:
                axes, rows = tables[table[:3]]
                pulse = table[0] == sequential.PULSE
                found["index"].append({"timing_type": table[0], "pin": table[1], "edge": table[2],
                                       "related": axes["related_pin_transition"],
                                       "constrained": axes.get("constrained_pin_transition")})
                for place in BETWEEN["pulse" if pulse else "constraint"]:
                    related_slew, constrained_slew, value = between(axes, rows, place)
                    found["items"].append(item(sweep, table_members(flop)[table], table, place, related_slew, constrained_slew, value,
                                               limits, sequential.PULSES if pulse else sequential.BRACKET))
    except Failure as error:
        raise Failure(f"constraints {library.name} {hook} {corner.name} {cell}: {error}") from None
    return found


def item(sweep, chosen, table, place, related_slew, constrained_slew, value, limits, whole=None):
    """One item: the members of a table at one entry or point, swept around the value where limits is None and bisected
    against the arc bound where it is given, over whole where that is given."""
    timing_type, pin, edge, related = table
    settled = {member: sweep.settled(member, related_slew, constrained_slew or related_slew) for member in chosen if member.reaches}
    tail = TAIL * max(settled.values()) if settled else SETTLED_TAIL
    if limits is None:
        members = [swept(member, sweep.run(member, value, related_slew, constrained_slew, settled.get(member), tail), settled.get(member))
                   for member in chosen]
    else:
        bound = arc_bound(value, limits)
        members = [swept(member, sweep.bisect(member, value, bound, related_slew, constrained_slew or related_slew, settled.get(member),
                                              tail, whole), settled.get(member)) for member in chosen]
    return {"timing_type": timing_type, "pin": pin, "related_pin": related, "edge": edge, "entry": place,
            "method": "sweep" if limits is None else "bisection", "related_slew": related_slew, "constrained_slew": constrained_slew,
            "table": value, "members": members, **judge(value, members, limits)}


def signed(seconds):
    """Picoseconds to three places with a sign, where a difference that rounds to nothing is +0.000."""
    return f"{round(seconds * 1e12, 3) or 0.0:+.3f}"


def outcome(member):
    if member["answer"] is None:
        return f"{member['reason']} from Q stored {member['state']}"
    return f"the runs first pass at {member['answer'] * 1e12:.4g} ps from Q stored {member['state']}"


def place(item):
    """Where an item reads its table: at a grid entry, or between the points of the last interval along an axis."""
    if item["entry"] in (MIDDLE, FIRST):
        return f"at the {item['entry']} entry"
    if item["entry"] == BOTH:
        return "between points along both axes"
    return f"between points along the {item['entry']} pin's axis"


def slews(item):
    if item["constrained_slew"] is None:
        return f"slew {item['related_slew'] * 1e12:.4g} ps ({item['related_pin']})"
    return (f"slews {item['related_slew'] * 1e12:.4g} ps ({item['related_pin']}) and {item['constrained_slew'] * 1e12:.4g} ps "
            f"({item['pin']})")


def pair(item):
    if item["constrained_slew"] is None:
        return f"{item['related_slew'] * 1e12:.4g} ps"
    return f"{item['related_slew'] * 1e12:.4g} and {item['constrained_slew'] * 1e12:.4g} ps"


def lines(result):
    said = []
    head = f"constraints {result['library']} {result['hook']} {result['corner']} {result['cell']}"
    for item in result["items"]:
        runs = item["members"][0]["runs"]
        ends = (runs[0], runs[1] if item["method"] == "bisection" else runs[-1])
        where = (f"table {item['table'] * 1e12:.4g} ps, {item['method']} {ends[0]['separation'] * 1e12:.4g} to "
                 f"{ends[1]['separation'] * 1e12:.4g} ps at {slews(item)}, where {' and '.join(outcome(member) for member in item['members'])}")
        if item["answer"] is None:
            ending = f"{where}, so the item has no answer"
        else:
            ending = f"{where}; {signed(item['difference'])} ps against {item['bound'] * 1e12:.3f} ps"
        said.append(f"{head} {item['timing_type']} {item['pin']} {item['edge']} {place(item)}: "
                    f"{'pass' if item['passed'] else 'fail'}, {ending}")
    return said


def change(member):
    """The last failing and the first passing run where a member's runs cross the criterion once, or None."""
    if member["answer"] is None:
        return None
    ordered = sorted(member["runs"], key=lambda run: run["separation"])
    at = [run["separation"] for run in ordered].index(member["answer"])
    return ordered[at - 1], ordered[at]


def shown(run, member):
    where = f"{run['separation'] * 1e12:.2f} ps, "
    if run["delay"] is not None:
        return where + f"Q at {run['delay'] * 1e12:.2f} ps"
    return where + (f"Q stays {'high' if member['stored'] else 'low'}" if run["passed"] else "Q does not cross")


def report(results):
    """One row per stored level of each item of every written library: the table value, the answer of its runs, and the
    two runs on either side of the change of criterion, which can be read against the settled delay."""
    rows = ["# Constraint check", "",
            f"Written by `mostrain constraints` in the build{files.revision()}. The setup and the hold of each flip-flop's data "
            "pin are read from every written library. The rising data pin's tables are read at their middle entry, and each is "
            f"compared with a sweep of the separation from {REACH * 1e12:g} ps below the table value to {REACH * 1e12:g} ps above "
            f"it, {SPACING * 1e12:g} ps apart. The falling data pin's tables are read at their middle entry and at the first entry "
            f"of both axes, and each is compared with a bisection of the separation from {REACHES:g} arc bounds at the table "
            "value below it to as many above, halved until its interval is no wider than the characterisation's last one, "
            f"{INTERVAL * 1e12:.3f} ps. Every run "
            "sets the stored level with edges and makes its events as the setting ends, in a session of its own. A setup moves "
            f"Q to the level that D takes. It passes where Q crosses its output threshold within {1 + sequential.PUSH_OUT:g} "
            f"times the settled delay, that of a run whose data pin leads by {SETTLED * 1e9:g} ns, and ends within "
            f"{sequential.MOVE * 100:g} % of the swing from the new rail. A hold is run from both stored levels. From the level "
            f"that D leaves, a run passes where Q never moves more than {sequential.MOVE * 100:g} % of the swing. From the other "
            "level the clock must capture the level that D leaves, and a run passes as a setup's does, against the settled "
            f"delay of a run whose data pin follows by {SETTLED * 1e9:g} ns. Q's times run from the clock's crossing of its "
            "input threshold.", "",
            "Between points, every constraint and pulse-width table is read by bilinear interpolation at the geometric middle "
            "of its last interval along the related pin's axis with the constrained pin's slew at the start of that interval, "
            "along the constrained pin's axis the other way round, and along both. A pulse-width table is read at the middle of "
            "its last interval. Each is bisected as a falling item is, and a bracket whose ends both pass or both fail is "
            "widened to the characterisation's bracket on that side. A recovery moves Q from the cleared zero to the one "
            "that D holds and a removal keeps the zero, both from the clear pin's release against the clock's rising edge. A "
            "pulse of the clock takes D's level from either stored level, and is timed from its rising edge. A pulse of the "
            "clear pin clears a stored one with the clock low and with it high, and is timed from its first edge. Each of these "
            "runs passes as a setup's does, and a removal as a hold from the level that D leaves.", "",
            "Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing "
            "one, and its difference is the table value less that answer. The item's answer is the largest of its rows', and a "
            "stored level whose runs all pass lies below them and adds nothing. A swept table value must lie within "
            f"{BOUND * 1e12:.3f} ps of the item's answer, the sweep's spacing and the bisection's last interval. A bisected one "
            "must lie within the arc bound of the item's answer. The verdict is the item's. Every run is in "
            "build/constraints/LIB/HOOK.json.", "", *index_rows(results),
            "| library | hook | corner | cell | item | slews of the related and the constrained pin | Q stored | table | answer | "
            "difference | bound | last failing run "
            "| first passing run | settled delay | verdict |",
            "|---|---|---|---|---|---|---:|---:|---:|---:|---:|---|---|---:|---|"]
    for result in results:
        for item in result["items"]:
            bound = "none" if item["bound"] is None else f"{item['bound'] * 1e12:.3f} ps"
            for member in item["members"]:
                found = change(member)
                if found is None:
                    figures = f"none | {member['reason']} | {bound} | none | none"
                else:
                    figures = (f"{member['answer'] * 1e12:.2f} ps | {signed(item['table'] - member['answer'])} ps | {bound} | "
                               f"{shown(found[0], member)} | {shown(found[1], member)}")
                settled = "none" if member["settled"] is None else f"{member['settled'] * 1e12:.2f} ps"
                rows.append(f"| {result['library']} | {result['hook']} | {result['corner']} | {result['cell']} | "
                            f"{item['timing_type']} {item['pin']} {item['edge']} {place(item)} | {pair(item)} | {member['state']} | "
                            f"{item['table'] * 1e12:.2f} ps | "
                            f"{figures} | {settled} | {'pass' if item['passed'] else 'fail'} |")
    return "\n".join(rows) + "\n"


def index_rows(results):
    """The number of index values of every table read between its points, related by constrained, one row per written
    library."""
    tables = list(dict.fromkeys((table["timing_type"], table["pin"], table["edge"]) for result in results for table in result["index"]))
    if not tables:
        return []
    rows = ["The number of index values of each table that was read between its points, the related pin's by the constrained "
            "pin's:", "",
            "| library | hook | corner | cell | " + " | ".join(f"{timing_type} {pin} {edge}" for timing_type, pin, edge in tables) + " |",
            "|---|---|---|---|" + "---:|" * len(tables)]
    for result in results:
        found = {(table["timing_type"], table["pin"], table["edge"]): table for table in result["index"]}
        cells = []
        for key in tables:
            table = found.get(key)
            if table is None:
                cells.append("none")
            else:
                cells.append(f"{len(table['related'])}" + ("" if table["constrained"] is None else f" by {len(table['constrained'])}"))
        rows.append(f"| {result['library']} | {result['hook']} | {result['corner']} | {result['cell']} | " + " | ".join(cells) + " |")
    return rows + ["", "Each item of every table:", ""]


def write(results, build):
    """build/constraints/LIB/HOOK.json with the results of each library and hook, and build/checks/constraints.md."""
    for library, hook in dict.fromkeys((result["library"], result["hook"]) for result in results):
        files.replace(Path(build, "constraints", library, f"{hook}.json"),
                      json.dumps([result for result in results if (result["library"], result["hook"]) == (library, hook)], indent=1) + "\n")
    files.replace(Path(build, "checks", "constraints.md"), report(results))


def run(kit, libraries, cells, corners, build, jobs=1):
    """Check every written library of the flip-flops, write build/constraints/LIB/HOOK.json and
    build/checks/constraints.md, and fail naming each failure. cells maps (library name, hook) to the cells written for
    that hook. The grid entries of each library and cell run in one session, and each table between its points in one
    of its own."""
    work = [(library, cell, hook, corner) for library in libraries for (name, hook), names in cells.items() if name == library.name
            for cell in names if kit.cell(cell).ff for corner in corners(library)]
    if not work:
        return "no flip-flop is written here, so there is nothing to judge"
    parts = [(library, cell, hook, corner, table) for library, cell, hook, corner in work
             for table in [None, *table_members(states.register(kit.cell(cell)))]]
    with concurrent.futures.ProcessPoolExecutor(max(1, jobs)) as pool:
        found = list(pool.map(check, *zip(*[(kit, library, cell, hook, corner, build, None, table)
                                            for library, cell, hook, corner, table in parts])))
    results = []
    for library, cell, hook, corner in work:
        mine = [result for result, part in zip(found, parts) if part[:4] == (library, cell, hook, corner)]
        results.append(mine[0] | {"items": [one for result in mine for one in result["items"]],
                                  "index": [one for result in mine for one in result["index"]]})
    said = [line for result in results for line in lines(result)]
    print("\n".join(said), flush=True)
    write(results, build)
    failed = [line for line in said if ": fail, " in line]
    if failed:
        raise Failure(f"the constraint check fails {len(failed)} of {len(said)} items, first {failed[0]}")
    return f"{len(said)} items pass"
