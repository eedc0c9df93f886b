import dataclasses
import functools
import itertools
import math
import re
import types
from pathlib import Path

import pytest

from mostrain import characterise, conventions, grid, sequential, spice, states
from mostrain import kit as kits
from mostrain.errors import Failure
from mostrain.sequential import HALVINGS, HOLD, PULSE, RECOVERY, REMOVAL, SETUP

BUILD = Path(__file__).resolve().parent.parent / "build"
DECK = (Path(__file__).resolve().parent / "cases" / "sequential" / "deck.sp").read_text()
KIT = kits.load()
DFRTP = KIT.cell("dfrtp_1")
# a made-up flip-flop whose clear is active high
RESET = dataclasses.replace(DFRTP, inputs=("CLK", "D", "RESET"), ff=DFRTP.ff | {"clear": "RESET"})
FLOP = states.register(DFRTP)
SHAPES = sequential.shapes(FLOP)
VDD = 1.8
LOAD = 0.5e-15
DELAY = 300e-12
# the last interval of a whole bracket, 4 ns for a separation and for a pulse width alike
INTERVAL = (sequential.BRACKET[1] - sequential.BRACKET[0]) / 2 ** HALVINGS
# thresholds away from half the swing, with a rise whose threshold share (0.4) and ramp (1.25 slews) differ from the
# fall's (0.45 and 1.875 slews)
CONVENTIONS = conventions.Conventions(
    source="made up", time=1e-9, capacitance=1e-12, voltage=1.0, leakage=1e-9,
    input_threshold={"rise": 0.4, "fall": 0.55}, output_threshold={"rise": 0.45, "fall": 0.6},
    slew_lower={"rise": 0.2, "fall": 0.3}, slew_upper={"rise": 0.8, "fall": 0.7}, slew_derate=0.75)
# The separations at which each constraint changes its verdict, and the pulse widths of each side state. On the slowest
# slew a triangle pulse crosses back only when it is wider than 0.15 of its first ramp (422 ps for a low pulse), since
# the fall threshold lies above the rise one, so the widths are wider than that.
SEPARATIONS = {(SETUP, "D", "rise"): 120e-12, (HOLD, "D", "rise"): -30e-12, (SETUP, "D", "fall"): 90e-12,
               (HOLD, "D", "fall"): 10e-12, (RECOVERY, "RESET_B", "rise"): 200e-12, (REMOVAL, "RESET_B", "rise"): -50e-12}
WIDTHS = {(PULSE, "CLK", "rise"): (450e-12, 510e-12), (PULSE, "CLK", "fall"): (480e-12, 455e-12),
          (PULSE, "RESET_B", "fall"): (530e-12, 460e-12)}


def crossings(points, after=0.0):
    """(time, edge) of each crossing of the input threshold by the segments of a source that start at or after after."""
    found = []
    for (start, was), (end, becomes) in zip(points, points[1:]):
        edge = "rise" if becomes > was else "fall"
        level = CONVENTIONS.input_threshold[edge]
        if start >= after and becomes != was and min(was, becomes) <= level <= max(was, becomes):
            found.append((start + (level - was) / (becomes - was) * (end - start), edge))
    return found


def stimulus(old=0, clock=0, data=0, clear=1):
    return sequential.Stimulus(FLOP, CONVENTIONS, 10e-12).setting(old, {"CLK": clock, "D": data, "RESET_B": clear})


def sources(text):
    """{pin: [(time, share of the supply)]} of the sources that a run's text alters."""
    found = {}
    for pin, points in re.findall(r"alter @v(\w+)\[pwl\] = \[ ([^\]]*) \]", text):
        numbers = [float(number) for number in points.split()]
        found[pin.upper()] = list(zip(numbers[::2], [number / VDD for number in numbers[1::2]]))
    return found


def numbered(stored):
    """Stored states numbered as prepare numbers the circuits that it loads, without ngspice."""
    count = len(stored.states)
    stored.numbers = {(old, tuple(sorted(levels.items()))): count - at for at, (old, levels) in enumerate(stored.states)}
    return stored


def moves(placed):
    """(start, pin, edge) of every ramp of the setting, in time order."""
    return sorted((start, pin, "rise" if becomes > was else "fall") for pin, wave in placed.waves.items()
                  for (start, was), (_, becomes) in zip(wave.points, wave.points[1:]) if becomes != was)


@pytest.mark.parametrize("old, levels, expected", [
    # cleared at the end: every source starts where it ends
    (0, {"CLK": 1, "D": 1, "RESET_B": 0}, []),
    # a zero with the clock low: the clear lets go alone
    (0, {"CLK": 0, "D": 1, "RESET_B": 1}, [(0, "RESET_B", "rise")]),
    # any other: the clear lets go, the clock captures the old level, the data pin moves while the clock is high
    (1, {"CLK": 0, "D": 0, "RESET_B": 1}, [(0, "RESET_B", "rise"), (1, "CLK", "rise"), (2, "D", "fall"), (3, "CLK", "fall")]),
    (0, {"CLK": 1, "D": 1, "RESET_B": 1}, [(0, "RESET_B", "rise"), (1, "CLK", "rise"), (2, "D", "rise")]),
])
def test_setting_makes_the_edges_that_store_the_old_level(old, levels, expected):
    placed = stimulus(old, levels["CLK"], levels["D"], levels["RESET_B"])
    assert [(pin, edge) for _, pin, edge in moves(placed)] == [(pin, edge) for _, pin, edge in expected]
    assert [start for start, _, _ in moves(placed)] == pytest.approx([sequential.FIRST + at * sequential.GAP for at, _, _ in expected])
    assert {pin: wave.level for pin, wave in placed.waves.items()} == levels
    assert all(time < sequential.SET for wave in placed.waves.values() for time, _ in wave.points)


def test_setting_refuses_a_cleared_one():
    with pytest.raises(Failure, match="a cleared flip-flop cannot store a one"):
        stimulus(1, 0, 1, 0)


def test_resting_sources_stand_at_their_levels_from_the_start():
    placed = sequential.Stimulus(FLOP, CONVENTIONS, 10e-12).resting({"CLK": 1, "D": 0, "RESET_B": 1})
    assert {pin: wave.points for pin, wave in placed.waves.items()} == {"CLK": [(0.0, 1.0)], "D": [(0.0, 0.0)], "RESET_B": [(0.0, 1.0)]}
    assert placed.sources(VDD).splitlines() == [
        "alter @vclk[pwl] = [ 0 1.8 1 1.8 ]", "alter @vd[pwl] = [ 0 0 1 0 ]", "alter @vreset_b[pwl] = [ 0 1.8 1 1.8 ]"]


@pytest.mark.parametrize("data, edge, ramp", [(0, "rise", 1.25), (1, "fall", 1.875)])
@pytest.mark.parametrize("slew", [10e-12, 1.5e-9])
def test_resting_source_keeps_its_level_until_an_edge_that_crosses_where_asked(data, edge, ramp, slew):
    placed = sequential.Stimulus(FLOP, CONVENTIONS, 10e-12).resting({"CLK": 0, "D": data, "RESET_B": 1})
    assert placed.edge("D", 5e-9, slew) == edge
    points = placed.waves["D"].points
    assert [level for _, level in points] == [data, data, 1 - data]
    assert points[2][0] - points[1][0] == pytest.approx(ramp * slew)
    assert crossings(points) == [(pytest.approx(5e-9, abs=1e-18), edge)]
    assert placed.waves["CLK"].points == [(0.0, 0.0)]


@pytest.mark.parametrize("slew", [10e-12, 1.5e-9])
def test_edges_cross_the_input_threshold_where_asked(slew):
    placed = stimulus()
    assert placed.edge("D", 5e-9, slew) == "rise"
    assert placed.edge("D", 9e-9, slew) == "fall"
    points = placed.waves["D"].points
    assert crossings(points, 4e-9) == [(pytest.approx(5e-9, abs=1e-18), "rise"), (pytest.approx(9e-9, abs=1e-18), "fall")]
    assert points[-3][0] - points[-4][0] == pytest.approx(1.25 * slew)
    assert points[-1][0] - points[-2][0] == pytest.approx(1.875 * slew)


@pytest.mark.parametrize("clock", [0, 1])
def test_pulse_longer_than_its_ramps_is_a_trapezoid(clock):
    placed = stimulus(clock=clock)
    placed.pulse("CLK", 5e-9, 5.5e-9, 100e-12)
    points = placed.waves["CLK"].points[-4:]
    away, back = ("rise", "fall") if clock == 0 else ("fall", "rise")
    assert crossings(points) == [(pytest.approx(5e-9, abs=1e-18), away), (pytest.approx(5.5e-9, abs=1e-18), back)]
    assert [level for _, level in points] == [clock, 1 - clock, 1 - clock, clock]


# the ramps of 100 ps take 125 and 187.5 ps, so a pulse of 50 ps between crossings turns back before its rail
@pytest.mark.parametrize("clock, peak", [(0, 0.65), (1, 0.33)])
def test_pulse_shorter_than_its_ramps_is_a_triangle_that_crosses_where_asked(clock, peak):
    placed = stimulus(clock=clock)
    placed.pulse("CLK", 5e-9, 5.05e-9, 100e-12)
    points = placed.waves["CLK"].points[-3:]
    away, back = ("rise", "fall") if clock == 0 else ("fall", "rise")
    assert points[1][1] == pytest.approx(peak)
    assert crossings(points) == [(pytest.approx(5e-9, abs=1e-18), away), (pytest.approx(5.05e-9, abs=1e-18), back)]
    assert placed.waves["CLK"].level == clock


def test_pulse_just_longer_than_its_ramps_is_a_trapezoid_and_just_shorter_a_triangle():
    up, down = CONVENTIONS.ramp(100e-12, "rise"), CONVENTIONS.ramp(100e-12, "fall")
    # the second crossing at which the falling ramp starts where the rising one ends
    limit = 5e-9 - 0.4 * up + up + 0.45 * down
    for second, count, top in ((limit + 1e-15, 4, 1.0), (limit - 1e-15, 3, pytest.approx(1.0, abs=1e-4))):
        placed = stimulus()
        placed.pulse("CLK", 5e-9, second, 100e-12)
        assert len(placed.waves["CLK"].points) - 1 == count
        assert max(level for _, level in placed.waves["CLK"].points) == top


@pytest.mark.parametrize("place, message", [
    (lambda placed: placed.edge("CLK", 1.2e-9, 10e-12), "a ramp starting at"),
    (lambda placed: placed.pulse("CLK", 1.2e-9, 2e-9, 10e-12), "a ramp starting at"),
    (lambda placed: placed.pulse("CLK", 1.2e-9, 1.21e-9, 100e-12), "a pulse starting at"),
    (lambda placed: placed.waves["D"].move(1.0e-9, 1, 10e-12), "a ramp starting at"),
])
def test_ramp_before_the_last_point_of_its_source_fails(place, message):
    # the setting of a one moves the clock at 0.6 and 1.6 ns and the data pin at 1.1 ns
    placed = stimulus(old=1)
    with pytest.raises(Failure, match=f"{message} .* comes before the source's last point"):
        place(placed)


def test_ramp_may_start_at_the_last_point_of_its_source_and_not_before():
    wave = sequential.Wave(0)
    wave.move(1e-9, 1, 100e-12)
    end = wave.points[-1][0]
    wave.move(end, 0, 100e-12)
    assert wave.points == [(0.0, 0.0), (1e-9, 0.0), (end, 1.0), (end, 1.0), (end + 100e-12, 0.0)]
    with pytest.raises(Failure, match="a ramp starting at 1.2e-09 s comes before the source's last point"):
        wave.move(end + 100e-12 - 1e-15, 1, 100e-12)


def test_triangle_pulse_may_start_at_the_last_point_of_its_source_and_not_before():
    # the ramps of 100 ps take 125 and 187.5 ps, so crossings 50 ps apart make a triangle; its rise starts 50 ps early
    start = stimulus().start(5e-9, 100e-12, "rise")
    placed = stimulus()
    placed.waves["CLK"].points.append((start, 0.0))
    placed.pulse("CLK", 5e-9, 5.05e-9, 100e-12)
    assert placed.waves["CLK"].points[:3] == [(0.0, 0.0), (start, 0.0), (start, 0.0)]
    assert len(placed.waves["CLK"].points) == 5 and placed.waves["CLK"].level == 0
    placed = stimulus()
    placed.waves["CLK"].points.append((start, 0.0))
    with pytest.raises(Failure, match="a pulse starting at 4.95e-09 s comes before the source's last point"):
        placed.pulse("CLK", 5e-9 - 1e-15, 5.05e-9, 100e-12)


def verdict(shape, settled=100e-12, **figures):
    values = {f"k0_{key}": value for key, value in figures.items() if value is not None}
    return sequential.verdict(types.SimpleNamespace(vdd=VDD), shape, "k0", values, settled, 3e-9)


SETUP_RISE = SHAPES[(SETUP, "D", "rise")][0]
HOLD_RISE, HOLD_FALL = SHAPES[(HOLD, "D", "rise")][0], SHAPES[(HOLD, "D", "fall")][0]
REACHED = {"high": VDD, "low": 0.0, "final": VDD}


@pytest.mark.parametrize("delay, passes", [(109.9e-12, True), (110.1e-12, False)])
def test_setup_passes_within_its_push_out(delay, passes):
    assert verdict(SETUP_RISE, reached=3e-9 + delay, **REACHED) == (passes, pytest.approx(delay))
    assert verdict(SETUP_RISE, None, reached=3e-9 + delay, **REACHED) == (True, pytest.approx(delay))


@pytest.mark.parametrize("final, passes", [
    (0.9 * VDD + 1e-6, True), (0.9 * VDD - 1e-6, False), (1.1 * VDD - 1e-6, True), (1.1 * VDD + 1e-6, False)])
def test_setup_fails_where_the_output_ends_away_from_the_new_rail(final, passes):
    assert verdict(SETUP_RISE, None, reached=3.1e-9, **REACHED | {"final": final})[0] is passes


@pytest.mark.parametrize("reached", [None, math.nan])
def test_setup_without_a_crossing_fails(reached):
    assert verdict(SETUP_RISE, reached=reached, **REACHED) == (False, None)


@pytest.mark.parametrize("shape, old", [(HOLD_RISE, 0.0), (HOLD_FALL, VDD)])
@pytest.mark.parametrize("key, sign", [("high", 1), ("low", -1)])
@pytest.mark.parametrize("move, passes", [(0.1 * VDD - 1e-6, True), (0.1 * VDD + 1e-6, False)])
def test_hold_passes_while_the_output_moves_no_more_than_a_tenth(shape, old, key, sign, move, passes):
    figures = {"high": old, "low": old, "final": old} | {key: old + sign * move}
    assert verdict(shape, **figures) == (passes, None)


def test_hold_that_fails_gives_the_delay_of_the_new_level():
    assert verdict(HOLD_RISE, reached=3.3e-9, **REACHED) == (False, pytest.approx(300e-12))


@pytest.mark.parametrize("shape", [SETUP_RISE, HOLD_RISE])
@pytest.mark.parametrize("key", ["high", "low", "final"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_verdict_without_a_level_fails(shape, key, value):
    with pytest.raises(Failure, match=f"gave no {key} figure"):
        verdict(shape, reached=3.3e-9, **REACHED | {key: value})


class Flop:
    """The control text of constraint runs answered as ngspice would on a flip-flop that starts from the circuit of its
    stored state, takes the new level where the data pin or the clear's release leads the clock by the setup or recovery
    separation, takes the level that the data pin leaves, or stays cleared, where it follows by the hold or removal
    separation, and stands half-way between. A
    pulse at least as wide as its side state's width makes the new level. A separation or a set of widths may be a
    function of the slews that the sources ramp at: the related and constrained slews of a constraint, the one slew of a
    pulse. At a step finer than sequential.STEP every separation and width grows by shift."""

    def __init__(self, true, stored, shift=0.0):
        self.true, self.shift = true, shift
        self.circuits = {number: (old, dict(levels)) for (old, levels), number in stored.numbers.items()}

    def __call__(self, text):
        values = {}
        for block in text.split("destroy all")[:-1]:
            values |= self.answer(block)
        return values

    def answer(self, block):
        name = re.search(r"meas tran (\w+)_reached", block)[1]
        begin = float(re.search(r" from=(\S+)", block)[1])
        old, levels = self.circuits[int(re.search(r"(?m)^setcirc (\d+)$", block)[1])]
        shift = self.shift if float(re.search(r"(?m)^tran (\S+)", block)[1]) < sequential.STEP / 2 else 0.0
        waves = sources(block)
        # every run starts at rest, at the levels of its circuit's state
        assert {pin: points[0] for pin, points in waves.items()} == {pin: (0.0, level) for pin, level in levels.items()}
        moved = {pin: crossings(waves[pin], begin - 1e-12) for pin in DFRTP.inputs}
        if moved["D"] or (moved["RESET_B"] and moved["CLK"]):
            pin = "D" if moved["D"] else "RESET_B"
            reach, keep = (SETUP, HOLD) if pin == "D" else (RECOVERY, REMOVAL)
            [(timed, _)], [(other, edge)] = moved["CLK"], moved[pin]
            lead = timed - other
            # the clock captures the level that the pin moves to, or the one it leaves, or neither
            before = levels[pin] if pin == "D" else 1
            after = 1 - levels[pin] if pin == "D" else 1
            if pin == "RESET_B":
                before = 0
            slews = (slew_of(waves["CLK"], begin - 1e-12), slew_of(waves[pin], begin - 1e-12))
            reaching, keeping = self.separation((reach, pin, edge), *slews), self.separation((keep, pin, edge), *slews)
            captured = after if lead >= reaching + shift else before if -lead >= keeping + shift else None
            new = 0.5 if captured is None else float(captured != old)
        else:
            pin = "CLK" if moved["CLK"] else "RESET_B"
            found = moved[pin]
            member = old if pin == "CLK" else round(waves["CLK"][-1][1])
            width = found[1][0] - found[0][0] if len(found) == 2 else -1.0
            widths = self.separation((PULSE, pin, found[0][1]), slew_of(waves[pin], begin - 1e-12))
            new = 1 if width >= widths[member] + shift else 0
            timed = found[-1][0] if pin == "CLK" and found[0][1] == "fall" else found[0][0]
        level = old + new * (1 - 2 * old)
        values = {f"{name}_high": max(old, level) * VDD, f"{name}_low": min(old, level) * VDD, f"{name}_final": level * VDD}
        return values | ({f"{name}_reached": timed + DELAY} if new == 1 else {})

    def separation(self, key, *slews):
        true = self.true[key]
        return true(*slews) if callable(true) else true


def slew_of(points, after):
    """The slew of the first ramp of a source that starts at or after after, from its slope, to the four digits of the
    index values."""
    for (start, was), (end, becomes) in zip(points, points[1:]):
        if start >= after and becomes != was:
            ramp = (end - start) / abs(becomes - was)
            return grid.rounded(ramp / CONVENTIONS.ramp(1.0, "rise" if becomes > was else "fall"))
    raise AssertionError("the source does not ramp")


def constraints(true, shift=0.0, keys=None, most=sequential.MOST, fixed=None, variants=("nominal",)):
    job = types.SimpleNamespace(cell=DFRTP, conventions=CONVENTIONS, settings=KIT.grid, vdd=VDD, variants=list(variants), transients=0,
                                spent={}, lead=characterise.Job.lead, send_each=None, bound=(5.0, 2e-12))
    job.stored = numbered(sequential.Stored(job))
    model = Flop(true, job.stored, shift)
    job.send_each = lambda texts: {variant: model(text) for variant, text in texts.items()}
    found = sequential.Constraints(job, LOAD, most=most, fixed=fixed)
    if keys:
        found.shapes = {key: found.shapes[key] for key in keys}
    return found


NS = 1e-9
FIRST_GRID = sequential.constraint_slews(KIT.grid)
# Separations that depend on the related slew r and the constrained slew c. Setup of a rising D bends along r alone, so
# that only the last interval of r passes a quarter of the bound, setup of a falling D bends along both, the hold of a
# falling D along c alone, and the rest are straight. The first width of a clock's rising pulse bends along its slew
# and stays the larger; the other widths are straight and apart.
BENT = {(SETUP, "D", "rise"): lambda r, c: 120e-12 + 0.05 * r * r / NS + 0.02 * c,
        (SETUP, "D", "fall"): lambda r, c: 90e-12 + 0.05 * r * r / NS + 0.05 * c * c / NS,
        (HOLD, "D", "rise"): lambda r, c: -30e-12 + 0.05 * r - 0.02 * c,
        (HOLD, "D", "fall"): lambda r, c: 10e-12 - 0.02 * r + 0.01 * c * c / NS,
        (RECOVERY, "RESET_B", "rise"): lambda r, c: 200e-12 + 0.1 * c,
        (REMOVAL, "RESET_B", "rise"): lambda r, c: -50e-12 - 0.02 * r + 0.01 * c}
BENT_WIDTHS = {(PULSE, "CLK", "rise"): lambda s: (510e-12 + 0.05 * s * s / NS, 450e-12 + 0.02 * s),
               (PULSE, "CLK", "fall"): lambda s: (480e-12 + 0.1 * s, 455e-12 + 0.1 * s),
               (PULSE, "RESET_B", "fall"): lambda s: (530e-12, 460e-12)}


def bent(order):
    return BENT | {key: (lambda s, widths=widths: widths(s)[::order]) for key, widths in BENT_WIDTHS.items()}


@functools.cache
def ran(order):
    """The constraints and written tables of a run on the bent separations, with the widths in the given order, and the
    (bisection, separation) items that it ran again at the finer step."""
    running = constraints(bent(order))
    send, finer = running.send, []

    def recorded(batches, step):
        if step < sequential.STEP:
            finer.extend(batches["nominal"])
        return send(batches, step)

    running.send = recorded
    return running, running.run()["nominal"], finer


def truth(true, key, at, related, constrained):
    """The separation at which side state at of a table changes its verdict at a point."""
    found = true[key]
    if callable(found):
        found = found(related) if key[0] == PULSE else found(related, constrained)
    return found[at] if key[0] == PULSE else found


def added(axis):
    return [value for value in axis if value not in FIRST_GRID]


@pytest.mark.parametrize("order", [1, -1])
def test_bisection_ends_within_its_last_interval_of_the_true_separation(order):
    true = bent(order)
    running, tables, finer = ran(order)

    guessed = 0
    for (_, key, at, related, constrained), bisection in running.solved.items():
        assert bisection.failing < truth(true, key, at, related, constrained) <= bisection.passing
        assert bisection.settled == pytest.approx(DELAY, abs=1e-15)
        if related in FIRST_GRID and constrained in (*FIRST_GRID, None):
            # the first grid is bisected over the whole bracket
            low, high = sequential.PULSES if key[0] == PULSE else sequential.BRACKET
            assert bisection.guess is None and bisection.halvings == HALVINGS
            assert bisection.passing - bisection.failing == pytest.approx((high - low) / 2 ** HALVINGS, rel=1e-6, abs=0)
        else:
            guessed += 1
            assert bisection.guess is not None and bisection.halvings < HALVINGS
            bound = max(0.05 * abs(bisection.guess), 2e-12)
            assert bisection.resolution == pytest.approx(sequential.RESOLUTION * bound, rel=1e-12, abs=0)
            assert bisection.passing - bisection.failing <= max(INTERVAL, bisection.resolution) * (1 + 1e-9)
    assert guessed > 0
    assert len(tables) == len(SHAPES)
    for table in tables:
        key = (table["timing_type"], table["pin"], table["edge"])
        related, constrained = table["index"]["related"], table["index"].get("constrained")
        for i, slew in enumerate(related):
            for j, other in enumerate(constrained or [None]):
                separation, at = states.largest([truth(true, key, member, slew, other) for member in range(len(SHAPES[key]))])
                row, column = (0, i) if constrained is None else (i, j)
                assert table["failing"][row][column] < separation <= table["values"][row][column], (key, slew, other)
                assert table["state"][row][column] == at
    # both ends of the first side state's entry of each table at the middle of the first grid, which placement keeps
    middle = FIRST_GRID[len(FIRST_GRID) // 2]
    middles = [running.solved[("nominal", key, 0, middle, constrained and middle)] for key, (related, constrained) in running.axes.items()]
    # some table's own middle lies elsewhere, so that the run tells the two apart
    assert any(related[len(related) // 2] != middle for related, _ in running.axes.values())
    assert finer == [(bisection, end) for bisection in middles for end in (bisection.passing, bisection.failing)]
    assert running.job.spent["finer step"] == 2 * len(SHAPES)


def test_straight_tables_keep_the_first_grid_and_cost_the_runs_that_a_job_is_ranked_by():
    running = constraints(SEPARATIONS | WIDTHS)
    tables = running.run()["nominal"]
    assert all(running.axes[key] == (FIRST_GRID, None if key[0] == PULSE else FIRST_GRID) for key in SHAPES)
    assert all(len(table["values"]) == (1 if table["timing_type"] == PULSE else len(FIRST_GRID)) for table in tables)
    assert running.job.spent["constraints"] == sequential.runs(DFRTP, KIT.grid)


# The index values follow the larger width of a clock's rising pulse in either order of its side states.
@pytest.mark.parametrize("order", [1, -1])
def test_index_values_are_added_where_the_estimate_asks_and_written_with_each_table(order):
    running, tables, _ = ran(order)
    # bent along the related slew in the last interval alone
    related, constrained = running.axes[(SETUP, "D", "rise")]
    assert added(related) and all(FIRST_GRID[-2] < value < FIRST_GRID[-1] for value in added(related)) and constrained == FIRST_GRID
    related, constrained = running.axes[(HOLD, "D", "fall")]
    assert related == FIRST_GRID and added(constrained)
    assert all(added(axis) for axis in running.axes[(SETUP, "D", "fall")])
    for key in [(HOLD, "D", "rise"), (RECOVERY, "RESET_B", "rise"), (REMOVAL, "RESET_B", "rise")]:
        assert running.axes[key] == (FIRST_GRID, FIRST_GRID)
    # a pulse table along its one axis
    related, constrained = running.axes[(PULSE, "CLK", "rise")]
    assert constrained is None and added(related) and all(FIRST_GRID[-2] < value < FIRST_GRID[-1] for value in added(related))
    assert running.axes[(PULSE, "CLK", "fall")] == running.axes[(PULSE, "RESET_B", "fall")] == (FIRST_GRID, None)

    for table in tables:
        key = (table["timing_type"], table["pin"], table["edge"])
        related, constrained = running.axes[key]
        assert set(FIRST_GRID) <= set(related) and related == sorted(related) and len(related) <= sequential.MOST
        if constrained is None:
            assert table["index"] == {"related": related}
            assert [len(row) for row in table["values"]] == [len(related)]
            assert {(name[3], name[4]) for name in running.solved if name[1] == key} == {(slew, None) for slew in related}
        else:
            assert table["index"] == {"related": related, "constrained": constrained} and len(constrained) <= sequential.MOST
            assert [len(row) for row in table["values"]] == [len(constrained)] * len(related)
            assert {(name[3], name[4]) for name in running.solved if name[1] == key} == set(itertools.product(related, constrained))


# Setup of a falling D asks for two parts of the last interval of each axis, and in the next round for two parts of the
# upper of them. A limit of five keeps the first grid, six takes the first split alone and seven both.
@pytest.mark.parametrize("most, axis", [
    (5, FIRST_GRID),
    (6, sorted(FIRST_GRID + grid.subdivide(FIRST_GRID[3], FIRST_GRID[4], 2))),
    (7, sorted(FIRST_GRID + grid.subdivide(FIRST_GRID[3], FIRST_GRID[4], 2) + grid.subdivide(grid.subdivide(FIRST_GRID[3], FIRST_GRID[4], 2)[0], FIRST_GRID[4], 2))),
])
def test_index_values_keep_the_count_limit(most, axis):
    key = (SETUP, "D", "fall")
    running = constraints(BENT, keys=[key], most=most)
    table, = running.run()["nominal"]
    assert running.axes[key] == (axis, axis)
    assert table["index"] == {"related": axis, "constrained": axis}


def test_corners_bisect_only_the_ends_of_the_first_grid():
    running = constraints(BENT | BENT_WIDTHS)
    running.corners = True
    assert running.run() is None
    ends = {FIRST_GRID[0], FIRST_GRID[-1]}
    assert {name[3] for name in running.solved} == ends and {name[4] for name in running.solved} == ends | {None}
    assert len(running.solved) == sum(len(members) * (2 if key[0] == PULSE else 4) for key, members in SHAPES.items())
    assert all(bisection.halvings == HALVINGS for bisection in running.solved.values())


def walked(shape, true, guess=None, margin=None):
    """The separations that one bisection runs on a flip-flop whose verdict changes at true, and the bisection. A run in
    which Q moves to the new level gives its delay, DELAY plus a picosecond for each run before it."""
    low, high = sequential.PULSES if shape.timing_type == PULSE else sequential.BRACKET
    bisection = sequential.Bisection(shape, FIRST_GRID[0], FIRST_GRID[0], low, high, guess=guess, margin=margin)
    walk = constraints(SEPARATIONS | WIDTHS).walk(bisection)
    separations = [next(walk)]
    while True:
        passes = separations[-1] >= true
        try:
            separations.append(walk.send((passes, DELAY + (len(separations) - 1) * 1e-12 if passes == shape.reach else None)))
        except StopIteration:
            return separations, bisection


# every reaching and keeping shape of a table, and a pulse
WALKED = [SETUP_RISE, HOLD_RISE, SHAPES[(HOLD, "D", "rise")][1], SHAPES[(RECOVERY, "RESET_B", "rise")][0],
          SHAPES[(REMOVAL, "RESET_B", "rise")][0], SHAPES[(PULSE, "CLK", "fall")][1]]


@pytest.mark.parametrize("shape", WALKED, ids=lambda shape: f"{shape.timing_type}-{shape.reach}")
def test_walk_without_a_guess_runs_the_end_that_moves_q_first_then_the_other_and_every_halving(shape):
    low, high = sequential.PULSES if shape.timing_type == PULSE else sequential.BRACKET
    separations, bisection = walked(shape, 123.4e-12)
    # a reaching shape moves Q at its passing end, a keeping one at its failing end
    assert separations[:2] == ([high, low] if shape.reach else [low, high])
    assert len(separations) == 2 + HALVINGS and bisection.halvings == HALVINGS
    assert bisection.settled == DELAY
    assert bisection.failing < 123.4e-12 <= bisection.passing


# A margin of 64 last intervals makes a bracket of 128, which seven halvings bring to one. Each widening doubles the
# bracket and adds a halving.
@pytest.mark.parametrize("offset, narrow, halvings", [
    (0.3, [-1, 1], 7),
    (-0.3, [-1, 1], 7),
    (3.3, [-1, 1, 5], 8),
    (-3.3, [-1, -5], 8),
    (7.3, [-1, 1, 5, 13], 9),
    (-9.3, [-1, -5, -13], 9),
])
@pytest.mark.parametrize("shape", [SETUP_RISE, HOLD_RISE], ids=["reaching", "keeping"])
def test_walk_from_a_guess_widens_outward_until_its_ends_straddle_and_halves_to_the_last_interval(shape, offset, narrow, halvings):
    guess, margin = 100e-12, 64 * INTERVAL
    true = guess + offset * margin
    separations, bisection = walked(shape, true, guess, margin)
    assert separations[0] == (sequential.BRACKET[1] if shape.reach else sequential.BRACKET[0])
    assert separations[1:1 + len(narrow)] == pytest.approx([guess + step * margin for step in narrow], abs=1e-18)
    assert len(separations) == 1 + len(narrow) + halvings and bisection.halvings == halvings
    assert bisection.failing < true <= bisection.passing
    assert bisection.passing - bisection.failing <= INTERVAL * (1 + 1e-9)
    assert bisection.settled == DELAY


def test_walk_from_a_guess_near_the_end_that_moves_q_does_not_run_it_again():
    high = sequential.BRACKET[1]
    separations, bisection = walked(SETUP_RISE, 1.999e-9, 1.95e-9, 8e-12)
    # the passing end widens from 1.958 to 1.99 ns and then to the whole bracket's, which has already passed
    assert separations[:4] == pytest.approx([high, 1.942e-9, 1.958e-9, 1.99e-9], abs=1e-18)
    assert separations.count(high) == 1 and all(separation > 1.99e-9 for separation in separations[4:])
    assert bisection.failing < 1.999e-9 <= bisection.passing <= high


# A margin of 8 ps around a guess 5 ps inside the whole bracket ends 3 ps outside it, and is kept at its end. The
# settled end has run already where the narrow end falls on it.
@pytest.mark.parametrize("shape, guess, true, narrow", [
    (SETUP_RISE, -1.995e-9, -1.99e-9, [-2e-9, -1.987e-9]),
    (HOLD_RISE, 1.995e-9, 1.99e-9, [1.987e-9, 2e-9]),
    (SETUP_RISE, 1.995e-9, 1.99e-9, [1.987e-9]),
    (HOLD_RISE, -1.995e-9, -1.99e-9, [-1.987e-9]),
])
def test_walk_keeps_its_narrow_bracket_inside_the_whole_bracket(shape, guess, true, narrow):
    separations, bisection = walked(shape, true, guess, 8e-12)
    assert separations[1:1 + len(narrow)] == pytest.approx(narrow, abs=1e-18)
    assert all(-2e-9 <= separation <= 2e-9 for separation in separations) and separations.count(separations[0]) == 1
    assert bisection.failing < true <= bisection.passing


# The failing end widens down to the whole bracket's and still passes, or the passing end widens up to it and still
# fails. Just inside the bracket the widening straddles at its end.
@pytest.mark.parametrize("shape, guess, true, end", [
    (SETUP_RISE, -1.99e-9, -2e-9 - 1e-13, "failing end passes"),
    (SETUP_RISE, -1.99e-9, -2e-9 + 1e-13, None),
    (HOLD_RISE, -1.99e-9, -2e-9 + 1e-13, None),
    (HOLD_RISE, 1.99e-9, 2e-9 + 1e-13, "passing end fails"),
    (HOLD_RISE, 1.99e-9, 2e-9 - 1e-13, None),
    (SETUP_RISE, 1.99e-9, 2e-9 - 1e-13, None),
])
def test_walk_that_widens_to_the_whole_bracket_fails_unless_it_straddles_there(shape, guess, true, end):
    if end is None:
        _, bisection = walked(shape, true, guess, 8e-12)
        assert bisection.failing < true <= bisection.passing
        return
    with pytest.raises(Failure, match=re.escape(f"related slew 0.01 ns, constrained slew 0.01 ns, {sequential.when(shape)}: the bracket -2 "
                                                f"to 2 ns does not straddle the criterion; its {end}")):
        walked(shape, true, guess, 8e-12)


@pytest.mark.parametrize("shape, true, message", [
    (HOLD_RISE, -2.5e-9, "the bracket -2 to 2 ns does not straddle the criterion; its failing end passes"),
    (SHAPES[(REMOVAL, "RESET_B", "rise")][0], -2.5e-9, "the bracket -2 to 2 ns does not straddle the criterion; its failing end passes"),
    (SETUP_RISE, 2.5e-9, "the bracket -2 to 2 ns does not straddle the criterion; its passing end fails"),
])
@pytest.mark.parametrize("guess", [None, 0.0])
def test_walk_whose_first_end_does_not_move_q_fails(shape, true, message, guess):
    with pytest.raises(Failure, match=re.escape(message)):
        walked(shape, true, guess, None if guess is None else 8e-12)


@pytest.mark.parametrize("shape", [SETUP_RISE, HOLD_RISE], ids=["reaching", "keeping"])
def test_walk_whose_first_end_gives_no_delay_fails(shape):
    walk = constraints(SEPARATIONS | WIDTHS).walk(sequential.Bisection(shape, FIRST_GRID[0], FIRST_GRID[0], *sequential.BRACKET))
    next(walk)
    with pytest.raises(Failure, match="no end of the bracket stored the new level, so there is no settled delay"):
        walk.send((shape.reach, None))


# NARROW arc bounds at the guess, each 5 % of it above 40 ps and 2 ps below
@pytest.mark.parametrize("guess, bound", [(100e-12, 5e-12), (-41e-12, 2.05e-12), (-39e-12, 2e-12), (10e-12, 2e-12)])
def test_solve_brackets_a_guess_by_narrow_arc_bounds(guess, bound):
    key = (SETUP, "D", "rise")
    running = constraints(SEPARATIONS | {key: guess + 1.23e-12}, keys=[key])
    name = ("nominal", key, 0, FIRST_GRID[1], FIRST_GRID[2])
    running.solve([(key, FIRST_GRID[1], FIRST_GRID[2])], {name: guess})
    bisection = running.solved[name]
    assert (bisection.guess, bisection.margin) == (guess, pytest.approx(sequential.NARROW * bound, rel=1e-12, abs=0))
    assert bisection.failing < guess + 1.23e-12 <= bisection.passing
    # the settled end, the two narrow ends and the halvings of the narrow bracket down to its resolution
    assert bisection.resolution == pytest.approx(sequential.RESOLUTION * bound, rel=1e-12, abs=0)
    halvings = math.ceil(math.log2(2 * sequential.NARROW * bound / max(INTERVAL, sequential.RESOLUTION * bound)) - 1e-9)
    assert running.job.spent["constraints"] == 3 + halvings == 3 + bisection.halvings


def test_solve_shares_each_send_among_its_bisections_and_solves_a_point_once():
    key = (HOLD, "D", "rise")
    running = constraints(SEPARATIONS, keys=[key])
    sent = []
    send = running.job.send_each
    running.job.send_each = lambda texts: sent.append(texts["nominal"].count("destroy all")) or send(texts)
    points = [(key, related, FIRST_GRID[0]) for related in FIRST_GRID[:3]]
    running.solve(points)
    # three points of two side states each, one send for every run of a bisection
    assert sent == [6] * (2 + HALVINGS)
    running.solve(points)
    assert len(sent) == 2 + HALVINGS and len(running.solved) == 6


class Answers:
    """Constraints whose solved answers are given, for a Table to read, recording what it asks to solve."""

    def __init__(self, answers):
        self.answers, self.asked = answers, []
        self.job = types.SimpleNamespace(variants=["nominal"])
        self.shapes = SHAPES

    def answer(self, variant, key, at, related, constrained=None):
        return self.answers[(at, related, constrained)]

    def solve(self, points, guesses):
        self.asked.append((points, guesses))


ROWS, COLUMNS = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0, 100.0]
LATTICE = [[1.0, 2.0, 3.0, 4.0],
           [5.0, 7.0, 11.0, 13.0],
           [17.0, 19.0, 23.0, 29.0]]


# Worked by hand from the four entries around each point, with u the share along the related slew and v along the
# constrained one; the second side state's lattice is ten times the first's.
@pytest.mark.parametrize("related, constrained, value", [
    # last interval of both axes, u 0.75, v 0.2: 0.25*0.8*11 + 0.75*0.8*23 + 0.25*0.2*13 + 0.75*0.2*29
    (3.5, 60.0, 21.0),
    # first interval of both, u 0.5, v 0.2: 0.5*0.8*1 + 0.5*0.8*5 + 0.5*0.2*2 + 0.5*0.2*7
    (1.5, 12.0, 3.3),
    # last related interval, first constrained one, u 0.25, v 0.5: 0.75*0.5*5 + 0.25*0.5*17 + 0.75*0.5*7 + 0.25*0.5*19
    (2.5, 15.0, 9.0),
    # on the lattice
    (2.0, 50.0, 11.0),
])
def test_table_guesses_a_point_by_bilinear_interpolation_of_the_last_grid(related, constrained, value):
    key = (HOLD, "D", "rise")
    found = Answers({(at, row, column): 10 ** at * LATTICE[i][j]
                     for at in (0, 1) for i, row in enumerate(ROWS) for j, column in enumerate(COLUMNS)})
    table = sequential.Table(found, key)
    table.run(list(itertools.product(ROWS, COLUMNS)), "grid")
    table.run([(related, constrained)], "grid")
    (points, guesses), (_, later) = found.asked
    # the first grid has nothing to guess from
    assert points == [(key, row, column) for row, column in itertools.product(ROWS, COLUMNS)] and guesses == {}
    assert later.keys() == {("nominal", key, at, related, constrained) for at in (0, 1)}
    assert later[("nominal", key, 0, related, constrained)] == pytest.approx(value, rel=1e-12)
    assert later[("nominal", key, 1, related, constrained)] == pytest.approx(10 * value, rel=1e-12)


def test_table_guesses_from_its_last_grid():
    # r^2 + c read at r = 3 between 1 and 4 gives 11 + c, between 2 and 4 gives 10 + c
    key = (SETUP, "D", "rise")
    found = Answers({(0, row, column): row * row + column for row in (1.0, 2.0, 4.0) for column in (10.0, 100.0)})
    table = sequential.Table(found, key)
    table.run(list(itertools.product([1.0, 4.0], [10.0, 100.0])), "grid")
    table.run([(3.0, 10.0)], "centres")
    table.run(list(itertools.product([1.0, 2.0, 4.0], [10.0, 100.0])), "grid")
    table.run([(3.0, 10.0)], "centres")
    assert [guesses[("nominal", key, 0, 3.0, 10.0)] for _, guesses in (found.asked[1], found.asked[3])] == pytest.approx([21.0, 20.0])


# the first side state's widths 5, 7 and 13, the second's 17, 11 and 2
@pytest.mark.parametrize("slew, widths", [(1.5, (6.0, 14.0)), (3.0, (10.0, 6.5)), (3.5, (11.5, 4.25)), (2.0, (7.0, 11.0))])
def test_table_guesses_a_pulse_width_linearly_along_its_slew(slew, widths):
    key = (PULSE, "CLK", "rise")
    found = Answers({(at, row, None): value for at, values in enumerate(([5.0, 7.0, 13.0], [17.0, 11.0, 2.0]))
                     for row, value in zip(ROWS, values)})
    table = sequential.Table(found, key)
    table.run(ROWS, "grid")
    table.run([slew], "grid")
    (points, guesses), (_, later) = found.asked
    assert points == [(key, row, None) for row in ROWS] and guesses == {}
    assert [later[("nominal", key, at, slew, None)] for at in (0, 1)] == pytest.approx(widths, rel=1e-12)


@pytest.mark.parametrize("key, true, message", [
    ((SETUP, "D", "rise"), 2.5e-9, "the bracket -2 to 2 ns does not straddle the criterion; its passing end fails"),
    ((SETUP, "D", "rise"), -2.5e-9, "the bracket -2 to 2 ns does not straddle the criterion; its failing end passes"),
    ((HOLD, "D", "fall"), 2.5e-9, "the bracket -2 to 2 ns does not straddle the criterion; its passing end fails"),
    ((PULSE, "CLK", "rise"), (450e-12, 4.5e-9), "the bracket 0 to 4 ns does not straddle the criterion; its passing end fails"),
])
def test_bracket_that_does_not_straddle_fails(key, true, message):
    with pytest.raises(Failure, match=re.escape(message)):
        constraints(SEPARATIONS | WIDTHS | {key: true}, keys=[key]).run()


@pytest.mark.parametrize("key", [(SETUP, "D", "fall"), (PULSE, "CLK", "fall")])
@pytest.mark.parametrize("shift, end", [(1e-12, "passing end of the bisection .* fails"), (-1e-12, "failing end of the bisection .* passes")])
def test_finer_step_that_flips_an_end_fails_the_job(key, shift, end):
    with pytest.raises(Failure, match=f"at a tenth of the time step the {end}"):
        constraints(SEPARATIONS | WIDTHS, shift, [key]).run()


def test_toggles_of_the_clock_find_the_data_pin_at_the_stored_level():
    found = sequential.toggle_states(FLOP, "CLK")
    assert {edge: [(old, dict(levels)) for old, levels in members] for edge, members in found.items()} == {
        "rise": [(0, {"CLK": 0, "D": 0, "RESET_B": 1}), (1, {"CLK": 0, "D": 1, "RESET_B": 1})],
        "fall": [(0, {"CLK": 1, "D": 0, "RESET_B": 1}), (1, {"CLK": 1, "D": 1, "RESET_B": 1})]}


@pytest.mark.parametrize("cell", [DFRTP, RESET])
def test_toggles_of_the_clear_find_a_zero_stored(cell):
    flop = states.register(cell)
    found = sequential.toggle_states(flop, flop.clear)
    for edge, before in (("rise", 0), ("fall", 1)):
        assert {old for old, _ in found[edge]} == {0}
        assert sorted((levels["CLK"], levels["D"]) for levels in (dict(levels) for _, levels in found[edge])) == [(0, 0), (0, 1), (1, 0), (1, 1)]
        assert {dict(levels)[flop.clear] for _, levels in found[edge]} == {before}


@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_toggles_store_no_one_while_cleared_and_repeat_no_state(pin):
    found = sequential.toggle_states(FLOP, pin)
    for edge, members in found.items():
        assert len(set(members)) == len(members)
        assert not [old for old, levels in members if old and dict(levels)["RESET_B"] == 0]
        assert {dict(levels)[pin] for _, levels in members} == {0 if edge == "rise" else 1}
    assert len(found["rise"]) == len(found["fall"]) == {"CLK": 2, "D": 4, "RESET_B": 4}[pin]


def assert_run_starts_at_rest(job, text, old, levels, pin, slew):
    """A run chooses the circuit of its state, its sources stand at the state's levels from the start, and pin alone
    moves, its ramp starting at the lead."""
    edge = "fall" if levels[pin] else "rise"
    assert text.splitlines()[0] == job.stored.circuit(old, levels)
    expected = {name: [(0.0, level), (1.0, level)] for name, level in levels.items()}
    end = pytest.approx(characterise.LEAD + CONVENTIONS.ramp(slew, edge), abs=1e-18)
    expected[pin] = [(0.0, levels[pin]), (pytest.approx(characterise.LEAD, abs=1e-18), levels[pin]), (end, 1 - levels[pin]),
                     (1.0, 1 - levels[pin])]
    assert sources(text) == expected


def blocks_job():
    job = types.SimpleNamespace(cell=DFRTP, conventions=CONVENTIONS, settings=KIT.grid, vdd=VDD, lead=characterise.Job.lead,
                                steps=characterise.STEPS, inner=[])
    job.stored = numbered(sequential.Stored(job))
    return job


@pytest.mark.parametrize("member", states.clocked(DFRTP), ids=lambda member: f"{member.pin}-{member.when}")
def test_arc_runs_start_from_their_stored_state_and_move_at_the_lead(member):
    job = blocks_job()
    edge = member.edges[0]
    text = sequential.arc_block(job, "a0", member, edge, 100e-12, LOAD, 3e-9)
    assert_run_starts_at_rest(job, text, 0 if edge == "rise" else 1, {"CLK": 0, "RESET_B": 1} | dict(member.state), member.pin, 100e-12)


@pytest.mark.parametrize("pin", DFRTP.inputs)
def test_toggle_runs_start_from_their_stored_state_and_move_at_the_lead(pin):
    job = blocks_job()
    for edge, members in sequential.toggle_states(FLOP, pin).items():
        for old, levels in members:
            text, span = sequential.toggle_block(job, "t0", pin, old, levels, 100e-12, LOAD)
            assert_run_starts_at_rest(job, text, old, dict(levels), pin, 100e-12)
            assert span == pytest.approx(CONVENTIONS.ramp(100e-12, edge) + sequential.TOGGLE_TAIL)


# a made-up flip-flop whose net a stands at the stored level, net b at the other rail and net c half-way between
NETS = ["a", "b", "c"]
STATES = sequential.Stored(types.SimpleNamespace(cell=DFRTP)).states
ONE = STATES.index((1, {"CLK": 0, "D": 0, "RESET_B": 1}))
ZERO = STATES.index((0, {"CLK": 1, "D": 1, "RESET_B": 1}))
# the power of state at's operating point is (at + 1) pW and SLOPE watts a siemens of gmin
SLOPE = 100.0
# the largest move of a level, in volts
LIMIT = sequential.MOVE * VDD


def captured(waves):
    """The level that the made-up flip-flop, with its clear active low, stores at the end of its sources."""
    times = sorted({time for points in waves.values() for time, _ in points})

    def level(pin, time):
        return [share for at, share in waves[pin] if at <= time][-1]

    stored = 0
    for before, time in zip(times, times[1:]):
        if level("RESET_B", time) < 0.5:
            stored = 0
        elif level("CLK", before) < 0.5 <= level("CLK", time):
            stored = round(level("D", before))
    return stored


class Simulator:
    """ngspice on the made-up flip-flop in each variant's session folder. A setting run stores what its clock captures,
    and setcirc chooses the circuits that source loaded, numbered from the newest. A circuit stands at its nodesets with
    Q at net a. wrong maps (variant, name) to a value that replaces a printed one, or to None that leaves it out."""

    def __init__(self, sessions):
        self.sessions = sessions
        self.circuits = {variant: ["deck.sp"] for variant in sessions}
        self.wrong = {}

    def __call__(self, variant, text):
        folder = self.sessions[variant].folder
        values, waves, lets, gmin = {}, {}, {}, 1e-12
        for line in text.splitlines():
            if line.startswith("alter"):
                waves |= sources(line)
            elif match := re.match(r"meas tran (s\d+)_stored ", line):
                values[f"{match[1]}_stored"] = captured(waves) * VDD
            elif match := re.match(r"meas tran (s\d+_net\d+) find v\(xdut\.(\w+)\)", line):
                stored = captured(waves)
                values[match[1]] = {"a": stored, "b": 1 - stored, "c": 0.5}[match[2]] * VDD
            elif match := re.match(r"source (\S+)$", line):
                self.circuits[variant].append(match[1])
            elif match := re.match(r"setcirc (\d+)$", line):
                circuit = self.circuits[variant][-int(match[1])]
                deck = (folder / circuit).read_text()
                nodes = {net: float(value) for net, value in re.findall(r"(?m)^\.nodeset v\(xdut\.(\w+)\)=(\S+)$", deck)}
            elif match := re.match(r"option gmin=(\S+)", line):
                gmin = float(match[1])
            elif match := re.match(r"let (\w+) = v\((?:xdut\.)?(\w+)\)$", line):
                lets[match[1]] = nodes["a" if match[2] == "q" else match[2]]
            elif match := re.match(r"let (\w+_power) = ", line):
                lets[match[1]] = (int(re.fullmatch(r"state(\d+)\.sp", circuit)[1]) + 1) * 1e-12 + SLOPE * gmin
            elif match := re.match(r"print (\w+)$", line):
                values[match[1]] = lets[match[1]]
        for (where, name), value in self.wrong.items():
            if where == variant and name in values:
                values[name] = value
        return {name: value for name, value in values.items() if value is not None}


def stored_job(tmp_path, deck=DECK):
    sessions = {}
    for variant in ("nominal", "mulu0"):
        folder = tmp_path / variant
        folder.mkdir()
        (folder / "deck.sp").write_text(deck)
        sessions[variant] = types.SimpleNamespace(folder=folder)
    job = types.SimpleNamespace(cell=DFRTP, conventions=CONVENTIONS, settings=KIT.grid, vdd=VDD, nets=NETS, steps=characterise.STEPS,
                                transients=0, spent={}, sessions=sessions, simulator=Simulator(sessions))
    job.send = lambda text: {variant: job.simulator(variant, text) for variant in sessions}
    job.send_each = lambda texts: {variant: job.simulator(variant, text) for variant, text in texts.items()}
    return job


def test_prepare_writes_and_loads_a_circuit_of_every_state(tmp_path):
    job = stored_job(tmp_path)
    stored = sequential.Stored(job).prepare()
    assert len(stored.states) == 12
    assert job.transients == job.spent["stored states"] == 12
    for variant, session in job.sessions.items():
        assert job.simulator.circuits[variant] == ["deck.sp"] + [f"state{at}.sp" for at in range(12)]
        for at, (old, levels) in enumerate(stored.states):
            lines = (session.folder / f"state{at}.sp").read_text().splitlines()
            assert [line for line in lines if line.startswith("v")] == ["vvpwr vpwr 0 1.8", "vvgnd vgnd 0 0"] + [
                f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level * VDD:g} 1 {level * VDD:g})" for pin, level in levels.items()]
            # c stands between the rails, so it also starts at its voltage
            assert lines[-5:] == [f".nodeset v(xdut.a)={old * VDD:g}", f".nodeset v(xdut.b)={(1 - old) * VDD:g}", ".nodeset v(xdut.c)=0.9",
                                  ".ic v(xdut.c)=0.9", ".end"]
            assert stored.circuit(old, levels) == f"setcirc {12 - at}"


@pytest.mark.parametrize("value, held", [
    (0.0, False), (VDD, False), (sequential.RAILED * VDD - 1e-6, False), (sequential.RAILED * VDD + 1e-6, True),
    ((1 - sequential.RAILED) * VDD + 1e-6, False), ((1 - sequential.RAILED) * VDD - 1e-6, True),
    (-sequential.RAILED * VDD + 1e-6, False), (-sequential.RAILED * VDD - 1e-6, True),
    ((1 + sequential.RAILED) * VDD - 1e-6, False), ((1 + sequential.RAILED) * VDD + 1e-6, True)])
def test_a_net_that_the_setting_left_off_both_rails_starts_at_its_voltage(value, held):
    lines = sequential.starting(["A_651_413#"], {"s3_net0": value}, 3, VDD)
    assert lines[0] == f".nodeset v(xdut.a_651_413#)={value:.6g}"
    assert lines[1:] == ([f".ic v(xdut.a_651_413#)={value:.6g}"] if held else [])


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_net_without_a_voltage_from_its_setting_run_fails(value):
    with pytest.raises(Failure, match="the setting run of stored state 3 gave no voltage of net b"):
        sequential.starting(["a", "b"], {"s3_net0": 0.0} | ({} if value is None else {"s3_net1": value}), 3, VDD)


def test_circuits_are_numbered_from_the_newest(tmp_path):
    stored = sequential.Stored(stored_job(tmp_path))
    stored.states = stored.states[:3]
    with pytest.raises(Failure, match="no circuit stores 0 with CLK 0, D 0, RESET_B 0"):
        stored.circuit(0, {"CLK": 0, "D": 0, "RESET_B": 0})
    stored.prepare()
    assert [stored.circuit(old, levels) for old, levels in stored.states] == ["setcirc 3", "setcirc 2", "setcirc 1"]
    with pytest.raises(Failure, match="no circuit stores 0 with CLK 0, D 1, RESET_B 0"):
        stored.circuit(*STATES[3])
    with pytest.raises(Failure, match="no circuit stores 1 with CLK 0, D 0, RESET_B 0"):
        stored.circuit(1, {"CLK": 0, "D": 0, "RESET_B": 0})


SETTING = "the setting run of state {} did not store its level"
CIRCUIT = "the circuit of state {} does not store its level"
STANDS = "at the operating point of state {} net {} stands at"
NO_NET = "the setting run of stored state {} gave no voltage of net {}"
RAILED = sequential.RAILED * VDD


@pytest.mark.parametrize("wrong, message", [
    ({f"s{ONE}_stored": VDD - LIMIT + 1e-6}, None),
    ({f"s{ONE}_stored": VDD - LIMIT - 1e-6}, SETTING.format("!CLK&!D&RESET_B&Q")),
    ({f"s{ZERO}_stored": LIMIT - 1e-6}, None),
    ({f"s{ZERO}_stored": LIMIT + 1e-6}, SETTING.format("CLK&D&RESET_B&!Q")),
    ({f"s{ZERO}_stored": None}, SETTING.format("CLK&D&RESET_B&!Q")),
    ({f"s{ZERO}_stored": math.nan}, SETTING.format("CLK&D&RESET_B&!Q")),
    ({f"c{ONE}_stored": VDD - LIMIT + 1e-6}, None),
    ({f"c{ONE}_stored": VDD - LIMIT - 1e-6}, CIRCUIT.format("!CLK&!D&RESET_B&Q")),
    ({f"c{ZERO}_stored": LIMIT - 1e-6}, None),
    ({f"c{ZERO}_stored": LIMIT + 1e-6}, CIRCUIT.format("CLK&D&RESET_B&!Q")),
    ({f"c{ZERO}_stored": None}, CIRCUIT.format("CLK&D&RESET_B&!Q")),
    # net b stands at the rail that Q does not, net c half-way between
    ({f"c{ONE}_net1": LIMIT - 1e-6}, None),
    ({f"c{ONE}_net1": LIMIT + 1e-6}, STANDS.format("!CLK&!D&RESET_B&Q", "b")),
    ({f"c{ZERO}_net1": VDD - LIMIT + 1e-6}, None),
    ({f"c{ZERO}_net1": VDD - LIMIT - 1e-6}, STANDS.format("CLK&D&RESET_B&!Q", "b")),
    ({f"s{ZERO}_net1": VDD - RAILED + 1e-6, f"c{ZERO}_net1": VDD - RAILED - LIMIT - 1e-6}, STANDS.format("CLK&D&RESET_B&!Q", "b")),
    ({f"s{ZERO}_net1": VDD - RAILED - 1e-6, f"c{ZERO}_net1": VDD / 2}, None),
    # a net that an edge kicked below ground, as dfrtp_1's a_639_47# at 100 C, creeps back and is not compared
    ({f"s{ZERO}_net1": -0.179, f"c{ZERO}_net1": 0.037}, None),
    ({f"c{ZERO}_net2": 0.1}, None),
    ({f"c{ONE}_net2": 1.7}, None),
    ({f"c{ZERO}_net2": None}, STANDS.format("CLK&D&RESET_B&!Q", "c")),
    ({f"c{ZERO}_net2": math.nan}, STANDS.format("CLK&D&RESET_B&!Q", "c")),
    ({f"s{ZERO}_net2": None}, NO_NET.format(ZERO, "c")),
    ({f"s{ZERO}_net0": math.inf}, NO_NET.format(ZERO, "a")),
])
def test_prepare_checks_each_setting_run_and_operating_point(tmp_path, wrong, message):
    job = stored_job(tmp_path)
    job.simulator.wrong = {("mulu0", name): value for name, value in wrong.items()}
    if message is None:
        sequential.Stored(job).prepare()
        return
    with pytest.raises(Failure, match=re.escape(message)):
        sequential.Stored(job).prepare()


def test_prepare_fails_where_the_operating_point_gives_q_as_nan(tmp_path):
    job = stored_job(tmp_path)
    job.simulator.wrong = {("mulu0", f"c{ZERO}_stored"): math.nan}
    with pytest.raises(Failure, match=re.escape(CIRCUIT.format("CLK&D&RESET_B&!Q"))):
        sequential.Stored(job).prepare()


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("vd d 0 pwl(0 0 1 0)\n", ""), "holds the source line 'vd d 0 pwl(0 0 1 0)' 0 times, not once"),
    (DECK.replace("vd d 0 pwl(0 0 1 0)\n", "vd d 0 pwl(0 0 1 0)\n" * 2), "holds the source line 'vd d 0 pwl(0 0 1 0)' 2 times, not once"),
])
def test_prepare_fails_on_a_deck_without_one_source_line_for_each_input(tmp_path, deck, message):
    with pytest.raises(Failure, match=re.escape(message)):
        sequential.Stored(stored_job(tmp_path, deck)).prepare()


def test_prepare_fails_on_a_deck_without_an_end(tmp_path):
    with pytest.raises(Failure):
        sequential.Stored(stored_job(tmp_path, DECK.replace(".end\n", ""))).prepare()


def test_leakage_of_each_state_is_its_power_taken_to_zero_gmin(tmp_path):
    job = stored_job(tmp_path)
    found = sequential.Stored(job).prepare().leakage()
    for variant in job.sessions:
        assert [entry["power"] for entry in found[variant]] == pytest.approx([(at + 1) * 1e-12 for at in range(12)], rel=1e-9)
        assert [entry["when"] for entry in found[variant]][ONE] == "!CLK&!D&RESET_B&Q"


LOST = "the operating point of state {} lost its stored level"
NO_FIGURE = "no leakage figure for state {}"


@pytest.mark.parametrize("step", range(len(sequential.GMINS)))
@pytest.mark.parametrize("key, value, message", [
    (f"l{ONE}_{{}}_stored", VDD - LIMIT + 1e-6, None),
    (f"l{ONE}_{{}}_stored", VDD - LIMIT - 1e-6, LOST.format("!CLK&!D&RESET_B&Q")),
    (f"l{ZERO}_{{}}_stored", LIMIT - 1e-6, None),
    (f"l{ZERO}_{{}}_stored", LIMIT + 1e-6, LOST.format("CLK&D&RESET_B&!Q")),
    (f"l{ZERO}_{{}}_stored", None, NO_FIGURE.format("CLK&D&RESET_B&!Q")),
    (f"l{ZERO}_{{}}_power", None, NO_FIGURE.format("CLK&D&RESET_B&!Q")),
    (f"l{ZERO}_{{}}_power", math.nan, NO_FIGURE.format("CLK&D&RESET_B&!Q")),
])
def test_leakage_fails_where_an_operating_point_loses_its_level_or_its_figure(tmp_path, step, key, value, message):
    job = stored_job(tmp_path)
    stored = sequential.Stored(job).prepare()
    job.simulator.wrong = {("mulu0", key.format(step)): value}
    if message is None:
        assert stored.leakage()["mulu0"][ONE]["power"] == pytest.approx((ONE + 1) * 1e-12, rel=1e-9)
        return
    with pytest.raises(Failure, match=re.escape(f"dfrtp_1 mulu0: {message}")):
        stored.leakage()


@pytest.mark.parametrize("conductances, powers", [((1e-14, 1e-13), (2.1e-12, 3e-12)), ((1e-13, 1e-14), (3e-12, 2.1e-12))])
def test_extrapolated_is_the_power_at_zero_on_the_line_through_both_points(conductances, powers):
    assert sequential.extrapolated(conductances, powers) == pytest.approx(2e-12, rel=1e-12)


@pytest.mark.parametrize("conductances, powers", [((1e-14,), (2.1e-12,)), ((1e-14, 1e-14), (2.1e-12, 3e-12))])
def test_extrapolated_fails_without_two_distinct_conductances(conductances, powers):
    with pytest.raises(Failure):
        sequential.extrapolated(conductances, powers)


def built():
    """The library, corner, deck and internal nets of the built hd dfrtp_1 nominal at tt_025."""
    library = KIT.library("hd")
    corner = kits.corners("hd")["tt_025"]
    netlist = BUILD / "netlists" / "hd" / "nominal" / f"{library.full('dfrtp_1')}.spice"
    assert netlist.is_file(), f"{netlist} is missing; the flow tests read what the build wrote"
    ports = characterise.subckt_ports(netlist, library.full("dfrtp_1"))
    deck = characterise.cell_deck(library, DFRTP, "nominal", corner, netlist, ports)
    return library, corner, deck, characterise.internal_nets(netlist, library.full("dfrtp_1"), ports)


@pytest.mark.flow
def test_setup_of_dfrtp_1_passes_a_nanosecond_early_and_fails_a_nanosecond_late(tmp_path):
    library, corner, deck, nets = built()
    fastest = KIT.grid["fastest_ns"] * 1e-9

    with spice.Session(tmp_path / "run", deck) as session:
        job = characterise.Job(session, DFRTP, conventions.read(library), corner, KIT.grid, kits.arc_bound("hd"), nets=nets)
        job.stored = sequential.Stored(job).prepare()
        found = {}
        for at, separation in enumerate((1e-9, -1e-9)):
            run = sequential.Run(job, SETUP_RISE, separation, fastest, fastest)
            stop = run.last + sequential.TAIL * 1e-9
            text = sequential.constraint_block(job, f"k{at}", run, KIT.grid["lightest_pf"] * 1e-12, stop, sequential.STEP)
            found[separation] = sequential.verdict(job, SETUP_RISE, f"k{at}", job.send(text)["nominal"], None, run.timed)

    assert job.transients == len(job.stored.states) == 12
    assert found[1e-9][0] and 50e-12 < found[1e-9][1] < 1e-9
    assert found[-1e-9] == (False, None)


@pytest.mark.flow
def test_the_latch_net_that_a_capture_of_a_one_leaves_floating_starts_where_the_edges_left_it(tmp_path):
    # With D high and CLK low, a_651_413# lies between three pull-ups that are all off. Its DC operating point is its
    # leakage level, far from where a capture of a one leaves it.
    library, corner, deck, nets = built()
    number = [net.lower() for net in nets].index("a_651_413#")
    levels = {"CLK": 0, "D": 1, "RESET_B": 1}

    with spice.Session(tmp_path / "run", deck) as session:
        job = characterise.Job(session, DFRTP, conventions.read(library), corner, KIT.grid, kits.arc_bound("hd"), nets=nets)
        stored = job.stored = sequential.Stored(job).prepare()
        at = stored.states.index((1, levels))
        left = stored.ended["nominal"][f"s{at}_net{number}"]
        found = session.send("\n".join([stored.circuit(1, levels), "op", "let rest = v(xdut.a_651_413#)", "print rest",
                                        "tran 1p 20p 0 1p", "meas tran start find v(xdut.a_651_413#) at=1p"]))

    assert 0.1 * VDD < left < 0.9 * VDD
    assert abs(found["start"] - left) < 0.01
    assert abs(found["rest"] - left) > 0.3 * VDD


def written_nominal(order=1):
    """The constraint tables of the run on the bent separations as a nominal table file holds them, read back as the
    index values and entries that hooks run alone keep."""
    _, tables, _ = ran(order)
    return characterise.constraint_axes({"constraints": tables})


def test_the_nominal_constraint_tables_are_read_back_at_every_point():
    running, tables, _ = ran(1)
    found = written_nominal()
    assert set(found) == set(SHAPES)
    for table in tables:
        key = (table["timing_type"], table["pin"], table["edge"])
        related, constrained, entries = found[key]
        assert (related, constrained) == (running.axes[key][0], running.axes[key][1])
        assert len(entries) == len(related) * (1 if constrained is None else len(constrained))
        assert all(entries[point] == running.value("nominal", key, *point) for point in entries)


def test_a_file_without_constraint_tables_has_none_to_keep():
    assert characterise.constraint_axes({"arcs": []}) is None


def test_a_table_whose_rows_do_not_match_its_index_fails():
    _, tables, _ = ran(1)
    broken = [dict(table, values=table["values"][:-1]) for table in tables]
    with pytest.raises(ValueError):
        characterise.constraint_axes({"constraints": broken})


def test_hooks_alone_keep_the_nominal_index_values_and_bisect_around_the_nominal_entries():
    fixed = written_nominal()
    # the hook's separations lie 3 ps above nominal's, within the narrow bracket of every entry
    shifted = {key: (lambda *slews, value=value: tuple(one + 3e-12 for one in value(*slews)) if isinstance(value(*slews), tuple)
                     else value(*slews) + 3e-12) for key, value in bent(1).items()}
    running = constraints(shifted, fixed=fixed, variants=("mulu0",))
    tables = running.run()["mulu0"]
    for table in tables:
        key = (table["timing_type"], table["pin"], table["edge"])
        related, constrained, entries = fixed[key]
        assert running.axes[key] == (related, constrained)
        assert table["index"] == {"related": related} | ({} if constrained is None else {"constrained": constrained})
    for (_, key, at, related, constrained), bisection in running.solved.items():
        assert bisection.guess == fixed[key][2][(related, constrained)]
        assert bisection.failing < truth(shifted, key, at, related, constrained) <= bisection.passing
        assert bisection.halvings < HALVINGS


def test_hooks_alone_fail_where_the_nominal_file_lacks_a_table():
    fixed = dict(written_nominal())
    fixed.pop((PULSE, "RESET_B", "fall"))
    with pytest.raises(Failure, match="the nominal constraint tables have none for min_pulse_width RESET_B fall"):
        constraints(bent(1), fixed=fixed, variants=("mulu0",)).run()
