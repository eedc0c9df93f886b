import concurrent.futures
import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

from mostrain import characterise, conventions, files, liberty, sequential, spice, states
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


def entry(group, library, time, where, place):
    """(related slew, constrained slew, value) of a constraint table at the middle or the first entry of both axes, in
    seconds."""
    try:
        template = one([found for found in library.get_groups("lu_table_template") if text(found.args[0]) == text(group.args[0])],
                       f"template {text(group.args[0])}", where)
        variables = [text(template.get(f"variable_{axis}")) for axis in (1, 2)]
        axes = [[float(value) * time for value in group.get_array(f"index_{axis}")[0]] for axis in (1, 2)]
        rows = [[float(value) * time for value in row] for row in group.get_array("values")]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise Failure(f"{where} lacks or garbles its template, index_1, index_2 or values ({error})") from None
    if sorted(variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise Failure(f"{where} is indexed by {' and '.join(variables)}, not by the related and the constrained pin's transitions")
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise Failure(f"{where} is not {len(axes[0])} by {len(axes[1])}")
    if not all(math.isfinite(value) for row in rows for value in row + axes[0] + axes[1]):
        raise Failure(f"{where} holds an index or a value that is not finite")
    i, j = (len(axes[0]) // 2, len(axes[1]) // 2) if place == MIDDLE else (0, 0)
    slews = {variables[0]: axes[0][i], variables[1]: axes[1][j]}
    return slews["related_pin_transition"], slews["constrained_pin_transition"], rows[i][j]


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


@dataclasses.dataclass(frozen=True)
class Member:
    """The runs of a table of one data edge from one stored level, and whether a passing run moves Q to the other level
    as a setup's does or keeps Q where it stood."""

    timing_type: str
    edge: str
    stored: int
    reaches: bool

    @property
    def new(self):
        return 1 - self.stored

    @property
    def before(self):
        """The data pin's level before its edge."""
        return 0 if self.edge == "rise" else 1

    @property
    def prefix(self):
        return f"{self.timing_type[0]}{self.edge[0]}{self.stored}"


# A setup moves Q to the level that D takes. A hold from the level that D leaves keeps it, and from the other level moves
# Q to it. The table holds the larger answer (doc/method.rst, Sequential cells).
MEMBERS = {(sequential.SETUP, "rise"): (Member(sequential.SETUP, "rise", 0, True),),
           (sequential.HOLD, "rise"): (Member(sequential.HOLD, "rise", 0, False), Member(sequential.HOLD, "rise", 1, True)),
           (sequential.SETUP, "fall"): (Member(sequential.SETUP, "fall", 1, True),),
           (sequential.HOLD, "fall"): (Member(sequential.HOLD, "fall", 1, False), Member(sequential.HOLD, "fall", 0, True))}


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

    def block(self, name, member, separation, clock_slew, data_slew, tail):
        """One run of the data pin's edge: it leads the clock's rising edge by separation for a setup and follows it by
        separation for a hold, both measured between the input threshold crossings. Edges before the events set the
        flip-flop to store the member's level with the data pin at its level before the edge, a route to the stored state
        of its own. Q's crossing is its last one toward the other level."""
        flop, vdd, edge = self.flop, self.vdd, member.edge
        _, idle = flop.idle()
        stimulus = sequential.Stimulus(flop, self.conventions, self.fastest).setting(
            member.stored, {flop.clock: 0, flop.data: member.before, flop.clear: idle})
        points = {pin: list(wave.points) for pin, wave in stimulus.waves.items()}

        # crossings with the clock's at zero, then the earlier start moved to the beginning of the events
        data = -separation if member.timing_type == sequential.SETUP else separation
        starts = {flop.clock: -self.reach("rise") * self.ramp(clock_slew), flop.data: data - self.reach(edge) * self.ramp(data_slew, edge)}
        shift = self.begin - min(starts.values())
        for pin, slew, pin_edge in ((flop.clock, clock_slew, "rise"), (flop.data, data_slew, edge)):
            start = starts[pin] + shift
            if start < points[pin][-1][0]:
                raise Failure(f"the edge of {pin} at {start:.4g} s would start before its setting ends")
            was = 0.0 if pin_edge == "rise" else 1.0
            points[pin] += [(start, was), (start + self.ramp(slew, pin_edge), 1.0 - was)]
        last = max(starts[flop.clock] + self.ramp(clock_slew), starts[flop.data] + self.ramp(data_slew, edge)) + shift
        stop = last + tail
        output = flop.output.lower()
        thresholds = {pin_edge: self.conventions.input_threshold[pin_edge] * vdd for pin_edge in ("rise", edge)}
        toward = "rise" if member.new else "fall"
        lines = [f"alter @v{pin.lower()}[pwl] = [ {' '.join(f'{at:.9g} {level * vdd:.6g}' for at, level in wave + [(1.0, wave[-1][1])])} ]"
                 for pin, wave in points.items()]
        lines += [f"alter c{output} = {self.load:.6g}", f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}",
                  f"meas tran {name}_clock when v({flop.clock.lower()})={thresholds['rise']:.6g} rise=1 td={self.begin:.6g}",
                  f"meas tran {name}_data when v({flop.data.lower()})={thresholds[edge]:.6g} {edge}=1 td={self.begin:.6g}",
                  f"meas tran {name}_reached when v({output})={self.conventions.output_threshold[toward] * vdd:.6g} {toward}=LAST",
                  f"meas tran {name}_high max v({output}) from={self.begin:.6g} to={stop:.6g}",
                  f"meas tran {name}_low min v({output}) from={self.begin:.6g} to={stop:.6g}",
                  f"meas tran {name}_before find v({output}) at={self.begin:.6g}",
                  f"meas tran {name}_final find v({output}) at={stop - TIME_STEP / 2:.6g}", "destroy all"]
        return "\n".join(lines), shift, shift + data

    def figures(self, name, member, values, clock, data):
        """The output's figures of one run and the delay from the clock's crossing to the output's last crossing toward
        the other level. The output must stand at the stored level before the events, and the simulated crossings of both
        inputs must be the placed ones."""
        found = {key: values.get(f"{name}_{key}") for key in ("clock", "data", "before", "high", "low", "final")}
        missing = [key for key, value in found.items() if value is None or not math.isfinite(value)]
        if missing:
            raise Failure(f"run {name}: ngspice gave no {', '.join(missing)} figure")
        if abs(found["before"] - member.stored * self.vdd) > sequential.MOVE * self.vdd:
            raise Failure(f"run {name}: the output stood at {found['before']:.4g} V before the events, so the setting did not store "
                          f"{member.stored}")
        for key, placed in (("clock", clock), ("data", data)):
            if abs(found[key] - placed) > PLACED:
                raise Failure(f"run {name}: the {key} pin crossed its threshold at {found[key]:.6g} s, not at the placed {placed:.6g} s")
        reached = values.get(f"{name}_reached")
        found["delay"] = reached - found["clock"] if reached is not None and math.isfinite(reached) and reached > found["clock"] else None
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

    def settled(self, member, clock_slew, data_slew):
        """The clock-to-Q delay of a member's run whose data pin leads the clock by SETTLED for a setup and follows it by
        SETTLED for a hold, the passing end of the bisection's bracket."""
        name = f"{member.prefix}_settled"
        block, clock, data = self.block(name, member, SETTLED, clock_slew, data_slew, SETTLED_TAIL)
        found = self.figures(name, member, self.send(block), clock, data)
        if found["delay"] is None or abs(found["final"] - member.new * self.vdd) > sequential.MOVE * self.vdd:
            moves = "leads" if member.timing_type == sequential.SETUP else "follows"
            raise Failure(f"run {name}: the {member.timing_type} run whose data pin {moves} the clock by {SETTLED * 1e9:g} ns did not "
                          f"store {member.new}")
        return found["delay"]

    def trials(self, member, separations, clock_slew, data_slew, settled, tail, first=0):
        """The runs at the given separations, sent together and named from first, each with its verdict and delay."""
        blocks, placed = [], []
        for at, separation in enumerate(separations, first):
            block, clock, data = self.block(f"{member.prefix}_{at}", member, separation, clock_slew, data_slew, tail)
            blocks.append(block)
            placed.append((clock, data))
        values = self.send("\n".join(blocks))
        found = []
        for at, (separation, (clock, data)) in enumerate(zip(separations, placed), first):
            figures = self.figures(f"{member.prefix}_{at}", member, values, clock, data)
            found.append({"separation": separation, "passed": self.judge(member, figures, settled), "delay": figures["delay"]})
        return found

    def run(self, member, table, clock_slew, data_slew, settled, tail):
        """The separations around a table value, each with its verdict and delay."""
        separations = [table - REACH + at * SPACING for at in range(round(2 * REACH / SPACING) + 1)]
        return self.trials(member, separations, clock_slew, data_slew, settled, tail)

    def bisect(self, member, table, bound, clock_slew, data_slew, settled, tail):
        """The runs of a bisection of the separation from REACHES times bound below the table value to as many above, its
        two ends first and then its halvings, each with its verdict and delay. A bracket whose ends do not fail and pass
        in that order ends there."""
        failing, passing = table - REACHES * bound, table + REACHES * bound
        runs = self.trials(member, [failing, passing], clock_slew, data_slew, settled, tail)
        if runs[0]["passed"] or not runs[1]["passed"]:
            return runs
        for _ in range(math.ceil(math.log2((passing - failing) / INTERVAL))):
            [found] = self.trials(member, [(failing + passing) / 2], clock_slew, data_slew, settled, tail, len(runs))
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
    return {"stored": member.stored, "reaches": member.reaches, "settled": settled, "runs": runs, "answer": found, "reason": reason}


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
                    "reason": f"{member['reason']} from Q stored {member['stored']}"}
    answers = [member["answer"] for member in members if member["answer"] is not None]
    if not answers:
        return {"answer": None, "difference": None, "bound": None, "passed": False, "reason": PASSES}
    found = max(answers)
    bound = BOUND if limits is None else arc_bound(found, limits)
    return {"answer": found, "difference": table - found, "bound": bound, "passed": abs(table - found) <= bound, "reason": None}


def check(kit, library, cell, hook, corner, build, path=None):
    """The setup and hold of one flip-flop in one written library, the build's own unless path names another, against
    sweeps around each rising table value and bisections around each falling one, from each stored level of its definition,
    in a session of its own."""
    spec = kit.cell(cell)
    flop = states.register(spec)
    full = library.full(cell)
    path = path or liberty.target(build, library, hook, corner)
    tables, load = read_cell(path, full, flop.data, flop.clock)
    source = "the library's header" if load is not None else "the lightest load of the grid"
    load = load if load is not None else kit.grid["lightest_pf"] * 1e-12
    folder = Path(build, "work", "constraints", library.name, hook, corner.name, full)
    shutil.rmtree(folder, ignore_errors=True)
    limits = kits.arc_bound(library.name)
    found = {"library": library.name, "hook": hook, "corner": corner.name, "cell": cell, "liberty": str(path), "load": load,
             "load_from": source, "time_step": TIME_STEP, "items": []}
    try:
        with spice.Session(folder, characterise.variant_deck(library, spec, hook, corner, build)[2]) as session:
            sweep = Sweep(session.send, flop, conventions.read(library), corner.vdd, kit.grid["fastest_ns"] * 1e-9, load)
            for timing_type, edge, place in ITEMS:
                clock_slew, data_slew, table = tables[(timing_type, edge, place)]
                chosen = MEMBERS[(timing_type, edge)]
                settled = {member: sweep.settled(member, clock_slew, data_slew) for member in chosen if member.reaches}
                tail = TAIL * max(settled.values())
                if edge == SWEPT:
                    members = [swept(member, sweep.run(member, table, clock_slew, data_slew, settled.get(member), tail), settled.get(member))
                               for member in chosen]
                else:
                    bound = arc_bound(table, limits)
                    members = [swept(member, sweep.bisect(member, table, bound, clock_slew, data_slew, settled.get(member), tail),
                                     settled.get(member)) for member in chosen]
                found["items"].append({"timing_type": timing_type, "pin": flop.data, "related_pin": flop.clock, "edge": edge,
                                       "entry": place, "method": "sweep" if edge == SWEPT else "bisection", "related_slew": clock_slew,
                                       "constrained_slew": data_slew, "table": table, "members": members,
                                       **judge(table, members, None if edge == SWEPT else limits)})
    except Failure as error:
        raise Failure(f"constraints {library.name} {hook} {corner.name} {cell}: {error}") from None
    return found


def signed(seconds):
    """Picoseconds to three places with a sign, where a difference that rounds to nothing is +0.000."""
    return f"{round(seconds * 1e12, 3) or 0.0:+.3f}"


def outcome(member):
    if member["answer"] is None:
        return f"{member['reason']} from Q stored {member['stored']}"
    return f"the runs first pass at {member['answer'] * 1e12:.4g} ps from Q stored {member['stored']}"


def lines(result):
    said = []
    head = f"constraints {result['library']} {result['hook']} {result['corner']} {result['cell']}"
    for item in result["items"]:
        runs = item["members"][0]["runs"]
        ends = (runs[0], runs[1] if item["method"] == "bisection" else runs[-1])
        where = (f"table {item['table'] * 1e12:.4g} ps, {item['method']} {ends[0]['separation'] * 1e12:.4g} to "
                 f"{ends[1]['separation'] * 1e12:.4g} ps at slews {item['related_slew'] * 1e12:.4g} ps ({item['related_pin']}) and "
                 f"{item['constrained_slew'] * 1e12:.4g} ps ({item['pin']}), where {' and '.join(outcome(member) for member in item['members'])}")
        if item["answer"] is None:
            ending = f"{where}, so the item has no answer"
        else:
            ending = f"{where}; {signed(item['difference'])} ps against {item['bound'] * 1e12:.3f} ps"
        said.append(f"{head} {item['timing_type']} {item['pin']} {item['edge']} at the {item['entry']} entry: "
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
            "Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing "
            "one, and its difference is the table value less that answer. The item's answer is the largest of its rows', and a "
            "stored level whose runs all pass lies below them and adds nothing. A swept table value must lie within "
            f"{BOUND * 1e12:.3f} ps of the item's answer, the sweep's spacing and the bisection's last interval. A bisected one "
            "must lie within the arc bound of the item's answer. The verdict is the item's. Every run is in "
            "build/constraints/LIB/HOOK.json.", "",
            "| library | hook | corner | cell | item | CLK and D slews | Q stored | table | answer | difference | bound | last failing run "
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
                            f"{item['timing_type']} {item['pin']} {item['edge']} at the {item['entry']} entry | {item['related_slew'] * 1e12:.4g} and "
                            f"{item['constrained_slew'] * 1e12:.4g} ps | {member['stored']} | {item['table'] * 1e12:.2f} ps | "
                            f"{figures} | {settled} | {'pass' if item['passed'] else 'fail'} |")
    return "\n".join(rows) + "\n"


def write(results, build):
    """build/constraints/LIB/HOOK.json with the results of each library and hook, and build/checks/constraints.md."""
    for library, hook in dict.fromkeys((result["library"], result["hook"]) for result in results):
        files.replace(Path(build, "constraints", library, f"{hook}.json"),
                      json.dumps([result for result in results if (result["library"], result["hook"]) == (library, hook)], indent=1) + "\n")
    files.replace(Path(build, "checks", "constraints.md"), report(results))


def run(kit, libraries, cells, corners, build, jobs=1):
    """Check every written library of the flip-flops, write build/constraints/LIB/HOOK.json and
    build/checks/constraints.md, and fail naming each failure. cells maps (library name, hook) to the cells written for
    that hook."""
    work = [(library, cell, hook, corner) for library in libraries for (name, hook), names in cells.items() if name == library.name
            for cell in names if kit.cell(cell).ff for corner in corners(library)]
    if not work:
        return "no flip-flop is written here, so there is nothing to judge"
    with concurrent.futures.ProcessPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(check, *zip(*[(kit, library, cell, hook, corner, build) for library, cell, hook, corner in work])))
    said = [line for result in results for line in lines(result)]
    print("\n".join(said), flush=True)
    write(results, build)
    failed = [line for line in said if ": fail, " in line]
    if failed:
        raise Failure(f"the constraint check fails {len(failed)} of {len(said)} items, first {failed[0]}")
    return f"{len(said)} items pass"
