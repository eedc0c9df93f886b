import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from mostrain import constraints, conventions, liberty, sequential, states
from mostrain import kit as kits
from mostrain.constraints import BOUND, FIRST, MEMBERS, MIDDLE, SPACING
from mostrain.errors import Failure
from mostrain.sequential import HOLD, SETUP

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "constraints"
LIBRARY = CASES / "mostrain_hd_nominal__tt_025.lib"
BUILD = ROOT / "build"
KIT = kits.load()
DFRTP = KIT.cell("dfrtp_1")
FULL = "sky130_fd_sc_hd__dfrtp_1"
FLOP = states.register(DFRTP)
VDD = 1.8
DELAY = 340e-12
FALL = 290e-12
# the middle entries of the case library's rise_constraint tables, and the answer of the hold from a stored zero that lies
# below its sweep
TABLE = {SETUP: 76.416e-12, HOLD: -47.6074e-12}
KEPT = -55.2e-12
# the middle and the first entries of its fall_constraint tables, each at equal slews of both pins
SLEWS = {MIDDLE: 122.5e-12, FIRST: 10e-12}
FALL_TABLE = {(SETUP, MIDDLE): 146.973e-12, (HOLD, MIDDLE): -47.8516e-12, (SETUP, FIRST): 112.793e-12, (HOLD, FIRST): -32.7148e-12}
SETUP_MEMBER, KEEPING, FALLING = MEMBERS[(SETUP, "rise")][0], *MEMBERS[(HOLD, "rise")]
FALL_SETUP, FALL_KEEPING, FALL_REACHING = MEMBERS[(SETUP, "fall")][0], *MEMBERS[(HOLD, "fall")]
# the arc bound of the hd sign-off, with which the tests judge a bisected table
LIMITS = (5.0, 2e-12)
INTERVAL = (sequential.BRACKET[1] - sequential.BRACKET[0]) / 2 ** sequential.HALVINGS
# thresholds away from half the swing and a slew derate of 0.75, so that a ramp is not its slew
CONVENTIONS = conventions.Conventions(
    source="made up", time=1e-9, capacitance=1e-12, voltage=1.0, leakage=1e-9,
    input_threshold={"rise": 0.4, "fall": 0.55}, output_threshold={"rise": 0.45, "fall": 0.6},
    slew_lower={"rise": 0.2, "fall": 0.3}, slew_upper={"rise": 0.8, "fall": 0.7}, slew_derate=0.75)


def sources(block):
    """{pin: [(time, share of the supply)]} of the piecewise-linear sources that a control block sets."""
    found = {}
    for pin, text in re.findall(r"alter @v(\w+)\[pwl\] = \[ ([^\]]*) \]", block):
        numbers = [float(number) for number in text.split()]
        found[pin] = list(zip(numbers[::2], [number / VDD for number in numbers[1::2]]))
    return found


def crossing(points, after, edge="rise"):
    """The first crossing of a source through the input threshold of edge in that direction, in a segment that starts at
    or after after."""
    level = CONVENTIONS.input_threshold[edge]
    for (start, was), (end, becomes) in zip(points, points[1:]):
        if start >= after and (was < level <= becomes if edge == "rise" else was > level >= becomes):
            return start + (level - was) / (becomes - was) * (end - start)
    return None


def level_at(points, time):
    """The share of the supply at which a source stands at time."""
    for (start, was), (end, becomes) in zip(points, points[1:]):
        if start <= time <= end:
            return was if end == start else was + (becomes - was) * (time - start) / (end - start)
    return points[-1][1]


def falling(timing_type, offset):
    """{data slew: separation} of the fall_constraint entries of a table moved by offset."""
    return {SLEWS[place]: FALL_TABLE[(timing_type, place)] + offset for place in SLEWS}


class Flop:
    """Control text answered as ngspice would on a flip-flop. A clock pulse in the setting stores the level that the data
    pin then holds, and a setting without one stores the clear's zero. The data pin's level as the events begin gives the
    direction of its edge.

    From the level that the data pin leaves, its new level is taken within the settled delay where it leads the clock by
    setup or more, is kept out where it follows by kept or more, and is taken after 1.5 times the settled delay in
    between. From the other level Q moves to the level that the data pin leaves within its settled delay where the data
    pin follows by falls or more, stays where it leads by setup or more, and moves after late times the settled delay in
    between. The rising data pin takes setup, kept and falls. The falling one takes fall_setup, fall_kept and rises, each
    by the data pin's slew, with defaults just below the case library's fall_constraint entries and the kept one 8 ps
    below the hold. Q rises after DELAY and falls after FALL. Q's crossing is answered only where the control text asks
    for the edge and the threshold of Q's move."""

    def __init__(self, setup=TABLE[SETUP] - 0.1e-12, kept=KEPT, falls=TABLE[HOLD] - 0.1e-12, late=1.5, change=None,
                 fall_setup=None, fall_kept=None, rises=None):
        self.setup, self.kept, self.falls, self.late, self.change = setup, kept, falls, late, change
        self.fall_setup = fall_setup or falling(SETUP, -0.1e-12)
        self.fall_kept = fall_kept or falling(HOLD, -8e-12)
        self.rises = rises or falling(HOLD, -0.1e-12)

    def __call__(self, text):
        values = {}
        for block in text.split("destroy all")[:-1]:
            values |= self.answer(block)
        return self.change(values) if self.change else values

    def answer(self, block):
        name = re.search(r"meas tran (\w+)_clock", block)[1]
        begin = float(re.search(r" td=(\S+)", block)[1])
        waves = sources(block)
        captures = [end for (start, was), (end, becomes) in zip(waves["clk"], waves["clk"][1:]) if end < begin - 1e-12 and becomes > was]
        stored = round(level_at(waves["d"], captures[0])) if captures else 0
        edge = "fall" if level_at(waves["d"], begin) > 0.5 else "rise"
        clock, data = crossing(waves["clk"], begin - 1e-12), crossing(waves["d"], begin - 1e-12, edge)
        if edge == "rise":
            setup, kept, moves = self.setup, self.kept, self.falls
        else:
            [ramp] = [end - start for (start, was), (end, becomes) in zip(waves["d"], waves["d"][1:])
                      if start >= begin - 1e-12 and becomes != was]
            [slew] = [slew for slew in self.fall_setup if CONVENTIONS.ramp(slew, "fall") == pytest.approx(ramp, rel=1e-6)]
            setup, kept, moves = self.fall_setup[slew], self.fall_kept[slew], self.rises[slew]

        old = 0 if edge == "rise" else 1
        delays = {0: FALL, 1: DELAY}
        if stored == old:
            if clock - data >= setup:
                level, delay = 1 - old, delays[1 - old]
            elif data - clock >= kept:
                level, delay = old, None
            else:
                level, delay = 1 - old, 1.5 * delays[1 - old]
        elif data - clock >= moves:
            level, delay = old, delays[old]
        elif clock - data >= setup:
            level, delay = stored, None
        else:
            level, delay = old, self.late * delays[old]
        values = {f"{name}_clock": clock, f"{name}_data": data, f"{name}_before": stored * VDD, f"{name}_high": max(level, stored) * VDD,
                  f"{name}_low": min(level, stored) * VDD, f"{name}_final": level * VDD}
        toward = "rise" if stored == 0 else "fall"
        asked = re.search(rf"meas tran {name}_reached when v\(q\)=(\S+) {toward}=LAST\n", block)
        if delay and asked and float(asked[1]) == pytest.approx(CONVENTIONS.output_threshold[toward] * VDD, abs=1e-6):
            values[f"{name}_reached"] = clock + delay
        return values


def sweep(model=None):
    return constraints.Sweep(model or Flop(), FLOP, CONVENTIONS, VDD, 10e-12, 0.5e-15)


def swept(timing_type, table, model=None):
    """The members of one item at the middle slews and the item's verdict."""
    running = sweep(model)
    chosen = MEMBERS[(timing_type, "rise")]
    settled = {member: running.settled(member, 122.5e-12, 122.5e-12) for member in chosen if member.reaches}
    tail = constraints.TAIL * max(settled.values())
    members = [constraints.swept(member, running.run(member, table, 122.5e-12, 122.5e-12, settled.get(member), tail), settled.get(member))
               for member in chosen]
    return members, constraints.judge(table, members)


def bisected(timing_type, place=MIDDLE, model=None):
    """The members of one falling item at the slews of its entry and the item's verdict against the arc bound."""
    running, slew = sweep(model), SLEWS[place]
    chosen = MEMBERS[(timing_type, "fall")]
    settled = {member: running.settled(member, slew, slew) for member in chosen if member.reaches}
    tail = constraints.TAIL * max(settled.values())
    table = FALL_TABLE[(timing_type, place)]
    bound = constraints.arc_bound(table, LIMITS)
    members = [constraints.swept(member, running.bisect(member, table, bound, slew, slew, settled.get(member), tail), settled.get(member))
               for member in chosen]
    return members, constraints.judge(table, members, LIMITS)


def read(path=LIBRARY):
    return constraints.read_cell(path, FULL, "D", "CLK")


def test_the_middle_entries_and_the_stated_load_are_read_in_seconds_and_farads():
    tables, load = read()
    for timing_type, value in TABLE.items():
        related, constrained, table = tables[(timing_type, "rise", MIDDLE)]
        assert related == pytest.approx(122.5e-12) and constrained == pytest.approx(122.5e-12)
        assert table == pytest.approx(value, rel=1e-9, abs=0)
    assert load == pytest.approx(0.5e-15)


def test_the_fall_constraints_are_read_at_the_middle_and_at_the_first_entry_in_seconds():
    tables, _ = read()
    assert sorted(tables) == sorted(constraints.ITEMS)
    for (timing_type, place), value in FALL_TABLE.items():
        related, constrained, table = tables[(timing_type, "fall", place)]
        assert (related, constrained) == (pytest.approx(SLEWS[place]), pytest.approx(SLEWS[place]))
        assert table == pytest.approx(value, rel=1e-9, abs=0)


def test_the_axes_are_taken_as_the_template_names_them(tmp_path):
    # the related pin's slews on the second axis and the constrained pin's on the first
    content = LIBRARY.read_text().replace('variable_1 : "related_pin_transition";\n        variable_2 : "constrained_pin_transition";',
                                          'variable_1 : "constrained_pin_transition";\n        variable_2 : "related_pin_transition";')
    content = content.replace('index_1("0.01, 0.1225, 1.5");\n                    index_2("0.01, 0.1225, 1.5");',
                              'index_1("0.01, 0.1225, 1.5");\n                    index_2("0.02, 0.25, 3");')
    path = tmp_path / LIBRARY.name
    path.write_text(content)
    tables = read(path)[0]
    assert tables[(SETUP, "rise", MIDDLE)][:2] == (pytest.approx(0.25e-9), pytest.approx(0.1225e-9))
    assert tables[(HOLD, "fall", FIRST)][:2] == (pytest.approx(0.02e-9), pytest.approx(0.01e-9))


@pytest.mark.parametrize("stated, load", [("runs drive 2 fF", 2e-15), ("runs\n       drive 0.0007 pF", 0.7e-15), ("runs use 2 fF", None)])
def test_the_load_is_the_one_that_the_header_states(tmp_path, stated, load):
    path = tmp_path / LIBRARY.name
    path.write_text(LIBRARY.read_text().replace("runs drive 0.5 fF", stated))
    assert read(path)[1] == (pytest.approx(load) if load else None)


def within(timing_type, change):
    """A change of the text of one timing group of pin D alone."""
    def apply(content):
        at = content.index(f'timing_type : "{timing_type}"')
        start, end = content.rindex("timing () {", 0, at), content.index("\n            }\n", at)
        return content[:start] + change(content[start:end]) + content[end:]

    return apply


@pytest.mark.parametrize("change, message", [
    (within(SETUP, lambda group: group.replace(SETUP, "setup_falling")), "0 setup_rising group from CLK"),
    (within(HOLD, lambda group: group.replace('related_pin : "CLK"', 'related_pin : "RESET_B"')), "0 hold_rising group from CLK"),
    (within(SETUP, lambda group: group.replace("rise_constraint", "rise_transition")), "0 rise_constraint"),
    (within(SETUP, lambda group: group.replace("fall_constraint", "fall_transition")), "setup_rising holds 0 fall_constraint"),
    (within(HOLD, lambda group: group.replace("fall_constraint", "fall_transition")), "hold_rising holds 0 fall_constraint"),
    (within(HOLD, lambda group: group.replace("0.000488281", "nan")), "hold_rising fall_constraint holds an index or a value that is not finite"),
    (within(HOLD, lambda group: re.sub(r"\s*index_2\([^)]*\);", "", group, count=1)), "garbles its template, index_1, index_2 or values"),
    (within(SETUP, lambda group: re.sub(r'values\("', 'values("fast, ', group, count=1)), "garbles"),
    (within(HOLD, lambda group: re.sub(r'values\("[^"]*"', 'values("1, 2"', group, count=1)), "garbles"),
    (within(HOLD, lambda group: re.sub(r'values\([^;]*\);', 'values("1, 2, 3", "4, 5, 6");', group, count=1)), "is not 3 by 3"),
    (within(SETUP, lambda group: group.replace("0.0764160", "nan")), "not finite"),
    (within(HOLD, lambda group: group.replace('index_1("0.01, 0.1225, 1.5")', 'index_1("0.01, inf, 1.5")', 1)), "not finite"),
    (within(SETUP, lambda group: group.replace('rise_constraint ("constraint_3x3_1")', 'rise_constraint ("constraint_3x3_9")')),
     "0 template constraint_3x3_9"),
    (lambda content: content.replace('variable_2 : "constrained_pin_transition"', 'variable_2 : "total_output_net_capacitance"'),
     "not by the related and the constrained pin's transitions"),
    (lambda content: content.replace('time_unit : "1ns"', 'time_unit : "1us"'), "time unit"),
    (lambda content: content[:-4], "cannot be read as Liberty"),
    (lambda content: content.replace(FULL, "sky130_fd_sc_hd__dfrtp_2"), "0 cell"),
])
def test_a_garbled_library_fails(tmp_path, change, message):
    path = tmp_path / LIBRARY.name
    path.write_text(change(LIBRARY.read_text()))
    with pytest.raises(Failure, match=message):
        read(path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(Failure, match="missing"):
        read(tmp_path / LIBRARY.name)


def test_the_members_are_the_stored_levels_and_criteria_of_the_characterisation():
    shapes = sequential.shapes(FLOP)
    for (timing_type, edge), members in MEMBERS.items():
        found = shapes[(timing_type, "D", edge)]
        assert [(shape.old, shape.reach) for shape in found] == [(member.stored, member.reaches) for member in members]
        assert {dict(shape.levels)["D"] for shape in found} == {member.before for member in members} == {0 if edge == "rise" else 1}


def placed(member, sign, separation, clock_slew, data_slew):
    """The sweep, control block and sources of one run, whose inputs cross where the block placed them, the data pin sign
    times the separation after the clock."""
    running = sweep()
    block, clock, data = running.block("k0", member, separation, clock_slew, data_slew, 1e-9)
    waves = sources(block)
    assert crossing(waves["clk"], running.begin - 1e-12) == pytest.approx(clock, abs=1e-17)
    assert crossing(waves["d"], running.begin - 1e-12, member.edge) == pytest.approx(data, abs=1e-17)
    assert data - clock == pytest.approx(sign * separation, abs=1e-17)
    return running, block, waves


@pytest.mark.parametrize("member, sign", [(SETUP_MEMBER, -1), (KEEPING, 1), (FALLING, 1)])
@pytest.mark.parametrize("clock_slew, data_slew", [(10e-12, 1.5e-9), (1.5e-9, 10e-12)])
@pytest.mark.parametrize("separation", [-300e-12, 80e-12])
def test_the_data_pin_leads_for_a_setup_and_follows_for_a_hold(member, sign, clock_slew, data_slew, separation):
    running, block, waves = placed(member, sign, separation, clock_slew, data_slew)

    # each input makes one ramp at its slew after the setting, the earlier of them from where the events begin
    ramps = {pin: [(start, end) for (start, was), (end, becomes) in zip(waves[pin], waves[pin][1:]) if start >= running.begin - 1e-15
                   and becomes != was] for pin in ("clk", "d")}
    assert [end - start for start, end in ramps["clk"]] == [pytest.approx(1.25 * clock_slew)]
    assert [end - start for start, end in ramps["d"]] == [pytest.approx(1.25 * data_slew)]
    assert min(ramps["clk"][0][0], ramps["d"][0][0]) == pytest.approx(running.begin, abs=1e-17)

    # the setting starts the data pin at the stored level and leaves it at zero, and the output is read as the events begin
    assert waves["d"][0][1] == member.stored
    assert [level for time, level in waves["d"] if time <= ramps["d"][0][0]][-1] == 0.0
    assert re.search(rf"meas tran k0_before find v\(q\) at={running.begin:.6g}\n", block)

    # Q's last crossing toward the other level
    toward = "fall" if member.stored else "rise"
    assert re.search(rf"meas tran k0_reached when v\(q\)={CONVENTIONS.output_threshold[toward] * VDD:.6g} {toward}=LAST\n", block)


@pytest.mark.parametrize("member, sign", [(FALL_SETUP, -1), (FALL_KEEPING, 1), (FALL_REACHING, 1)])
@pytest.mark.parametrize("clock_slew, data_slew", [(10e-12, 1.5e-9), (1.5e-9, 10e-12)])
@pytest.mark.parametrize("separation", [-300e-12, 80e-12])
def test_the_falling_data_pin_falls_once_from_its_level_before_the_edge(member, sign, clock_slew, data_slew, separation):
    running, block, waves = placed(member, sign, separation, clock_slew, data_slew)

    # one fall of the data pin on the fall ramp of its slew, after it has stood at its level before the edge throughout
    ramps = [(start, end) for (start, was), (end, becomes) in zip(waves["d"], waves["d"][1:])
             if start >= running.begin - 1e-15 and becomes != was]
    assert [end - start for start, end in ramps] == [pytest.approx(1.875 * data_slew)]
    assert {level for time, level in waves["d"] if time <= ramps[0][0]} == {member.before} == {1}
    assert level_at(waves["d"], ramps[0][1]) == 0
    assert re.search(rf"meas tran k0_data when v\(d\)={CONVENTIONS.input_threshold['fall'] * VDD:.6g} fall=1 td={running.begin:.6g}\n", block)

    # Q's last crossing toward the member's new level
    toward = "rise" if member.new else "fall"
    assert re.search(rf"meas tran k0_reached when v\(q\)={CONVENTIONS.output_threshold[toward] * VDD:.6g} {toward}=LAST\n", block)


def test_the_sweep_runs_around_the_table_value_at_its_spacing():
    [member], _ = swept(SETUP, 100e-12, Flop(setup=100e-12))
    runs = member["runs"]
    assert [run["separation"] for run in runs] == pytest.approx([95e-12 + at * SPACING for at in range(21)], abs=1e-18)
    assert [run["passed"] for run in runs] == [False] * 10 + [True] * 11
    assert [run["delay"] for run in runs] == [pytest.approx(1.5 * DELAY)] * 10 + [pytest.approx(DELAY)] * 11


def true(member, value):
    """A model whose answer for member is value, with the other hold member below its sweep."""
    below = TABLE[HOLD] - 2 * constraints.REACH
    return {SETUP_MEMBER: Flop(setup=value), KEEPING: Flop(kept=value, falls=below), FALLING: Flop(kept=below, falls=value)}[member]


# The sweep's values lie on the table value's grid, so a true separation up to one spacing from the table passes and
# one beyond fails, on either side.
@pytest.mark.parametrize("member", [SETUP_MEMBER, KEEPING, FALLING])
@pytest.mark.parametrize("offset, answer, passed", [
    (0.4e-12, 0.5e-12, True), (0.6e-12, 1.0e-12, False), (-0.6e-12, -0.5e-12, True), (-1.1e-12, -1.0e-12, False)])
def test_a_table_value_passes_one_spacing_from_the_sweep_and_fails_two(member, offset, answer, passed):
    table = TABLE[member.timing_type]
    members, found = swept(member.timing_type, table, true(member, table + offset))
    assert found["answer"] == pytest.approx(table + answer, abs=1e-18)
    assert found["passed"] is passed
    assert [entry["reason"] for entry in members] == [None if entry["stored"] == member.stored else "every run passes" for entry in members]


@pytest.mark.parametrize("timing_type, table, reason", [
    (SETUP, 2 * TABLE[SETUP], "every run passes"),
    (SETUP, TABLE[HOLD], "every run fails from Q stored 0"),
    (HOLD, TABLE[SETUP], "every run passes"),
    (HOLD, 2 * TABLE[HOLD], "every run fails from Q stored 0"),
])
def test_a_doubled_or_exchanged_table_does_not_cross_and_fails(timing_type, table, reason):
    _, found = swept(timing_type, table)
    assert found == {"answer": None, "difference": None, "bound": None, "passed": False, "reason": reason}


@pytest.mark.parametrize("kept, falls", [(TABLE[HOLD] - 0.1e-12, TABLE[HOLD] - 2.1e-12), (TABLE[HOLD] - 2.1e-12, TABLE[HOLD] - 0.1e-12)])
def test_the_hold_is_the_larger_answer_of_its_stored_levels_in_either_order(kept, falls):
    members, found = swept(HOLD, TABLE[HOLD], Flop(kept=kept, falls=falls))
    assert [member["answer"] for member in members] == [pytest.approx(kept + 0.1e-12, abs=1e-18), pytest.approx(falls + 0.1e-12, abs=1e-18)]
    assert found["answer"] == pytest.approx(TABLE[HOLD], abs=1e-18)
    assert found["passed"]


@pytest.mark.parametrize("kept, falls", [(TABLE[HOLD] - 6e-12, TABLE[HOLD] - 0.1e-12), (TABLE[HOLD] - 0.1e-12, TABLE[HOLD] - 6e-12)])
def test_a_stored_level_whose_runs_all_pass_adds_nothing(kept, falls):
    members, found = swept(HOLD, TABLE[HOLD], Flop(kept=kept, falls=falls))
    assert sorted(member["reason"] or "" for member in members) == ["", "every run passes"]
    assert found["answer"] == pytest.approx(TABLE[HOLD], abs=1e-18)
    assert found["passed"]


@pytest.mark.parametrize("kept, falls, stored", [(TABLE[HOLD] + 6e-12, TABLE[HOLD] - 0.1e-12, 0), (TABLE[HOLD] - 0.1e-12, TABLE[HOLD] + 6e-12, 1),
                                                  (KEPT, TABLE[HOLD] + 6e-12, 1)])
def test_a_stored_level_that_fails_at_every_run_fails_the_item(kept, falls, stored):
    _, found = swept(HOLD, TABLE[HOLD], Flop(kept=kept, falls=falls))
    assert found == {"answer": None, "difference": None, "bound": None, "passed": False, "reason": f"every run fails from Q stored {stored}"}


@pytest.mark.parametrize("late, reason, passed", [(1.1 - 1e-6, "every run passes", False), (1.1 + 1e-6, None, True)])
def test_a_fall_from_a_stored_one_passes_within_the_push_out_of_its_settled_delay(late, reason, passed):
    # runs within the push-out pass throughout, so that the answer of the stored zero, two spacings below, is the item's
    members, found = swept(HOLD, TABLE[HOLD], Flop(kept=TABLE[HOLD] - 1.1e-12, late=late))
    assert members[1]["settled"] == pytest.approx(FALL)
    assert members[1]["reason"] == reason
    assert found["answer"] == pytest.approx(TABLE[HOLD] - (1e-12 if reason else 0.0), abs=1e-18)
    assert found["passed"] is passed


def truth(model, member, slew):
    return {FALL_SETUP: model.fall_setup, FALL_KEEPING: model.fall_kept, FALL_REACHING: model.rises}[member][slew]


@pytest.mark.parametrize("member", [FALL_SETUP, FALL_KEEPING, FALL_REACHING])
@pytest.mark.parametrize("place", [MIDDLE, FIRST])
def test_a_bisection_runs_its_ends_together_and_then_its_halvings_one_at_a_time(member, place):
    # the kept level 1 ps below the hold, inside the bracket
    model, sent = Flop(fall_kept=falling(HOLD, -1e-12)), []

    def send(text):
        sent.append(re.findall(r"meas tran (\w+)_clock", text))
        return model(text)

    running, slew = sweep(send), SLEWS[place]
    settled = running.settled(member, slew, slew) if member.reaches else None
    sent.clear()
    table = FALL_TABLE[(member.timing_type, place)]
    bound = constraints.arc_bound(table, LIMITS)
    found = running.bisect(member, table, bound, slew, slew, settled, 1e-9)
    halvings = math.ceil(math.log2(4 * bound / INTERVAL))
    assert sent == [[f"{member.prefix}_0", f"{member.prefix}_1"]] + [[f"{member.prefix}_{at}"] for at in range(2, 2 + halvings)]
    assert [run["separation"] for run in found[:2]] == [pytest.approx(table - 2 * bound, abs=1e-18), pytest.approx(table + 2 * bound, abs=1e-18)]

    # the passing end of the last interval
    answer, reason = constraints.answer(found)
    true = truth(model, member, slew)
    assert reason is None and true <= answer <= true + INTERVAL
    ordered = [run["passed"] for run in sorted(found, key=lambda run: run["separation"])]
    assert ordered == [False] * ordered.count(False) + [True] * ordered.count(True)


# The bracket is twice the arc bound at the table value on either side, 5 % of it from 40 ps on and 2 ps below, halved
# until it is no wider than the characterisation's last interval.
@pytest.mark.parametrize("table, bound, halvings", [(100e-12, 5e-12, 7), (-100e-12, 5e-12, 7), (30e-12, 2e-12, 6), (-30e-12, 2e-12, 6)])
def test_a_bisection_runs_from_twice_the_arc_bound_below_the_table_to_twice_above(table, bound, halvings):
    slew = SLEWS[MIDDLE]
    found = sweep(Flop(fall_setup={slew: table + 0.3e-12})).bisect(FALL_SETUP, table, constraints.arc_bound(table, LIMITS), slew, slew,
                                                                    FALL, 1e-9)
    assert [run["separation"] for run in found[:2]] == [pytest.approx(table - 2 * bound, abs=1e-18), pytest.approx(table + 2 * bound, abs=1e-18)]
    assert len(found) == 2 + halvings
    assert table + 0.3e-12 <= constraints.answer(found)[0] <= table + 0.3e-12 + INTERVAL


@pytest.mark.parametrize("setup, reason", [(-2.5e-9, "every run passes"), (2.5e-9, "every run fails")])
def test_a_bracket_that_does_not_fail_below_and_pass_above_stops_at_its_ends(setup, reason):
    slew, table = SLEWS[MIDDLE], FALL_TABLE[(SETUP, MIDDLE)]
    bound = constraints.arc_bound(table, LIMITS)
    found = sweep(Flop(fall_setup={slew: setup})).bisect(FALL_SETUP, table, bound, slew, slew, FALL, 1e-9)
    assert [run["separation"] for run in found] == [pytest.approx(table - 2 * bound, abs=1e-18), pytest.approx(table + 2 * bound, abs=1e-18)]
    assert constraints.answer(found) == (None, reason)


@pytest.mark.parametrize("kept", [-2.5e-9, FALL_TABLE[(HOLD, MIDDLE)] - 8e-12])
def test_a_bisected_stored_level_whose_runs_all_pass_adds_nothing(kept):
    slew = SLEWS[MIDDLE]
    members, found = bisected(HOLD, MIDDLE, Flop(fall_kept={slew: kept}))
    assert members[0]["reason"] == "every run passes" and members[1]["answer"] is not None
    assert found["answer"] == members[1]["answer"] and found["passed"]


def test_a_bisected_stored_level_whose_runs_all_fail_fails_the_item():
    slew = SLEWS[MIDDLE]
    members, found = bisected(HOLD, MIDDLE, Flop(fall_kept={slew: FALL_TABLE[(HOLD, MIDDLE)] + 8e-12}))
    assert members[0]["reason"] == "every run fails"
    assert found == {"answer": None, "difference": None, "bound": None, "passed": False, "reason": "every run fails from Q stored 1"}


@pytest.mark.parametrize("kept, rises", [(-0.1e-12, -1.5e-12), (-1.5e-12, -0.1e-12)])
def test_the_falling_hold_is_the_larger_answer_of_its_stored_levels_in_either_order(kept, rises):
    table, slew = FALL_TABLE[(HOLD, MIDDLE)], SLEWS[MIDDLE]
    members, found = bisected(HOLD, MIDDLE, Flop(fall_kept={slew: table + kept}, rises={slew: table + rises}))
    for member, true in zip(members, (table + kept, table + rises)):
        assert true <= member["answer"] <= true + INTERVAL
    assert found["answer"] == max(member["answer"] for member in members)
    assert table + max(kept, rises) <= found["answer"] <= table + max(kept, rises) + INTERVAL
    assert found["passed"]


def runs(verdicts, first=-5e-12):
    return [{"separation": first + at * SPACING, "passed": passed, "delay": None} for at, passed in enumerate(verdicts)]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("verdicts, expected", [
    ("FFFPPP", (-3.5e-12, None)),
    ("FPPPPP", (-4.5e-12, None)),
    ("FFFFFP", (-2.5e-12, None)),
    ("PPPPPP", (None, "every run passes")),
    ("FFFFFF", (None, "every run fails")),
    ("FFPFPP", (None, "the verdict changes 3 times")),
    ("FPPPFF", (None, "the verdict changes 2 times")),
    ("PPPFFF", (None, "the runs pass below and fail above")),
])
def test_the_answer_is_the_first_pass_of_a_sweep_that_crosses_once_in_either_order(order, verdicts, expected):
    found = constraints.answer(runs([verdict == "P" for verdict in verdicts])[::order])
    assert (pytest.approx(found[0], abs=1e-18) if found[0] is not None else None, found[1]) == expected


def entry(sweep, member=SETUP_MEMBER):
    return constraints.swept(member, sweep, DELAY if member.reaches else None)


def verdicts(text):
    return runs([verdict == "P" for verdict in text])


@pytest.mark.parametrize("keeping, falling, expected", [
    ("FFFPPP", "FPPPPP", (-3.5e-12, None)),
    ("FPPPPP", "FFFPPP", (-3.5e-12, None)),
    ("PPPPPP", "FFFFPP", (-3.0e-12, None)),
    ("FFFFPP", "PPPPPP", (-3.0e-12, None)),
    ("PPPPPP", "PPPPPP", (None, "every run passes")),
    ("FFFFFF", "FFFPPP", (None, "every run fails from Q stored 0")),
    ("FFFPPP", "FFFFFF", (None, "every run fails from Q stored 1")),
    ("FFPFPP", "FFFPPP", (None, "the verdict changes 3 times from Q stored 0")),
    ("PPPPPP", "PPPFFF", (None, "the runs pass below and fail above from Q stored 1")),
])
def test_the_answer_of_a_hold_is_the_largest_of_its_stored_levels(keeping, falling, expected):
    found = constraints.judge(-3.5e-12, [entry(verdicts(keeping), KEEPING), entry(verdicts(falling), FALLING)])
    assert (pytest.approx(found["answer"], abs=1e-18) if found["answer"] is not None else None, found["reason"]) == expected


@pytest.mark.parametrize("table, passed", [
    (-3.5e-12 + BOUND - 1e-16, True), (-3.5e-12 + BOUND + 1e-16, False), (-3.5e-12 - BOUND + 1e-16, True), (-3.5e-12 - BOUND - 1e-16, False)])
def test_a_table_value_passes_within_the_bound_of_the_answer_and_fails_just_past_it(table, passed):
    found = constraints.judge(table, [entry(verdicts("FFFPPP"))])
    assert found["passed"] is passed
    assert found["difference"] == pytest.approx(table + 3.5e-12, abs=1e-18)
    assert found["bound"] == BOUND


def test_the_bound_is_the_spacing_and_the_last_interval_of_the_bisection():
    assert BOUND == pytest.approx(0.5e-12 + 4e-9 / 2 ** 14, rel=1e-12)


def test_the_limits_of_these_tests_are_the_arc_bound_of_the_hd_sign_off():
    assert kits.arc_bound("hd") == (pytest.approx(LIMITS[0]), pytest.approx(LIMITS[1]))


@pytest.mark.parametrize("answer, limits, bound", [
    (100e-12, (5, 1e-12), 5e-12), (100e-12, (1, 2e-12), 2e-12), (-100e-12, (5, 1e-12), 5e-12), (-100e-12, (1, 2e-12), 2e-12)])
def test_the_arc_bound_is_the_larger_of_its_limits_in_either_order(answer, limits, bound):
    assert constraints.arc_bound(answer, limits) == pytest.approx(bound, rel=1e-12)


def bisection(answer):
    """A falling setup's member whose runs fail one last interval below answer and pass at it."""
    runs = [{"separation": answer - INTERVAL, "passed": False, "delay": None}, {"separation": answer, "passed": True, "delay": FALL}]
    return constraints.swept(FALL_SETUP, runs, FALL)


# 5 % of the answer exceeds 2 ps from 40 ps on
@pytest.mark.parametrize("answer, bound", [(100e-12, 5e-12), (-100e-12, 5e-12), (41e-12, 2.05e-12), (39e-12, 2e-12), (-20e-12, 2e-12)])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past, passed", [(-1e-16, True), (1e-16, False)])
def test_a_bisected_table_passes_within_the_arc_bound_of_its_answer_and_fails_just_past_it(answer, bound, side, past, passed):
    found = constraints.judge(answer + side * (bound + past), [bisection(answer)], LIMITS)
    assert found["answer"] == answer
    assert found["bound"] == pytest.approx(bound, rel=1e-12)
    assert found["passed"] is passed


@pytest.mark.parametrize("delay, final, passed", [
    (1.1 * DELAY - 1e-16, VDD, True), (1.1 * DELAY + 1e-16, VDD, False), (None, VDD, False),
    (DELAY, 0.9 * VDD + 1e-6, True), (DELAY, 0.9 * VDD - 1e-6, False), (DELAY, 1.1 * VDD - 1e-6, True), (DELAY, 1.1 * VDD + 1e-6, False)])
def test_a_setup_passes_within_the_push_out_and_near_the_new_rail(delay, final, passed):
    assert sweep().judge(SETUP_MEMBER, {"delay": delay, "final": final, "high": VDD, "low": 0.0}, DELAY) is passed


@pytest.mark.parametrize("delay, final, passed", [
    (1.1 * FALL - 1e-16, 0.0, True), (1.1 * FALL + 1e-16, 0.0, False), (None, 0.0, False),
    (FALL, 0.1 * VDD - 1e-6, True), (FALL, 0.1 * VDD + 1e-6, False), (FALL, -0.1 * VDD + 1e-6, True), (FALL, -0.1 * VDD - 1e-6, False)])
def test_a_hold_from_a_stored_one_passes_within_the_push_out_and_near_the_low_rail(delay, final, passed):
    assert sweep().judge(FALLING, {"delay": delay, "final": final, "high": VDD, "low": 0.0}, FALL) is passed


@pytest.mark.parametrize("high, low, passed", [
    (0.1 * VDD - 1e-6, 0.0, True), (0.1 * VDD + 1e-6, 0.0, False), (0.0, -0.1 * VDD + 1e-6, True), (0.0, -0.1 * VDD - 1e-6, False)])
def test_a_hold_from_a_stored_zero_passes_while_the_output_moves_no_more_than_a_tenth(high, low, passed):
    assert sweep().judge(KEEPING, {"delay": None, "final": 0.0, "high": high, "low": low}, None) is passed


def changed(name, key, value):
    def change(values):
        values = dict(values)
        if f"{name}_{key}" in values:
            values.pop(f"{name}_{key}")
            if value is not None:
                values[f"{name}_{key}"] = value
        return values

    return change


@pytest.mark.parametrize("name", ["sr0_settled", "hr1_settled", "sr0_7", "hr0_20", "hr1_20"])
@pytest.mark.parametrize("key", ["final", "high", "low", "before", "clock", "data"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_missing_or_infinite_figure_fails(name, key, value):
    with pytest.raises(Failure, match=f"run {name}: ngspice gave no {key} figure"):
        swept(HOLD if name[0] == "h" else SETUP, TABLE[HOLD if name[0] == "h" else SETUP], Flop(change=changed(name, key, value)))


@pytest.mark.parametrize("name", ["sf1_settled", "sf1_3", "hf1_0", "hf0_settled", "hf0_5"])
@pytest.mark.parametrize("key", ["final", "high", "low", "before", "clock", "data"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_missing_or_infinite_figure_of_a_falling_run_fails(name, key, value):
    with pytest.raises(Failure, match=f"run {name}: ngspice gave no {key} figure"):
        bisected(HOLD if name[0] == "h" else SETUP, MIDDLE, Flop(change=changed(name, key, value)))


@pytest.mark.parametrize("value", [None, math.nan, -math.inf, "early"])
def test_a_missing_or_garbled_fall_from_a_stored_one_fails_its_runs(value):
    def garble(values):
        found = dict(values)
        for key in [key for key in values if re.fullmatch(r"hr1_\d+_reached", key)]:
            found.pop(key)
            if value is not None:
                found[key] = values[key.replace("reached", "clock")] - 1e-12 if value == "early" else value
        return found

    members, found = swept(HOLD, TABLE[HOLD], Flop(change=garble))
    assert [run["delay"] for run in members[1]["runs"]] == [None] * 21
    assert found == {"answer": None, "difference": None, "bound": None, "passed": False, "reason": "every run fails from Q stored 1"}


@pytest.mark.parametrize("name", ["sr0_3", "hr0_3", "hr1_3"])
@pytest.mark.parametrize("key", ["clock", "data"])
@pytest.mark.parametrize("shift", [2e-15, -2e-15])
def test_an_input_that_crosses_away_from_its_placed_crossing_fails(name, key, shift):
    def move(values):
        return values | ({f"{name}_{key}": values[f"{name}_{key}"] + shift} if f"{name}_{key}" in values else {})

    with pytest.raises(Failure, match=f"run {name}: the {key} pin crossed its threshold at .* not at the placed"):
        swept(HOLD if name[0] == "h" else SETUP, TABLE[HOLD if name[0] == "h" else SETUP], Flop(change=move))


@pytest.mark.parametrize("name, before, fails", [
    ("hr0_5", 0.1 * VDD + 1e-6, True), ("hr0_5", 0.1 * VDD - 1e-6, False), ("hr0_5", -0.1 * VDD - 1e-6, True),
    ("hr1_5", 0.0, True), ("hr1_5", 0.9 * VDD - 1e-6, True), ("hr1_5", 0.9 * VDD + 1e-6, False), ("hr1_5", 1.1 * VDD + 1e-6, True),
    ("hr1_settled", 0.0, True)])
def test_a_run_whose_output_does_not_stand_at_its_stored_level_before_the_events_fails(name, before, fails):
    def lift(values):
        return values | ({f"{name}_before": before} if f"{name}_before" in values else {})

    if fails:
        with pytest.raises(Failure, match=f"run {name}: the output stood at .* V before the events, so the setting did not store {name[2]}$"):
            swept(HOLD, TABLE[HOLD], Flop(change=lift))
    else:
        assert swept(HOLD, TABLE[HOLD], Flop(change=lift))[1]["passed"]


@pytest.mark.parametrize("timing_type, model, message", [
    (SETUP, Flop(setup=2.5e-9, kept=-2.2e-9), "run sr0_settled: the setup_rising run whose data pin leads the clock by 2 ns did not store 1"),
    (HOLD, Flop(setup=-2.5e-9, falls=2.5e-9), "run hr1_settled: the hold_rising run whose data pin follows the clock by 2 ns did not store 0"),
    (HOLD, Flop(change=changed("hr1_settled", "reached", None)), "run hr1_settled: .* did not store 0"),
    (HOLD, Flop(change=changed("hr1_settled", "reached", math.nan)), "run hr1_settled: .* did not store 0"),
    (HOLD, Flop(change=changed("hr1_settled", "final", 0.1 * VDD + 1e-6)), "run hr1_settled: .* did not store 0"),
])
def test_a_settled_run_that_does_not_store_the_new_level_fails(timing_type, model, message):
    with pytest.raises(Failure, match=message):
        swept(timing_type, TABLE[timing_type], model)


@pytest.fixture
def fake_session(monkeypatch):
    """check() on a session that the model answers, with the made-up conventions."""
    model = Flop()

    class Session:
        def __init__(self, folder, deck):
            self.send = model

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

    monkeypatch.setattr(constraints.spice, "Session", Session)
    monkeypatch.setattr(constraints.characterise, "variant_deck", lambda *arguments: (None, None, "deck"))
    monkeypatch.setattr(constraints.conventions, "read", lambda library: CONVENTIONS)
    return model


def checked(tmp_path, path=LIBRARY):
    return constraints.check(KIT, KIT.library("hd"), "dfrtp_1", "nominal", kits.corners("hd")["tt_025"], tmp_path, path)


def test_a_right_library_passes_every_item(tmp_path, fake_session):
    result = checked(tmp_path)
    assert [(item["timing_type"], item["edge"], item["entry"], item["method"]) for item in result["items"]] == [
        (SETUP, "rise", MIDDLE, "sweep"), (HOLD, "rise", MIDDLE, "sweep"), (SETUP, "fall", MIDDLE, "bisection"),
        (HOLD, "fall", MIDDLE, "bisection"), (SETUP, "fall", FIRST, "bisection"), (HOLD, "fall", FIRST, "bisection")]
    assert [(item["passed"], [member["settled"] for member in item["members"]]) for item in result["items"]] == [
        (True, [pytest.approx(DELAY)]), (True, [None, pytest.approx(FALL)])] + [
        (True, [pytest.approx(FALL)]), (True, [None, pytest.approx(DELAY)])] * 2
    assert result["load"] == pytest.approx(0.5e-15) and result["load_from"] == "the library's header"
    assert constraints.lines(result) == [
        "constraints hd nominal tt_025 dfrtp_1 setup_rising D rise at the middle entry: pass, table 76.42 ps, sweep 71.42 to 81.42 ps at slews "
        "122.5 ps (CLK) and 122.5 ps (D), where the runs first pass at 76.42 ps from Q stored 0; +0.000 ps against 0.744 ps",
        "constraints hd nominal tt_025 dfrtp_1 hold_rising D rise at the middle entry: pass, table -47.61 ps, sweep -52.61 to -42.61 ps at slews "
        "122.5 ps (CLK) and 122.5 ps (D), where every run passes from Q stored 0 and the runs first pass at -47.61 ps from "
        "Q stored 1; +0.000 ps against 0.744 ps",
        "constraints hd nominal tt_025 dfrtp_1 setup_rising D fall at the middle entry: pass, table 147 ps, bisection 132.3 to 161.7 ps at "
        "slews 122.5 ps (CLK) and 122.5 ps (D), where the runs first pass at 147 ps from Q stored 1; +0.000 ps against 7.349 ps",
        "constraints hd nominal tt_025 dfrtp_1 hold_rising D fall at the middle entry: pass, table -47.85 ps, bisection -52.64 to -43.07 ps at "
        "slews 122.5 ps (CLK) and 122.5 ps (D), where every run passes from Q stored 1 and the runs first pass at -47.85 ps from Q stored 0; "
        "+0.000 ps against 2.393 ps",
        "constraints hd nominal tt_025 dfrtp_1 setup_rising D fall at the first entry: pass, table 112.8 ps, bisection 101.5 to 124.1 ps at "
        "slews 10 ps (CLK) and 10 ps (D), where the runs first pass at 112.8 ps from Q stored 1; +0.000 ps against 5.640 ps",
        "constraints hd nominal tt_025 dfrtp_1 hold_rising D fall at the first entry: pass, table -32.71 ps, bisection -36.71 to -28.71 ps at "
        "slews 10 ps (CLK) and 10 ps (D), where every run passes from Q stored 1 and the runs first pass at -32.71 ps from Q stored 0; "
        "+0.000 ps against 2.000 ps"]


def test_a_stored_level_without_an_answer_is_named_in_the_line(tmp_path, fake_session):
    fake_session.falls = TABLE[HOLD] + 6e-12
    hold = constraints.lines(checked(tmp_path))[1]
    assert hold == ("constraints hd nominal tt_025 dfrtp_1 hold_rising D rise at the middle entry: fail, table -47.61 ps, sweep -52.61 to -42.61 ps at "
                    "slews 122.5 ps (CLK) and 122.5 ps (D), where every run passes from Q stored 0 and every run fails from Q stored 1, "
                    "so the item has no answer")


def test_a_library_that_states_no_load_is_run_into_the_lightest_load_of_the_grid(tmp_path, fake_session):
    path = tmp_path / LIBRARY.name
    path.write_text(LIBRARY.read_text().replace("runs drive 0.5 fF", "runs drive the lightest load"))
    result = checked(tmp_path, path)
    assert result["load"] == pytest.approx(KIT.grid["lightest_pf"] * 1e-12) and result["load_from"] == "the lightest load of the grid"


def test_a_failure_in_the_session_names_its_library_and_cell(tmp_path, fake_session):
    fake_session.change = changed("hr1_4", "low", math.nan)
    with pytest.raises(Failure, match="^constraints hd nominal tt_025 dfrtp_1: run hr1_4: ngspice gave no low figure$"):
        checked(tmp_path)


def doubled(group):
    def scale(match):
        return re.sub(r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?", lambda number: f"{2 * float(number[0]):.6g}", match[0])

    return re.sub(r'values\("[^;]*\);', scale, group)


def faulted(tmp_path, name):
    """The case library as the Liberty step writes it under a planted fault."""
    content = LIBRARY.read_text()
    if name == "constraints_doubled":
        content = within(SETUP, doubled)(content)
    else:
        content = content.replace(SETUP, "swap").replace(HOLD, SETUP).replace("swap", HOLD)
    path = tmp_path / LIBRARY.name
    path.write_text(content)
    return path


@pytest.mark.parametrize("name, failing", [
    ("constraints_doubled", [(SETUP, "rise", MIDDLE), (SETUP, "fall", MIDDLE), (SETUP, "fall", FIRST)]),
    ("constraints_exchanged", list(constraints.ITEMS))])
def test_each_planted_fault_fails_with_the_line_that_its_fault_entries_expect(tmp_path, fake_session, name, failing):
    result = checked(tmp_path, faulted(tmp_path, name))
    assert [(item["timing_type"], item["edge"], item["entry"]) for item in result["items"] if not item["passed"]] == failing
    said = "\n".join(constraints.lines(result))
    entries = [entry for configuration in ("ci_hd", "hd", "hdll")
               for entry in tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text()).get("fault", [])
               if entry.get("patch") == f"tests/faults/{name}.patch"]
    assert len(entries) == 3
    # the line of the hdll entry differs in the library's name alone
    for entry in entries:
        assert entry["says"].replace(" hdll ", " hd ") in said
        assert entry["says"].endswith(": fail")


def test_the_patches_say_first_that_they_are_deliberate_test_bugs():
    for name in ("constraints_doubled", "constraints_exchanged"):
        assert re.match(r"Deliberate test bug", (ROOT / "tests" / "faults" / f"{name}.patch").read_text())


def result(library, items):
    return {"library": library, "hook": "nominal", "corner": "tt_025", "cell": "dfrtp_1", "items": items}


def item(timing_type, table, members, edge="rise", place=MIDDLE):
    rising = edge == constraints.SWEPT
    return {"timing_type": timing_type, "pin": "D", "related_pin": "CLK", "edge": edge, "entry": place,
            "method": "sweep" if rising else "bisection", "related_slew": SLEWS[place], "constrained_slew": SLEWS[place], "table": table,
            "members": members, **constraints.judge(table, members, None if rising else LIMITS)}


def delayed(sweep, first, step):
    return [run | {"delay": first + at * step} for at, run in enumerate(sweep)]


HEAD = "| hd | nominal | tt_025 | dfrtp_1 |"


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_shows_the_runs_on_either_side_of_the_change_in_either_order(order):
    sweep = delayed(verdicts("FFFPPP"), 380e-12, -1e-12)[::order]
    rows = constraints.report([result("hd", [item(SETUP, -3.2e-12, [entry(sweep)])])]).splitlines()
    assert rows[-1] == (f"{HEAD} setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -3.20 ps | -3.50 ps | +0.300 ps | 0.744 ps | "
                        "-4.00 ps, Q at 378.00 ps | -3.50 ps, Q at 377.00 ps | 340.00 ps | pass |")


def test_a_hold_reports_a_row_for_each_stored_level():
    members = [entry(verdicts("FFPPPP"), KEEPING), entry(delayed(verdicts("FFFFPP"), 400e-12, -2e-12), FALLING)]
    rows = constraints.report([result("hd", [item(HOLD, -2.9e-12, members)])]).splitlines()
    assert rows[-2:] == [
        f"{HEAD} hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -2.90 ps | -4.00 ps | +1.100 ps | 0.744 ps | -4.50 ps, Q does not cross | "
        "-4.00 ps, Q stays low | none | pass |",
        f"{HEAD} hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -2.90 ps | -3.00 ps | +0.100 ps | 0.744 ps | -3.50 ps, Q at 394.00 ps | "
        "-3.00 ps, Q at 392.00 ps | 340.00 ps | pass |"]


def test_a_falling_hold_reports_its_slews_its_arc_bound_and_a_kept_run_as_high():
    members = [entry(verdicts("FFPPPP"), FALL_KEEPING), entry(delayed(verdicts("FFFFPP"), 400e-12, -2e-12), FALL_REACHING)]
    rows = constraints.report([result("hd", [item(HOLD, -2.9e-12, members, "fall", FIRST)])]).splitlines()
    assert rows[-2:] == [
        f"{HEAD} hold_rising D fall at the first entry | 10 and 10 ps | 1 | -2.90 ps | -4.00 ps | +1.100 ps | 2.000 ps | -4.50 ps, Q does not cross | "
        "-4.00 ps, Q stays high | none | pass |",
        f"{HEAD} hold_rising D fall at the first entry | 10 and 10 ps | 0 | -2.90 ps | -3.00 ps | +0.100 ps | 2.000 ps | -3.50 ps, Q at 394.00 ps | "
        "-3.00 ps, Q at 392.00 ps | 340.00 ps | pass |"]


def test_a_sweep_without_an_answer_is_reported_with_its_reason():
    members = [entry(verdicts("PPPPPP"), KEEPING), entry(verdicts("FFFFFF"), FALLING)]
    rows = constraints.report([result("hd", [item(HOLD, 0.0, members)])]).splitlines()
    assert rows[-2:] == [
        f"{HEAD} hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 0.00 ps | none | every run passes | none | none | none | none | fail |",
        f"{HEAD} hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | 0.00 ps | none | every run fails | none | none | none | 340.00 ps | fail |"]


def test_the_results_are_written_per_library_and_hook(tmp_path):
    results = [result(library, [item(SETUP, -3.5e-12, [entry(verdicts("FFFPPP"))]),
                                item(HOLD, -4e-12, [entry(verdicts("FFPPPP"), KEEPING), entry(verdicts("PPPPPP"), FALLING)])])
               for library in ("hd", "hdll")]
    constraints.write(results, tmp_path)
    assert json.loads((tmp_path / "constraints" / "hdll" / "nominal.json").read_text()) == [results[1]]
    rows = (tmp_path / "checks" / "constraints.md").read_text().splitlines()
    assert len([row for row in rows if row.startswith("| hd")]) == 6


def test_a_build_without_a_flip_flop_has_nothing_to_judge(tmp_path):
    said = constraints.run(KIT, [KIT.library("hd")], {("hd", "nominal"): ["inv_8", "einvp_2"]},
                               lambda library: list(kits.corners(library.name).values()), tmp_path)
    assert said == "no flip-flop is written here, so there is nothing to judge"


@pytest.mark.flow
def test_the_built_library_passes_a_short_sweep(tmp_path, monkeypatch):
    library = KIT.library("hd")
    path = liberty.target(BUILD, library, "nominal", kits.corners("hd")["tt_025"])
    if FULL not in (path.read_text() if path.is_file() else ""):
        pytest.fail(f"{path} is missing or holds no {FULL}; the flow tests read the build")
    build = tmp_path / "build"
    shutil.copytree(BUILD / "netlists" / "hd" / "nominal", build / "netlists" / "hd" / "nominal")
    # the rising items alone, two spacings either side of the table value, where a right table crosses
    monkeypatch.setattr(constraints, "ITEMS", constraints.ITEMS[:2])
    monkeypatch.setattr(constraints, "REACH", 2 * SPACING)
    result = constraints.check(KIT, library, "dfrtp_1", "nominal", kits.corners("hd")["tt_025"], build, path)
    assert [[len(member["runs"]) for member in item["members"]] for item in result["items"]] == [[5], [5, 5]]
    assert all(item["passed"] for item in result["items"]), constraints.lines(result)
