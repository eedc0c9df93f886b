import dataclasses
import itertools

import numpy as np

from mostrain import grid, spice, states
from mostrain.errors import Failure

# Each stored state is set once by edges on the fastest slew, one every GAP from FIRST: the clear pin lets go, the clock
# captures the old level, the data pin and then the clock move to the levels of the state, and the clear pin takes its
# own. The nets' voltages STILL after SET become the nodesets of a circuit of that state, and the initial conditions of
# the nets that stand off both rails there, and every later run of the state starts from that circuit.
GAP = 0.5e-9
FIRST = 0.1e-9
SET = FIRST + 5 * GAP
STILL = 3e-9
# a net within this share of the swing from a rail at the end of a setting run is held there by a conducting device
RAILED = 0.01

# Constraints: bisection of the separation within BRACKET (pulse widths within PULSES), HALVINGS times, the passing end
# kept. A run reaches the new level when the output crosses its threshold within PUSH_OUT of the settled delay and ends
# within MOVE of the swing from the new rail; it keeps the old level when it never moves past MOVE of the swing. A run
# lasts TAIL settled delays past its last edge. The index values of each table start from the arcs' first grid and are
# placed by the estimates of the arcs' grid rule until no interval's estimated miss passes TARGET of the arc bound, at
# most MOST on an axis. The rule's checks are left out and its target is half the bound rather than a quarter, since each
# added point costs a bisection of every side state; the constraint check reads every table between its points.
BRACKET = (-2e-9, 2e-9)
PULSES = (0.0, 4e-9)
HALVINGS = 14
PUSH_OUT = 0.1
MOVE = 0.1
TAIL = 3
MOST = 16
TARGET = 0.5
# A point placed after the first grid is bisected from NARROW arc bounds below the entry that the last grid gives there
# to as many above, and halved until its bracket is no wider than RESOLUTION of the arc bound there, or than the last
# interval of a whole bracket where that is wider.
NARROW = 4
RESOLUTION = 1 / 8

# The largest time step of the constraint runs (doc/method.rst, Sequential cells), the finer step that the ends of one
# entry of each table are run at again, and the deck's reltol, which a study of other tolerances restores.
STEP = 100e-12
FINER = 10
DECK_TOLERANCE = 1e-5

# the time that a toggle of an input runs after its ramp
TOGGLE_TAIL = 1e-9

# The gmin of the leakage operating points. At 1e-15 S Newton's method does not converge in some states at -40 C, and
# the gmin stepping that follows forgets the nodesets and may find the other stored state.
GMINS = (1e-14, 1e-13)

SETUP, HOLD, RECOVERY, REMOVAL, PULSE = "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"


class Wave:
    """The points of one input's piecewise-linear source, as shares of the supply."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, start, level, ramp):
        if level == self.level:
            return
        if start < self.points[-1][0]:
            raise Failure(f"a ramp starting at {start:.4g} s comes before the source's last point")
        self.points += [(start, self.level), (start + ramp, float(level))]

    def text(self, vdd):
        return " ".join(f"{time:.9g} {level * vdd:.6g}" for time, level in self.points + [(1.0, self.level)])


class Stimulus:
    """The input sources of one run of a flip-flop, placed by the threshold crossings of their edges."""

    def __init__(self, flop, conventions, fastest):
        self.flop, self.conventions, self.fastest = flop, conventions, fastest
        self.waves = {}

    def ramp(self, slew, edge):
        return self.conventions.ramp(slew, edge)

    def start(self, crossing, slew, edge):
        """The start of a ramp that crosses the input threshold at crossing."""
        share = self.conventions.input_threshold[edge] if edge == "rise" else 1 - self.conventions.input_threshold[edge]
        return crossing - share * self.ramp(slew, edge)

    def setting(self, old, levels):
        """Sources that leave the flip-flop storing old, with the pins at the given levels from SET on.

        A state that is cleared at the end starts as it ends. One that stores a zero with the clock low only lets the
        clear pin go. Any other lets it go, captures the old level on a clock edge, and then moves the data pin and the
        clock to their levels, the data pin while the clock is high."""
        flop = self.flop
        clearing, idle = flop.idle()
        if levels[flop.clear] == clearing and old:
            raise Failure("a cleared flip-flop cannot store a one")
        capture = not (levels[flop.clear] == clearing or (old == 0 and levels[flop.clock] == 0))
        self.waves = {flop.clear: Wave(clearing), flop.clock: Wave(0 if capture else levels[flop.clock]),
                      flop.data: Wave(old if capture else levels[flop.data])}
        moves = [(flop.clear, idle), (flop.clock, 1), (flop.data, levels[flop.data]), (flop.clock, levels[flop.clock])] if capture else []
        for at, (pin, level) in enumerate(moves + [(flop.clear, levels[flop.clear])]):
            wave = self.waves[pin]
            wave.move(FIRST + at * GAP, level, self.ramp(self.fastest, "rise" if level > wave.level else "fall"))
        return self

    def resting(self, levels):
        """Sources that stand at the given levels from the start, as a run from a stored state's operating point needs."""
        self.waves = {pin: Wave(level) for pin, level in levels.items()}
        return self

    def edge(self, pin, crossing, slew):
        """An edge of pin to the other level, crossing the input threshold at crossing."""
        wave = self.waves[pin]
        edge = "fall" if wave.level else "rise"
        wave.move(self.start(crossing, slew, edge), 1 - wave.level, self.ramp(slew, edge))
        return edge

    def pulse(self, pin, first, second, slew):
        """A pulse of pin away from its level, crossing the input threshold at first and back at second. A pulse shorter
        than its ramps is the triangle that the two ramps make, as the lines of a driver that turns back."""
        wave = self.waves[pin]
        base = wave.level
        away, back = ("rise", "fall") if base == 0 else ("fall", "rise")
        up, down = self.ramp(slew, away), self.ramp(slew, back)
        a, b = self.start(first, slew, away), self.start(second, slew, back)
        if b >= a + up:
            wave.move(a, 1 - base, up)
            wave.move(b, base, down)
            return
        if a < wave.points[-1][0]:
            raise Failure(f"a pulse starting at {a:.4g} s comes before the source's last point")
        # the two ramps meet at a peak short of the other rail
        peak = (1 + a / up + b / down) / (1 / up + 1 / down)
        share = (peak - a) / up
        wave.points += [(a, base), (peak, base + (share if base == 0 else -share)), (b + down, base)]

    def sources(self, vdd):
        return "\n".join(f"alter @v{pin.lower()}[pwl] = [ {wave.text(vdd)} ]" for pin, wave in self.waves.items())


def old_level(sensitisation, output_edge):
    """The stored level before a clocked arc's run: the one that its output edge leaves."""
    return 0 if output_edge == "rise" else 1


def arc_block(job, name, sensitisation, output_edge, slew, load, stop):
    """One run of a rising_edge or clear arc from its stored state, the related pin making its edge at lead."""
    flop = states.register(job.cell)
    conventions, vdd = job.conventions, job.vdd
    old = old_level(sensitisation, output_edge)
    levels = dict(sensitisation.state)
    clearing, idle = flop.idle()
    levels.setdefault(flop.clear, idle)
    levels.setdefault(flop.clock, 0)
    if sensitisation.kind == states.RISING_EDGE:
        levels[flop.clock] = 0
    else:
        levels[flop.clear] = idle
    stimulus = Stimulus(flop, conventions, job.settings["fastest_ns"] * 1e-9).resting(levels)
    lead = job.lead(sensitisation)
    input_edge = sensitisation.input_edge(output_edge)
    stimulus.edge(sensitisation.pin, lead - stimulus.start(0, slew, input_edge), slew)
    step = (stop - lead) / job.steps
    output, pin = sensitisation.output.lower(), sensitisation.pin.lower()
    return spice.template("clocked.sp").format(
        circuit=job.stored.circuit(old, levels), sources=stimulus.sources(vdd), output=output, pin=pin, id=name, load=f"{load:.6g}",
        step=f"{step:.6g}", stop=f"{stop:.6g}", begin=f"{lead:.6g}", last=f"{stop - 0.5 * step:.6g}",
        input_middle=f"{vdd * conventions.input_threshold[input_edge]:.6g}", input_edge=input_edge, output_edge=output_edge,
        output_middle=f"{vdd * conventions.output_threshold[output_edge]:.6g}",
        output_lower=f"{vdd * conventions.slew_lower[output_edge]:.6g}",
        output_upper=f"{vdd * conventions.slew_upper[output_edge]:.6g}",
        inner="\n".join(f"meas tran {name}_inner{at} when v(xdut.{net.lower()})={vdd / 2:.6g} cross=LAST"
                        for at, net in enumerate(job.inner)))


@dataclasses.dataclass(frozen=True)
class Shape:
    """One kind of constraint run: the constrained and related pins, the constrained pin's edge, the stored level before,
    the levels of the pins after setting, and whether a pass reaches the new level or keeps the old one."""

    timing_type: str
    pin: str
    related: str
    edge: str
    old: int
    levels: tuple
    reach: bool

    @property
    def new(self):
        return 1 - self.old


def shapes(flop):
    """Every constraint shape of a flip-flop, by table: {(timing_type, pin, edge): [shapes of its side states]}."""
    clearing, idle = flop.idle()
    found = {}

    def add(timing_type, pin, related, edge, old, levels, reach):
        found.setdefault((timing_type, pin, edge), []).append(
            Shape(timing_type, pin, related, edge, old, tuple(sorted(levels.items())), reach))

    for edge, old in (("rise", 0), ("fall", 1)):
        base = {flop.clock: 0, flop.clear: idle, flop.data: old}
        add(SETUP, flop.data, flop.clock, edge, old, base, True)
        # A hold is taken with the output standing at the level that the clock captures, which it must keep, and from
        # the other level, to which it must move as a setup's does. The second needs the later edge, because the slave
        # latch is written from a master that the data pin's edge has begun to move.
        add(HOLD, flop.data, flop.clock, edge, old, base, False)
        add(HOLD, flop.data, flop.clock, edge, 1 - old, base, True)
    release = "rise" if clearing == 0 else "fall"
    cleared = {flop.clock: 0, flop.clear: clearing, flop.data: 1}
    add(RECOVERY, flop.clear, flop.clock, release, 0, cleared, True)
    add(REMOVAL, flop.clear, flop.clock, release, 0, cleared, False)
    for old in (0, 1):
        add(PULSE, flop.clock, flop.clock, "rise", old, {flop.clock: 0, flop.clear: idle, flop.data: 1 - old}, True)
        add(PULSE, flop.clock, flop.clock, "fall", old, {flop.clock: 1, flop.clear: idle, flop.data: 1 - old}, True)
    # the data pin does not reach the output while the clock stands still, so a clear's pulse takes it high alone
    for clock in (0, 1):
        add(PULSE, flop.clear, flop.clear, "fall" if clearing == 0 else "rise", 1, {flop.clock: clock, flop.clear: idle, flop.data: 1},
            True)
    return found


def runs(cell, settings):
    """The constraint runs of a flip-flop's job for one variant on the first grid: both ends and every halving of each
    bisection. Refinement adds to them."""
    slews = int(settings["slews"])
    return sum(len(members) * slews ** (1 if key[0] == PULSE else 2) for key, members in shapes(states.register(cell)).items()) * (HALVINGS + 2)


def constraint_slews(settings):
    """The first index values of every constraint table on each axis, those of the arcs' first grid."""
    return grid.geometric(settings["fastest_ns"] * 1e-9, settings["max_transition_ns"] * 1e-9, int(settings["slews"]))


class Run:
    """The placed stimulus of one constraint run, and the crossing of the related pin that times the output."""

    def __init__(self, job, shape, separation, related_slew, constrained_slew):
        flop = states.register(job.cell)
        self.shape, self.separation = shape, separation
        levels = dict(shape.levels)
        stimulus = self.stimulus = Stimulus(flop, job.conventions, job.settings["fastest_ns"] * 1e-9).resting(levels)
        lead = job.lead(None)
        if shape.timing_type == PULSE:
            away, back = ("rise", "fall") if levels[shape.pin] == 0 else ("fall", "rise")
            first = lead - stimulus.start(0, related_slew, away)
            stimulus.pulse(shape.pin, first, first + separation, related_slew)
            # the output is timed from the crossing of the edge that makes the new level: a clock's rising edge, a
            # clear's first edge. A pulse at the failing end of its bracket may not cross at all, so the crossing is
            # the placed one, which a straight ramp meets exactly.
            self.timed = first + separation if (shape.pin == flop.clock and away == "fall") else first
            self.last = first + separation + stimulus.ramp(related_slew, back)
            return
        # crossings relative to the clock's: setup and recovery lead the clock by the separation, hold and removal follow it
        constrained_edge = "rise" if levels[shape.pin] == 0 else "fall"
        constrained = -separation if shape.timing_type in (SETUP, RECOVERY) else separation
        starts = (stimulus.start(0, related_slew, "rise"), stimulus.start(constrained, constrained_slew, constrained_edge))
        shift = lead - min(starts)
        stimulus.edge(shape.related, shift, related_slew)
        stimulus.edge(shape.pin, constrained + shift, constrained_slew)
        self.timed = shift
        self.last = shift + max(starts[0] + stimulus.ramp(related_slew, "rise"),
                                starts[1] + stimulus.ramp(constrained_slew, constrained_edge))


def constraint_block(job, name, run, load, stop, step):
    shape = run.shape
    vdd, conventions = job.vdd, job.conventions
    output = states.register(job.cell).output
    new_edge = "rise" if shape.new else "fall"
    return spice.template("constraint.sp").format(
        circuit=job.stored.circuit(shape.old, dict(shape.levels)), sources=run.stimulus.sources(vdd), output=output.lower(), id=name,
        load=f"{load:.6g}",
        step=f"{step:.6g}", stop=f"{stop:.6g}", begin=f"{job.lead(None):.6g}", last=f"{stop - 0.5 * step:.6g}",
        output_middle=f"{vdd * conventions.output_threshold[new_edge]:.6g}", output_edge=new_edge)


def verdict(job, shape, name, values, settled, timed):
    """Whether a constraint run passes, and the output's delay from the related pin's crossing at timed where it reached
    the new level.

    settled, the delay of the bracket's settled end, is None until that end has run, and a run judged without it passes
    on reaching the new level alone."""
    found = {key: values.get(f"{name}_{key}") for key in ("high", "low", "final")}
    if any(value is None or not np.isfinite(value) for value in found.values()):
        missing = [key for key, value in found.items() if value is None or not np.isfinite(value)]
        raise Failure(f"{shape.timing_type} {shape.pin} {shape.edge}: ngspice gave no {', '.join(missing)} figure")
    vdd = job.vdd
    reached = values.get(f"{name}_reached")
    delay = None if reached is None or not np.isfinite(reached) else reached - timed
    ends_new = abs(found["final"] - shape.new * vdd) <= MOVE * vdd
    if not shape.reach:
        moved = max(abs(found["high"] - shape.old * vdd), abs(found["low"] - shape.old * vdd))
        return moved <= MOVE * vdd, (delay if ends_new else None)
    if delay is None or not ends_new:
        return False, None
    return settled is None or delay <= (1 + PUSH_OUT) * settled, delay


@dataclasses.dataclass
class Bisection:
    """The bracket of one constraint entry of one side state: the separation that fails and the one that passes. guess is
    the entry that the table already gives at the point, where it has one."""

    shape: Shape
    related_slew: float
    constrained_slew: float
    failing: float
    passing: float
    settled: float = None
    halvings: int = 0
    guess: float = None
    margin: float = None
    resolution: float = 0.0

    @property
    def middle(self):
        return (self.failing + self.passing) / 2


class Table:
    """One constraint or pulse-width table of every variant as a source of grid.Grid or grid.Line. Its points are the
    related pin's slews, with the constrained pin's as the second axis of a constraint table, and each is bisected for
    every side state. A point that the last grid does not hold is bisected around the entry that the last grid gives
    there."""

    def __init__(self, constraints, key):
        self.constraints, self.key = constraints, key
        self.keys = list(constraints.job.variants)
        self.pulse = key[0] == PULSE
        self.lattice = None

    def run(self, points, purpose):
        named = [(point, None) if self.pulse else point for point in points]
        guesses = {}
        if self.lattice:
            for variant in self.keys:
                for at in range(len(self.constraints.shapes[self.key])):
                    for related, constrained in named:
                        guesses[(variant, self.key, at, related, constrained)] = self.guess(variant, at, related, constrained)
        self.constraints.solve([(self.key, related, constrained) for related, constrained in named], guesses)
        if purpose == "grid":
            self.lattice = (sorted({related for related, _ in named}), None if self.pulse else sorted({constrained for _, constrained in named}))

    def guess(self, variant, at, related, constrained):
        """The answer of one side state at a point, read from the last grid by the table's own interpolation."""
        rows, columns = self.lattice
        answer = self.constraints.answer
        if self.pulse:
            return grid.linear(rows, [answer(variant, self.key, at, slew, None) for slew in rows], related)
        table = [[answer(variant, self.key, at, row, column) for column in columns] for row in rows]
        return grid.interpolate(rows, columns, table, related, constrained)

    def value(self, variant, related, constrained=None):
        return self.constraints.value(variant, self.key, related, constrained)


class Constraints:
    """The constraint tables of a flip-flop for every variant of a job, each entry by bisection of its separation, and the
    index values of each table placed by the estimates of the arcs' grid rule (doc/method.rst, Grid)."""

    def __init__(self, job, load, step=STEP, tolerance=None, corners=False, most=MOST, fixed=None):
        """step is the largest time step of the runs, and tolerance their reltol where it is not the deck's. corners
        bisects only the entries at the ends of each table's first axes, as the study of the step does. fixed, the
        nominal tables that hooks run alone keep, maps each table key to its related and constrained slews and its entry
        at each point; every point is then bisected around the nominal entry and nothing is placed."""
        self.job, self.load, self.step, self.tolerance, self.corners, self.most = job, load, step, tolerance, corners, most
        self.fixed = fixed
        self.flop = states.register(job.cell)
        self.slews = constraint_slews(job.settings)
        self.shapes = shapes(self.flop)
        self.bound = job.bound
        self.solved = {}
        self.runs = 0

    def stop(self, run, bisection):
        tail = TAIL * (bisection.settled if bisection.settled else 1e-9)
        return run.last + tail

    def send(self, batches, step):
        """Run {variant: [(bisection, separation)]} and return {variant: [(passes, delay)]} in the same order."""
        texts, names = {}, {}
        for variant, items in batches.items():
            lines = []
            for at, (bisection, separation) in enumerate(items):
                run = Run(self.job, bisection.shape, separation, bisection.related_slew, bisection.constrained_slew)
                name = f"k{self.runs + at}"
                lines.append(constraint_block(self.job, name, run, self.load, self.stop(run, bisection), step))
                names.setdefault(variant, []).append((name, run.timed))
            texts[variant] = "\n".join(lines)
            if self.tolerance:
                texts[variant] = f"option reltol={self.tolerance:g}\n{texts[variant]}\noption reltol={DECK_TOLERANCE:g}"
        self.runs += max((len(items) for items in batches.values()), default=0)
        self.job.transients += sum(len(items) for items in batches.values()) // max(1, len(batches))
        values = self.job.send_each(texts)
        return {variant: [verdict(self.job, bisection.shape, name, values[variant], bisection.settled, timed)
                          for (bisection, _), (name, timed) in zip(items, names[variant])]
                for variant, items in batches.items()}

    def solve(self, points, guesses=None):
        """Bisect every side state of every variant at each (table key, related slew, constrained slew or None) point
        that is not bisected yet, from a bracket around its guess where guesses holds one. A bracket whose ends do not
        straddle the criterion fails the job."""
        found = {}
        for key, related, constrained in points:
            low, high = PULSES if key[0] == PULSE else BRACKET
            for variant in self.job.variants:
                for at, shape in enumerate(self.shapes[key]):
                    name = (variant, key, at, related, constrained)
                    if name not in self.solved and name not in found:
                        guess = (guesses or {}).get(name)
                        bound = None if guess is None else max(self.bound[0] / 100 * abs(guess), self.bound[1])
                        found[name] = Bisection(shape, related, constrained or related, low, high, guess=guess,
                                                margin=None if bound is None else NARROW * bound,
                                                resolution=0.0 if bound is None else RESOLUTION * bound)
        if not found:
            return
        walks = {name: self.walk(bisection) for name, bisection in found.items()}
        asked = {name: next(walk) for name, walk in walks.items()}
        runs = 0
        while asked:
            by_variant = {variant: [name for name in asked if name[0] == variant] for variant in self.job.variants}
            results = self.send({variant: [(found[name], asked[name]) for name in chosen] for variant, chosen in by_variant.items() if chosen},
                                self.step)
            runs += len(asked)
            following = {}
            for variant, chosen in by_variant.items():
                for name, result in zip(chosen, results.get(variant, ())):
                    try:
                        following[name] = walks[name].send(result)
                    except StopIteration:
                        pass
            asked = following
        self.job.spent["constraints"] = self.job.spent.get("constraints", 0) + runs // len(self.job.variants)
        self.solved |= found

    def walk(self, bisection):
        """The runs of one bisection, a generator that yields each separation and is sent the run's (passes, delay).

        The end of the whole bracket at which Q moves to the new level runs first and gives the settled delay. Without a
        guess the other end runs next. With one, the bracket is the guess within its margin, kept inside the whole bracket,
        and a narrow end whose verdict is the other end's moves outward by twice the bracket's width until the verdicts
        differ. Halvings follow until the bracket is no wider than its resolution or the last interval of the whole one,
        whichever is wider."""
        shape = bisection.shape
        low, high = bisection.failing, bisection.passing
        interval = (high - low) / 2 ** HALVINGS
        moving = high if shape.reach else low
        passes, delay = yield moving
        if passes != shape.reach:
            end = "passing" if shape.reach else "failing"
            raise Failure(f"{describe(bisection)}: the bracket {low * 1e9:g} to {high * 1e9:g} ns does not straddle the criterion; its {end} "
                          f"end {'fails' if shape.reach else 'passes'}")
        if delay is None:
            raise Failure(f"{describe(bisection)}: no end of the bracket stored the new level, so there is no settled delay")
        bisection.settled = delay

        if bisection.guess is None:
            other = low if shape.reach else high
            passes, _ = yield other
            if passes == shape.reach:
                end = "failing" if shape.reach else "passing"
                raise Failure(f"{describe(bisection)}: the bracket {low * 1e9:g} to {high * 1e9:g} ns does not straddle the criterion; its "
                              f"{end} end {'passes' if shape.reach else 'fails'}")
        else:
            failing = min(max(bisection.guess - bisection.margin, low), high)
            passing = max(min(bisection.guess + bisection.margin, high), low)
            if passing <= failing:
                # a guess that lies beyond the whole bracket leaves no narrow one
                failing, passing = low, high
            known = {moving: shape.reach}
            while True:
                if failing not in known:
                    known[failing] = (yield failing)[0]
                if known[failing]:
                    if failing <= low:
                        raise Failure(f"{describe(bisection)}: the bracket {low * 1e9:g} to {high * 1e9:g} ns does not straddle the "
                                      "criterion; its failing end passes")
                    failing, passing = max(failing - 2 * (passing - failing), low), failing
                    continue
                if passing not in known:
                    known[passing] = (yield passing)[0]
                if not known[passing]:
                    if passing >= high:
                        raise Failure(f"{describe(bisection)}: the bracket {low * 1e9:g} to {high * 1e9:g} ns does not straddle the "
                                      "criterion; its passing end fails")
                    failing, passing = passing, min(passing + 2 * (passing - failing), high)
                    continue
                break
            bisection.failing, bisection.passing = failing, passing

        while bisection.passing - bisection.failing > max(interval, bisection.resolution) * (1 + 1e-9):
            middle = bisection.middle
            passes, _ = yield middle
            if passes:
                bisection.passing = middle
            else:
                bisection.failing = middle
            bisection.halvings += 1

    def answer(self, variant, key, at, related, constrained=None):
        return self.solved[(variant, key, at, related, constrained)].passing

    def value(self, variant, key, related, constrained=None):
        """The table's entry at a point: the largest answer of its side states."""
        return max(self.answer(variant, key, at, related, constrained) for at in range(len(self.shapes[key])))

    def run(self):
        """{variant: constraint tables}."""
        if self.corners:
            ends = (self.slews[0], self.slews[-1])
            self.solve([(key, related, None if key[0] == PULSE else constrained) for key in self.shapes
                        for related in ends for constrained in ends])
            return None
        self.axes = {}
        if self.fixed is not None:
            missing = [" ".join(key) for key in self.shapes if key not in self.fixed]
            if missing:
                raise Failure(f"the nominal constraint tables have none for {', '.join(missing)}")
        for key in self.shapes:
            if self.fixed is not None:
                related, constrained, entries = self.fixed[key]
                self.solve([(key, *point) for point in entries],
                           {(variant, key, at, *point): value for point, value in entries.items()
                                    for variant in self.job.variants for at in range(len(self.shapes[key]))})
                self.axes[key] = (list(related), None if constrained is None else list(constrained))
            elif key[0] == PULSE:
                self.axes[key] = (grid.Line(Table(self, key), self.bound, most=self.most, target=TARGET).placed(list(self.slews)), None)
            else:
                self.axes[key] = grid.Grid(Table(self, key), self.bound, most=self.most, target=TARGET).placed(list(self.slews),
                                                                                                              list(self.slews))
        self.finer()
        return {variant: self.tables(variant) for variant in self.job.variants}

    def finer(self):
        """The ends of each table's entry at the middle of the first grid, run again at a tenth of the step: a step that
        changes the verdict at either end changes the answer by more than the bisection's last interval, and fails the
        job. The study of the step judged the first grid's entries (doc/method.rst, Sequential cells)."""
        variant = self.job.variants[0]
        middle = self.slews[len(self.slews) // 2]
        items = []
        for key in self.axes:
            name = (variant, key, 0, middle, None if key[0] == PULSE else middle)
            items += [(self.solved[name], end) for end in ("passing", "failing")]
        results = self.send({variant: [(bisection, getattr(bisection, end)) for bisection, end in items]}, self.step / FINER)[variant]
        self.job.spent["finer step"] = self.job.spent.get("finer step", 0) + len(items)
        for (bisection, end), (passes, _) in zip(items, results):
            if passes != (end == "passing"):
                raise Failure(f"{describe(bisection)}: at a tenth of the time step the {end} end of the bisection "
                              f"({getattr(bisection, end) * 1e12:.3f} ps) {'fails' if end == 'passing' else 'passes'}, so the step "
                              f"changes the answer by more than the bisection's last interval")

    def tables(self, variant):
        tables = []
        for key, members in self.shapes.items():
            timing_type, pin, edge = key
            related, constrained = self.axes[key]
            values, state, failing, settled = [], [], [], []
            for slew in related:
                row, row_state, row_failing, row_settled = [], [], [], []
                for other in constrained or [None]:
                    entries = [self.solved[(variant, key, at, slew, other)] for at in range(len(members))]
                    worst, at = states.largest([entry.passing for entry in entries])
                    row.append(worst)
                    row_state.append(at)
                    row_failing.append(entries[at].failing)
                    row_settled.append(entries[at].settled)
                values.append(row)
                state.append(row_state)
                failing.append(row_failing)
                settled.append(row_settled)
            pulse = constrained is None
            entry = {"timing_type": timing_type, "pin": pin, "related_pin": members[0].related, "edge": edge,
                     "states": [when(member) for member in members],
                     "index": {"related": related} | ({} if pulse else {"constrained": constrained}),
                     "values": [[row[0] for row in values]] if pulse else values,
                     "state": [[row[0] for row in state]] if pulse else state,
                     "failing": [[row[0] for row in failing]] if pulse else failing,
                     "settled": [[row[0] for row in settled]] if pulse else settled}
            tables.append(entry)
        return tables


def when(shape):
    levels = dict(shape.levels)
    return "&".join(f"{'' if level else '!'}{pin}" for pin, level in levels.items()) + f" stored {shape.old}"


def describe(bisection):
    shape = bisection.shape
    return (f"{shape.timing_type} {shape.pin} {shape.edge} at related slew {bisection.related_slew * 1e9:.4g} ns, constrained slew "
            f"{bisection.constrained_slew * 1e9:.4g} ns, {when(shape)}")


def toggle_states(flop, pin):
    """{edge: [(old, levels)]}: the states in which an edge of pin leaves the stored level as it is. A clock edge finds the
    data pin at the stored level, and a clear pin's edges find the flip-flop cleared."""
    clearing, idle = flop.idle()
    found = {}
    for edge in states.EDGES:
        before = 0 if edge == "rise" else 1
        found[edge] = []
        for clock, data, old in itertools.product((0, 1), repeat=3):
            if (pin == flop.clock and data != old) or (pin == flop.clear and old):
                continue
            levels = {flop.clock: clock, flop.data: data, flop.clear: idle} | {pin: before}
            if levels[flop.clear] == clearing and old:
                continue
            if (old, tuple(sorted(levels.items()))) not in found[edge]:
                found[edge].append((old, tuple(sorted(levels.items()))))
    return found


def toggle_block(job, name, pin, old, levels, slew, load):
    flop = states.register(job.cell)
    vdd = job.vdd
    stimulus = Stimulus(flop, job.conventions, job.settings["fastest_ns"] * 1e-9).resting(dict(levels))
    lead = job.lead(None)
    edge = "fall" if dict(levels)[pin] else "rise"
    stimulus.edge(pin, lead - stimulus.start(0, slew, edge), slew)
    stop = lead + stimulus.ramp(slew, edge) + TOGGLE_TAIL
    step = (stop - lead) / job.steps
    return spice.template("toggle.sp").format(
        circuit=job.stored.circuit(old, dict(levels)), sources=stimulus.sources(vdd), output=flop.output.lower(), pin=pin.lower(), id=name,
        load=f"{load:.6g}", step=f"{step:.6g}", stop=f"{stop:.6g}", begin=f"{lead:.6g}"), stop - lead


def toggles(job, slews, load, leakage):
    """{variant: {pin: {edge: {slew: (energy, charge, state)}}}}: the largest energy and charge of each input's edges at
    the given slews of that pin, over the states in which the edge leaves the stored level as it is. leakage is each
    variant's mean leakage power, taken off over the run."""
    flop = states.register(job.cell)
    points, lines = [], []
    for pin, pin_slews in slews.items():
        for edge, members in toggle_states(flop, pin).items():
            for slew, (at, (old, levels)) in itertools.product(pin_slews, enumerate(members)):
                name = f"t{len(points)}"
                text, span = toggle_block(job, name, pin, old, levels, slew, load)
                points.append((pin, edge, slew, at, name, span, old))
                lines.append(text)
    job.transients += len(points)
    job.spent["pins"] = job.spent.get("pins", 0) + len(points)
    values = job.send("\n".join(lines))
    found = {variant: {} for variant in job.variants}
    for variant in job.variants:
        for pin, edge, slew, at, name, span, old in points:
            figures = {key: values[variant].get(f"{name}_{key}") for key in ("high", "low", "supply", "charge")}
            if any(value is None or not np.isfinite(value) for value in figures.values()):
                raise Failure(f"{job.cell.name} {variant}: no figures for the {edge} of {pin} at slew {slew * 1e9:.4g} ns")
            if max(abs(figures["high"] - old * job.vdd), abs(figures["low"] - old * job.vdd)) > MOVE * job.vdd:
                raise Failure(f"{job.cell.name} {variant}: the {edge} of {pin} at slew {slew * 1e9:.4g} ns moved the stored level {old}")
            energy = -figures["supply"] * job.vdd - leakage[variant] * span
            entry = found[variant].setdefault(pin, {}).setdefault(edge, {})
            previous = entry.get(slew)
            charge = abs(figures["charge"])
            if previous is None:
                entry[slew] = (energy, charge, at)
            else:
                entry[slew] = (max(previous[0], energy), max(previous[1], charge), previous[2] if previous[0] >= energy else at)
    return found


class Stored:
    """The stored states of a flip-flop's job. Each is set once by a run of edges, and ngspice reports every net's voltage
    at its end. Each becomes a circuit of its own in every variant's session, the deck with those voltages as nodesets
    and as initial conditions of the nets off the rails, so that a later run starts in the state that the edges left and
    needs no edges to set it. Runs choose their circuit with setcirc. ngspice numbers its circuits from the newest, so all
    are loaded before any run."""

    def __init__(self, job):
        self.job = job
        self.flop = states.register(job.cell)
        clearing, _ = self.flop.idle()
        self.states = [(old, {self.flop.clock: clock, self.flop.data: data, self.flop.clear: clear})
                       for clock, data, clear, old in itertools.product((0, 1), repeat=4) if not (clear == clearing and old)]
        self.numbers = {}
        self.ended = None

    def when(self, at):
        old, levels = self.states[at]
        return "&".join(f"{'' if level else '!'}{pin}" for pin, level in levels.items()) + f"&{'' if old else '!'}{self.flop.output}"

    def circuit(self, old, levels):
        """The control line that chooses the circuit of a stored state."""
        key = (old, tuple(sorted(levels.items())))
        if key not in self.numbers:
            raise Failure(f"no circuit stores {old} with {', '.join(f'{pin} {level}' for pin, level in sorted(levels.items()))}")
        return f"setcirc {self.numbers[key]}"

    def prepare(self):
        job, flop = self.job, self.flop

        # setting runs; the nets by name, since ngspice writes no node whose name holds a '#', as Magic's do
        lines = []
        for at, (old, levels) in enumerate(self.states):
            stimulus = Stimulus(flop, job.conventions, job.settings["fastest_ns"] * 1e-9).setting(old, levels)
            stop = SET + STILL
            voltages = "\n".join(f"meas tran s{at}_net{number} find v(xdut.{net.lower()}) at={stop:.6g}" for number, net in enumerate(job.nets))
            lines.append(spice.template("stored.sp").format(sources=stimulus.sources(job.vdd), step=f"{stop / job.steps:.6g}",
                                                            stop=f"{stop:.6g}", voltages=voltages, id=f"s{at}",
                                                            output=flop.output.lower()))
        job.transients += len(self.states)
        job.spent["stored states"] = job.spent.get("stored states", 0) + len(self.states)
        self.ended = job.send("\n".join(lines))
        for variant, values in self.ended.items():
            for at, (old, _) in enumerate(self.states):
                stored = values.get(f"s{at}_stored")
                if stored is None or not np.isfinite(stored) or abs(stored - old * job.vdd) > MOVE * job.vdd:
                    raise Failure(f"{job.cell.name} {variant}: the setting run of state {self.when(at)} did not store its level")

        # one circuit per state, loaded into every session, each then checked at its operating point
        count = len(self.states)
        loads = {}
        for variant, session in job.sessions.items():
            deck = (session.folder / "deck.sp").read_text()
            if ".end" not in deck:
                raise Failure(f"{session.folder / 'deck.sp'} has no .end")
            body, end = deck.rsplit(".end", 1)
            for at, (_, levels) in enumerate(self.states):
                # the sources stand at the state's levels, so that the check below finds the state at its operating point
                text = body
                for pin, level in levels.items():
                    source = f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)"
                    if text.count(source) != 1:
                        raise Failure(f"{session.folder / 'deck.sp'} holds the source line {source!r} {text.count(source)} times, not once")
                    text = text.replace(source, f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level * job.vdd:g} 1 {level * job.vdd:g})")
                lines = starting(job.nets, self.ended[variant], at, job.vdd)
                (session.folder / f"state{at}.sp").write_text(text + "\n".join(lines) + "\n.end" + end)
            loads[variant] = "\n".join(f"source state{at}.sp" for at in range(count))
        job.send_each(loads)
        self.numbers = {(old, tuple(sorted(levels.items()))): count - at for at, (old, levels) in enumerate(self.states)}
        checks = []
        for at, (old, levels) in enumerate(self.states):
            checks += [self.circuit(old, levels), "op", f"let c{at}_stored = v({flop.output.lower()})", f"print c{at}_stored"]
            checks += [f"let c{at}_net{number} = v(xdut.{net.lower()})\nprint c{at}_net{number}" for number, net in enumerate(job.nets)]
        found = job.send("\n".join(checks))
        for variant, values in found.items():
            for at, (old, _) in enumerate(self.states):
                stored = values.get(f"c{at}_stored")
                if stored is None or not np.isfinite(stored) or abs(stored - old * job.vdd) > MOVE * job.vdd:
                    raise Failure(f"{job.cell.name} {variant}: the circuit of state {self.when(at)} does not store its level")
                # a net that the setting run left at a rail must stand there. One elsewhere, such as the node between two
                # devices in series that are both off, which an edge can kick beyond a rail, creeps on for microseconds
                # and is not compared.
                for number, net in enumerate(job.nets):
                    before = self.ended[variant][f"s{at}_net{number}"]
                    after = values.get(f"c{at}_net{number}")
                    railed = min(abs(before), abs(before - job.vdd)) <= RAILED * job.vdd
                    if after is None or not np.isfinite(after) or (railed and abs(after - before) > MOVE * job.vdd):
                        raise Failure(f"{job.cell.name} {variant}: at the operating point of state {self.when(at)} net {net} stands at "
                                      f"{after} V, where the setting run left it at {before:.4g} V")
        return self

    def leakage(self):
        """{variant: [{when, power}]}: the power that every source delivers in each input and stored state, at the
        operating point of the state's circuit, taken to zero gmin from operating points at the two GMINS. A transient
        cannot give it, since subthreshold currents after the setting edges still fall for microseconds."""
        job, flop = self.job, self.flop
        control = []
        for at, (old, levels) in enumerate(self.states):
            # the power that every source delivers, since an input held high feeds gate leakage of its own
            power = " ".join([f"-i(vvpwr)*{job.vdd:g}"] + [f"-i(v{pin.lower()})*{job.vdd:g}" for pin, level in levels.items() if level])
            for step, gmin in enumerate(GMINS):
                control += [self.circuit(old, levels), f"option gmin={gmin:g} itl1=1000", "op", f"let l{at}_{step}_power = {power}",
                            f"print l{at}_{step}_power", f"let l{at}_{step}_stored = v({flop.output.lower()})", f"print l{at}_{step}_stored",
                            "option gmin=1e-12 itl1=100", "destroy all"]
        found = job.send("\n".join(control))
        result = {}
        for variant, values in found.items():
            result[variant] = []
            for at, (old, _) in enumerate(self.states):
                powers = []
                for step in range(len(GMINS)):
                    power, stored = values.get(f"l{at}_{step}_power"), values.get(f"l{at}_{step}_stored")
                    if power is None or stored is None or not np.isfinite([power, stored]).all():
                        raise Failure(f"{job.cell.name} {variant}: no leakage figure for state {self.when(at)}")
                    if abs(stored - old * job.vdd) > MOVE * job.vdd:
                        raise Failure(f"{job.cell.name} {variant}: the operating point of state {self.when(at)} lost its stored level")
                    powers.append(power)
                result[variant].append({"when": self.when(at), "power": extrapolated(GMINS, powers)})
        return result


def extrapolated(conductances, powers):
    """The power at zero gmin on the line through two operating points, since gmin's own currents grow with it."""
    if len(conductances) != 2 or len(powers) != 2 or conductances[0] == conductances[1]:
        raise Failure("a leakage figure at zero gmin needs operating points at two different gmins")
    (low, at_low), (high, at_high) = sorted(zip(conductances, powers))
    return at_low - low * (at_high - at_low) / (high - low)


def starting(nets, values, at, vdd):
    """The lines that start a circuit of stored state at where its setting run left it: a nodeset of every net at its
    voltage STILL after the edges, and an initial condition of every net that stood off both rails there.

    No conducting device holds such a net, so the DC operating point would take it to its leakage level, which it reaches
    only long after any clock period. The initial condition holds it in the operating point of a transient and lets it go
    at the run's start. The operating points of the check and of the leakage take no initial condition."""
    found = []
    for number, net in enumerate(nets):
        value = values.get(f"s{at}_net{number}")
        if value is None or not np.isfinite(value):
            raise Failure(f"the setting run of stored state {at} gave no voltage of net {net}")
        found.append(f".nodeset v(xdut.{net.lower()})={value:.6g}")
        if min(abs(value), abs(value - vdd)) > RAILED * vdd:
            found.append(f".ic v(xdut.{net.lower()})={value:.6g}")
    if not found:
        raise Failure("the cell has no internal net to set")
    return found
