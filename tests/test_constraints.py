import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from mostrain import constraints, conventions, grid, liberty, sequential, states
from mostrain import kit as kits
from mostrain.constraints import BOTH, BOUND, CONSTRAINED, FIRST, MEMBERS, MIDDLE, RELATED, SPACING
from mostrain.errors import Failure
from mostrain.sequential import HOLD, PULSE, RECOVERY, REMOVAL, SETUP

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
        name = re.search(r"meas tran (\w+)_related", block)[1]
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
        values = {f"{name}_related": clock, f"{name}_constrained": data, f"{name}_before": stored * VDD, f"{name}_high": max(level, stored) * VDD,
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
    block, crossings, timed = running.block("k0", member, separation, clock_slew, data_slew, 1e-9)
    clock, data = crossings["related"], crossings["constrained"]
    assert timed == clock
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
    assert re.search(rf"meas tran k0_constrained when v\(d\)={CONVENTIONS.input_threshold['fall'] * VDD:.6g} fall=1 td={running.begin:.6g}\n", block)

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
        sent.append(re.findall(r"meas tran (\w+)_related", text))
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
@pytest.mark.parametrize("key", ["final", "high", "low", "before", "related", "constrained"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_missing_or_infinite_figure_fails(name, key, value):
    with pytest.raises(Failure, match=f"run {name}: ngspice gave no {key} figure"):
        swept(HOLD if name[0] == "h" else SETUP, TABLE[HOLD if name[0] == "h" else SETUP], Flop(change=changed(name, key, value)))


@pytest.mark.parametrize("name", ["sf1_settled", "sf1_3", "hf1_0", "hf0_settled", "hf0_5"])
@pytest.mark.parametrize("key", ["final", "high", "low", "before", "related", "constrained"])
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
                found[key] = values[key.replace("reached", "related")] - 1e-12 if value == "early" else value
        return found

    members, found = swept(HOLD, TABLE[HOLD], Flop(change=garble))
    assert [run["delay"] for run in members[1]["runs"]] == [None] * 21
    assert found == {"answer": None, "difference": None, "bound": None, "passed": False, "reason": "every run fails from Q stored 1"}


@pytest.mark.parametrize("name", ["sr0_3", "hr0_3", "hr1_3"])
@pytest.mark.parametrize("key", ["related", "constrained"])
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


def faked(monkeypatch, model):
    """check() on a session that model answers, with the made-up conventions."""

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


@pytest.fixture
def fake_session(monkeypatch):
    return faked(monkeypatch, Flop())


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
    entries = [entry for configuration in ("ci_hd_tt_025", "hd", "hdll")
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
    return {"library": library, "hook": "nominal", "corner": "tt_025", "cell": "dfrtp_1", "items": items, "index": []}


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


EVERY = CASES / "every_table.lib"
TABLES = constraints.table_members(FLOP)
RECOVERY_KEY, REMOVAL_KEY = (RECOVERY, "RESET_B", "rise", "CLK"), (REMOVAL, "RESET_B", "rise", "CLK")
HIGH_KEY, LOW_KEY, CLEAR_KEY = (PULSE, "CLK", "rise", "CLK"), (PULSE, "CLK", "fall", "CLK"), (PULSE, "RESET_B", "fall", "RESET_B")
(RECOVERING,), (REMOVING,) = TABLES[RECOVERY_KEY], TABLES[REMOVAL_KEY]
HIGH_FROM_ZERO, HIGH_FROM_ONE = TABLES[HIGH_KEY]
LOW_FROM_ZERO, LOW_FROM_ONE = TABLES[LOW_KEY]
CLEAR_CLOCK_LOW, CLEAR_CLOCK_HIGH = TABLES[CLEAR_KEY]
NAMED = {member.prefix: key for key, members in TABLES.items() for member in members}
# A table whose corners all differ and which no plane fits, on axes whose last intervals have their geometric middles at
# 0.3 and 0.8 ns, a quarter and a third of the way along.
RELATED_AXIS, CONSTRAINED_AXIS = [0.01e-9, 0.1e-9, 0.9e-9], [0.02e-9, 0.4e-9, 1.6e-9]
ROWS = [[10e-12, 20e-12, 40e-12], [30e-12, 50e-12, 90e-12], [60e-12, 100e-12, 170e-12]]
# The answers in ns of each table of the case library at the related and the constrained pin's slews in ns, which its
# entries hold. A second member of a pulse width lies below by BELOW.
PLANES = {RECOVERY_KEY: lambda related, constrained: 0.12 + 0.2 * related + 0.1 * constrained,
          REMOVAL_KEY: lambda related, constrained: -0.05 + 0.1 * related - 0.08 * constrained,
          HIGH_KEY: lambda related, constrained: 0.2 + 0.1 * related,
          LOW_KEY: lambda related, constrained: 0.25 + 0.15 * related,
          CLEAR_KEY: lambda related, constrained: 0.3 + 0.2 * related}
BELOW = {HIGH_FROM_ONE: -10e-12, LOW_FROM_ZERO: -10e-12, CLEAR_CLOCK_HIGH: -20e-12}
# the points between the case library's index values and its values there, in ns, and the settled delay of each member
POINTS = {RECOVERY_KEY: [(0.3, 0.4, 0.22), (0.1, 0.8, 0.22), (0.3, 0.8, 0.26)],
          REMOVAL_KEY: [(0.3, 0.4, -0.052), (0.1, 0.8, -0.104), (0.3, 0.8, -0.084)],
          HIGH_KEY: [(0.3, None, 0.23)], LOW_KEY: [(0.3, None, 0.295)], CLEAR_KEY: [(0.3, None, 0.36)]}
SETTLED = {RECOVERY_KEY: [DELAY], REMOVAL_KEY: [None], HIGH_KEY: [DELAY, FALL], LOW_KEY: [DELAY, FALL], CLEAR_KEY: [FALL, FALL]}


@pytest.mark.parametrize("transposed", [False, True])
@pytest.mark.parametrize("place, related, constrained, value", [
    (RELATED, 0.3e-9, 0.4e-9, 0.75 * 50e-12 + 0.25 * 100e-12),
    (CONSTRAINED, 0.1e-9, 0.8e-9, 2 / 3 * 50e-12 + 1 / 3 * 90e-12),
    (BOTH, 0.3e-9, 0.8e-9, 0.75 * 2 / 3 * 50e-12 + 0.25 * 2 / 3 * 100e-12 + 0.75 / 3 * 90e-12 + 0.25 / 3 * 170e-12)])
def test_a_constraint_table_is_read_between_the_points_of_its_last_interval(transposed, place, related, constrained, value):
    axes = {"related_pin_transition": RELATED_AXIS, "constrained_pin_transition": CONSTRAINED_AXIS}
    rows = ROWS
    if transposed:
        axes, rows = dict(reversed(axes.items())), [list(column) for column in zip(*ROWS)]
    found = constraints.between(axes, rows, place)
    assert found == (pytest.approx(related, rel=1e-12), pytest.approx(constrained, rel=1e-12), pytest.approx(value, rel=1e-12))


@pytest.mark.parametrize("at, value", [(0.3e-9, 170e-12), (1.3e-9, 270e-12), (0.005e-9, 100e-12 - 50e-12 / 18), (0.1e-9, 150e-12)])
def test_a_pulse_width_is_read_on_the_line_of_its_interval_or_the_nearest_one(at, value):
    assert grid.linear(RELATED_AXIS, [100e-12, 150e-12, 230e-12], at) == pytest.approx(value, rel=1e-12)


def test_a_pulse_width_table_is_read_at_the_middle_of_its_last_interval():
    assert constraints.between({"related_pin_transition": RELATED_AXIS}, [[100e-12, 150e-12, 230e-12]], RELATED) == (
        pytest.approx(0.3e-9, rel=1e-12), None, pytest.approx(170e-12, rel=1e-12))


def test_the_middle_is_geometric_and_rounded_to_four_digits_in_ns():
    assert constraints.middle(0.1225e-9, 1.5e-9) == pytest.approx(0.4287e-9, rel=1e-12)


@pytest.mark.parametrize("axes, rows, place, message", [
    ({"related_pin_transition": [0.1e-9]}, [[100e-12]], RELATED, "a pulse-width table of 1 index values has no related point"),
    ({"related_pin_transition": RELATED_AXIS}, [[100e-12, 150e-12, 230e-12]], CONSTRAINED, "has no constrained point"),
    ({"related_pin_transition": RELATED_AXIS}, [[100e-12, 150e-12, 230e-12]], BOTH, "has no both point"),
    ({"related_pin_transition": RELATED_AXIS, "constrained_pin_transition": [0.4e-9]}, [[50e-12]] * 3, BOTH,
     "needs two index values on each axis"),
    ({"constrained_pin_transition": CONSTRAINED_AXIS, "related_pin_transition": [0.1e-9]}, [[50e-12]] * 3, RELATED,
     "needs two index values on each axis")])
def test_a_table_without_two_index_values_on_an_axis_has_no_point_between_them(axes, rows, place, message):
    with pytest.raises(Failure, match=message):
        constraints.between(axes, rows, place)


def read_every(keys, path=EVERY):
    return constraints.read_tables(path, FULL, keys)


def test_every_table_of_the_flip_flop_is_read_with_its_axes_named_by_its_template():
    tables, load = read_every(list(TABLES))
    assert list(tables) == [key[:3] for key in TABLES] and load == pytest.approx(0.5e-15)
    axes, rows = tables[RECOVERY_KEY[:3]]
    assert list(axes) == ["constrained_pin_transition", "related_pin_transition"]
    assert axes["related_pin_transition"] == pytest.approx(RELATED_AXIS, rel=1e-12)
    assert axes["constrained_pin_transition"] == pytest.approx(CONSTRAINED_AXIS, rel=1e-12)
    assert rows[0] == pytest.approx([0.124e-9, 0.142e-9, 0.302e-9], rel=1e-12)
    axes, rows = tables[CLEAR_KEY[:3]]
    assert axes == {"related_pin_transition": pytest.approx(RELATED_AXIS, rel=1e-12)}
    assert rows == [pytest.approx([0.302e-9, 0.32e-9, 0.48e-9], rel=1e-12)]


@pytest.mark.parametrize("key", list(POINTS))
def test_the_case_tables_read_between_their_points_give_their_planes(key):
    axes, rows = read_every([key])[0][key[:3]]
    for place, (related, constrained, value) in zip(constraints.BETWEEN["pulse" if key[0] == PULSE else "constraint"], POINTS[key]):
        assert PLANES[key](related, constrained) == pytest.approx(value, abs=1e-12)
        assert constraints.between(axes, rows, place) == (pytest.approx(related * 1e-9, rel=1e-12),
                                                          None if constrained is None else pytest.approx(constrained * 1e-9, rel=1e-12),
                                                          pytest.approx(value * 1e-9, rel=1e-9))


def timing(pin, timing_type, change):
    """A change of the text of one timing group of one pin alone."""
    def apply(content):
        at = content.index(f'timing_type : "{timing_type}"', content.index(f'pin ("{pin}")'))
        start, end = content.rindex("timing () {", 0, at), content.index("\n            }\n", at)
        return content[:start] + change(content[start:end]) + content[end:]

    return apply


def template(name, change):
    """A change of the text of one template alone."""
    def apply(content):
        start = content.index(f'lu_table_template ("{name}")')
        end = content.index("\n    }\n", start)
        return content[:start] + change(content[start:end]) + content[end:]

    return apply


@pytest.mark.parametrize("key, change, message", [
    (RECOVERY_KEY, lambda content: content.replace('pin ("RESET_B")', 'pin ("RESET")'), "holds 0 pin RESET_B where one was expected"),
    (REMOVAL_KEY, timing("RESET_B", REMOVAL, lambda group: group.replace('related_pin : "CLK"', 'related_pin : "D"')),
     "pin RESET_B holds 0 removal_rising group from CLK"),
    (CLEAR_KEY, timing("RESET_B", PULSE, lambda group: group.replace('related_pin : "RESET_B"', 'related_pin : "CLK"')),
     "pin RESET_B holds 0 min_pulse_width group from RESET_B"),
    (LOW_KEY, timing("CLK", PULSE, lambda group: group.replace("fall_constraint", "fall_transition")), "min_pulse_width holds 0 fall_constraint"),
    (RECOVERY_KEY, timing("RESET_B", RECOVERY, lambda group: group.replace("rise_constraint", "fall_constraint")),
     "recovery_rising holds 0 rise_constraint"),
    (HIGH_KEY, timing("CLK", PULSE, lambda group: group.replace('index_1("0.01, 0.1, 0.9")', 'index_1("0.01, 0.9, 0.1")', 1)),
     "min_pulse_width rise_constraint has an axis that does not rise"),
    (REMOVAL_KEY, timing("RESET_B", REMOVAL, lambda group: group.replace('index_2("0.02, 0.4, 1.6")', 'index_2("0.02, 0.4, 0.4")')),
     "removal_rising rise_constraint has an axis that does not rise"),
    (CLEAR_KEY, template("pulse_3_1", lambda text: text.replace("related_pin_transition", "constrained_pin_transition")),
     "is indexed by constrained_pin_transition, not by the related pin's transition"),
    (RECOVERY_KEY, template("constraint_3x3_2", lambda text: text.replace('"constrained_pin_transition"', '"related_pin_transition"')),
     "is indexed by related_pin_transition and related_pin_transition, not by the related and the constrained pin's transitions"),
    (REMOVAL_KEY, template("constraint_3x3_3", lambda text: text.replace('"constrained_pin_transition"', '"input_net_transition"')),
     "not by the related and the constrained pin's transitions"),
    (CLEAR_KEY, timing("RESET_B", PULSE, lambda group: group.replace("0.32,", "fast,")), "lacks or garbles its template, index_1 or values"),
    (RECOVERY_KEY, timing("RESET_B", RECOVERY, lambda group: group.replace("0.18,", "fast,")),
     "lacks or garbles its template, index_1, index_2 or values"),
    (HIGH_KEY, timing("CLK", PULSE, lambda group: group.replace('values("0.201, 0.21, 0.29")', 'values("0.201, 0.21")')), "is not 1 by 3"),
    (HIGH_KEY, timing("CLK", PULSE, lambda group: group.replace('values("0.201, 0.21, 0.29")', 'values("0.201, 0.21, 0.29", "1, 2, 3")')),
     "is not 1 by 3"),
    (LOW_KEY, timing("CLK", PULSE, lambda group: group.replace("0.265", "nan")), "not finite"),
    (CLEAR_KEY, timing("RESET_B", PULSE, lambda group: group.replace('fall_constraint ("pulse_3_1")', 'fall_constraint ("pulse_3_9")')),
     "holds 0 template pulse_3_9")])
def test_a_missing_or_garbled_table_fails(tmp_path, key, change, message):
    path = tmp_path / EVERY.name
    path.write_text(change(EVERY.read_text()))
    with pytest.raises(Failure, match=message):
        read_every([key], path)


PULSE_ON_TWO_AXES = timing("CLK", PULSE, lambda group: group.replace(
    'rise_constraint ("pulse_3_1") {\n                    index_1("0.01, 0.1, 0.9");\n',
    'rise_constraint ("constraint_3x3_3") {\n                    index_1("0.01, 0.1, 0.9");\n                    index_2("0.02, 0.4, 1.6");\n'
).replace('values("0.201, 0.21, 0.29")', 'values("0.201, 0.201, 0.201", "0.21, 0.21, 0.21", "0.29, 0.29, 0.29")'))
RECOVERY_ON_ONE_AXIS = timing("RESET_B", RECOVERY, lambda group: re.sub(
    r'rise_constraint \("constraint_3x3_2"\) \{[^}]*\}', 'rise_constraint ("pulse_3_1") {\n                    index_1("0.01, 0.1, 0.9");\n'
    '                    values("0.142, 0.18, 0.34");\n                }', group))


# A pulse width stands on the related pin's slew alone and a constraint on both pins' slews (doc/method.rst, Sequential
# cells), so a table on the other family's axes is garbled.
@pytest.mark.parametrize("key, change", [(HIGH_KEY, PULSE_ON_TWO_AXES), (RECOVERY_KEY, RECOVERY_ON_ONE_AXIS)])
def test_a_table_on_the_axes_of_the_other_family_fails_naming_the_table(tmp_path, register_session, key, change):
    path = tmp_path / EVERY.name
    path.write_text(change(EVERY.read_text()))
    assert path.read_text() != EVERY.read_text()
    with pytest.raises(Failure, match=f"{key[0]} {key[2]}_constraint"):
        register_checked(tmp_path, key, path)


def test_the_table_members_are_the_shapes_of_the_characterisation():
    shapes = sequential.shapes(FLOP)
    assert {key[:3] for key in TABLES} == set(shapes)
    for key, members in TABLES.items():
        assert [(shape.old, shape.reach, dict(shape.levels), shape.related) for shape in shapes[key[:3]]] == [
            (member.stored, member.reaches, member.levels(FLOP), key[3]) for member in members]
        assert {(member.timing_type, member.pin(FLOP), member.edge) for member in members} == {key[:3]}
        assert len({member.prefix for member in members}) == len(members)


def stored(waves, begin):
    """The level that the setting of a run leaves stored: zero where the clear pin stands low as the events begin, else
    the data pin's level at the clock's last rise before them, or the clear's zero where the clock has not risen."""
    if level_at(waves["reset_b"], begin) < 0.5:
        return 0
    captures = [end for (start, was), (end, becomes) in zip(waves["clk"], waves["clk"][1:]) if end < begin - 1e-12 and becomes > was]
    return round(level_at(waves["d"], captures[-1])) if captures else 0


def moving(points, after):
    """The segments of a source that move, from after on, as (start, end, share moved)."""
    return [(start, end, abs(becomes - was)) for (start, was), (end, becomes) in zip(points, points[1:]) if start >= after and becomes != was]


def slew(points, after, edge):
    """The slew in ns of the first move of a source from after on, from its slope."""
    start, end, share = moving(points, after)[0]
    return (end - start) / share / CONVENTIONS.ramp(1e-9, edge)


def pulse(points, after):
    """The width of a pulse from a source's level at after, between its crossing away and its crossing back or zero where
    it does not cross both ways, and the time of its crossing away."""
    edge = "rise" if level_at(points, after) < 0.5 else "fall"
    away = crossing(points, after, edge)
    back = crossing(points, away, "fall" if edge == "rise" else "rise") if away is not None else None
    return (back - away if back is not None else 0.0), (away or after)


class Register:
    """Control text answered as ngspice would on a flip-flop's recovery, removal and pulse-width runs. Each member passes
    from its answer on: the plane of its table at the run's slews (PLANES), times factor, moved by moved (BELOW unless
    given). The setting stores as stored finds.

    Where the clear pin lets go at least the recovery before the clock's edge, the clock stores D's one. Where it lets
    go at least the removal after the edge, Q keeps the cleared zero, and in between Q rises after late times DELAY. A
    pulse at least as wide as its answer moves Q, a clock's to D's level from its rising crossing and a clear's to zero
    from its falling one. A narrower pulse leaves Q where it stood. Q rises after DELAY and falls after FALL, and its
    crossing is answered only where the control text asks for the edge and the threshold of Q's move."""

    def __init__(self, moved=None, factor=1.0, late=1.5, change=None):
        self.moved, self.factor, self.late, self.change = BELOW | (moved or {}), factor, late, change

    def __call__(self, text):
        values = {}
        for block in text.split("destroy all")[:-1]:
            values |= self.answer(block)
        return self.change(values) if self.change else values

    def truth(self, member, related, constrained=0.0):
        return self.factor * PLANES[NAMED[member.prefix]](related, constrained) * 1e-9 + self.moved.get(member, 0.0)

    def answer(self, block):
        name = re.search(r"meas tran (\w+)_reached", block)[1]
        begin = float(re.search(r" from=(\S+)", block)[1])
        waves = sources(block)
        old, after, values = stored(waves, begin), begin - 1e-12, {}
        level, at = old, None
        if moving(waves["clk"], after) and moving(waves["reset_b"], after):
            clock, clear = crossing(waves["clk"], after), crossing(waves["reset_b"], after)
            related, constrained = slew(waves["clk"], after, "rise"), slew(waves["reset_b"], after, "rise")
            values = {f"{name}_related": clock, f"{name}_constrained": clear}
            if clock - clear >= self.truth(RECOVERING, related, constrained):
                level, at = 1, clock + DELAY
            elif clear - clock < self.truth(REMOVING, related, constrained):
                level, at = 1, clock + self.late * DELAY
        elif moving(waves["clk"], after):
            high = level_at(waves["clk"], after) > 0.5
            member = {(0, 0): HIGH_FROM_ZERO, (0, 1): HIGH_FROM_ONE, (1, 0): LOW_FROM_ZERO, (1, 1): LOW_FROM_ONE}[(high, old)]
            width, away = pulse(waves["clk"], after)
            if width >= self.truth(member, slew(waves["clk"], after, "fall" if high else "rise")):
                level, at = 1 - old, away + (width if high else 0.0) + (FALL if old else DELAY)
        elif moving(waves["reset_b"], after):
            member = CLEAR_CLOCK_HIGH if level_at(waves["clk"], after) > 0.5 else CLEAR_CLOCK_LOW
            width, away = pulse(waves["reset_b"], after)
            if width >= self.truth(member, slew(waves["reset_b"], after, "fall")):
                level, at = 0, away + FALL
        values |= {f"{name}_before": old * VDD, f"{name}_high": max(level, old) * VDD, f"{name}_low": min(level, old) * VDD,
                   f"{name}_final": level * VDD}
        toward = "rise" if old == 0 else "fall"
        asked = re.search(rf"meas tran {name}_reached when v\(q\)=(\S+) {toward}=LAST\n", block)
        if at is not None and asked and float(asked[1]) == pytest.approx(CONVENTIONS.output_threshold[toward] * VDD, abs=1e-6):
            values[f"{name}_reached"] = at
        return values


def levels(waves, begin):
    """The pins' levels just before the events begin."""
    return {pin: level_at(waves[pin.lower()], begin - 1e-12) for pin in (FLOP.clock, FLOP.data, FLOP.clear)}


@pytest.mark.parametrize("member, sign", [(RECOVERING, -1), (REMOVING, 1)])
@pytest.mark.parametrize("related_slew, constrained_slew", [(10e-12, 1.5e-9), (1.5e-9, 10e-12)])
@pytest.mark.parametrize("separation", [-300e-12, 80e-12])
def test_the_clear_pin_lets_go_before_the_clock_for_a_recovery_and_after_it_for_a_removal(member, sign, related_slew, constrained_slew,
                                                                                          separation):
    running = sweep()
    block, placed, timed = running.block("k0", member, separation, related_slew, constrained_slew, 1e-9)
    waves = sources(block)
    assert crossing(waves["clk"], running.begin - 1e-12) == pytest.approx(placed["related"], abs=1e-17)
    assert crossing(waves["reset_b"], running.begin - 1e-12) == pytest.approx(placed["constrained"], abs=1e-17)
    assert placed["constrained"] - placed["related"] == pytest.approx(sign * separation, abs=1e-17)
    assert timed == placed["related"]
    assert re.search(rf"meas tran k0_constrained when v\(reset_b\)={CONVENTIONS.input_threshold['rise'] * VDD:.6g} rise=1 "
                     rf"td={running.begin:.6g}\n", block)

    # one rise of each at its slew, the earlier from where the events begin, from a cleared zero with D high
    ramps = {pin: moving(waves[pin], running.begin - 1e-15) for pin in ("clk", "reset_b", "d")}
    assert [end - start for start, end, _ in ramps["clk"]] == [pytest.approx(1.25 * related_slew)]
    assert [end - start for start, end, _ in ramps["reset_b"]] == [pytest.approx(1.25 * constrained_slew)]
    assert ramps["d"] == []
    assert min(ramps["clk"][0][0], ramps["reset_b"][0][0]) == pytest.approx(running.begin, abs=1e-17)
    assert levels(waves, running.begin) == member.levels(FLOP) == {"CLK": 0, "D": 1, "RESET_B": 0}
    assert stored(waves, running.begin) == member.stored == 0


PULSES = [HIGH_FROM_ZERO, HIGH_FROM_ONE, LOW_FROM_ZERO, LOW_FROM_ONE, CLEAR_CLOCK_LOW, CLEAR_CLOCK_HIGH]


@pytest.mark.parametrize("member", PULSES)
@pytest.mark.parametrize("related_slew, separation", [(10e-12, 300e-12), (1.5e-9, 3.5e-9)])
def test_a_pulse_crosses_away_as_the_events_begin_and_back_after_its_width(member, related_slew, separation):
    running = sweep()
    block, placed, timed = running.block("k0", member, separation, related_slew, None, 1e-9)
    waves = sources(block)
    pin, away = member.pin(FLOP).lower(), member.edge
    back = "fall" if away == "rise" else "rise"
    first = crossing(waves[pin], running.begin - 1e-12, away)
    assert first == pytest.approx(running.begin + running.reach(away) * CONVENTIONS.ramp(related_slew, away), abs=1e-17)
    assert crossing(waves[pin], first, back) == pytest.approx(first + separation, abs=1e-17)
    assert [end - start for start, end, _ in moving(waves[pin], running.begin - 1e-15)] == [
        pytest.approx(CONVENTIONS.ramp(related_slew, away)), pytest.approx(CONVENTIONS.ramp(related_slew, back))]
    assert moving(waves[pin], running.begin - 1e-15)[0][0] == pytest.approx(running.begin, abs=1e-17)

    # timed from the clock's rising crossing or the clear's falling one, with no input crossing measured
    assert placed == {}
    assert timed == pytest.approx(first + (separation if member.part == "clock" and away == "fall" else 0.0), abs=1e-17)
    assert "_related" not in block and "_constrained" not in block

    # the other pins stand still at the member's levels from before the events
    assert levels(waves, running.begin) == member.levels(FLOP)
    assert stored(waves, running.begin) == member.stored
    assert all(moving(waves[other], running.begin - 1e-15) == [] for other in ("clk", "d", "reset_b") if other != pin)
    toward = "rise" if member.new else "fall"
    assert re.search(rf"meas tran k0_reached when v\(q\)={CONVENTIONS.output_threshold[toward] * VDD:.6g} {toward}=LAST\n", block)


@pytest.mark.parametrize("member", PULSES)
@pytest.mark.parametrize("related_slew", [10e-12, 1.5e-9])
def test_a_pulse_shorter_than_its_ramps_is_a_triangle_that_peaks_short_of_the_other_rail(member, related_slew):
    running = sweep()
    separation = 0.8 * related_slew
    block, _, timed = running.block("k0", member, separation, related_slew, None, 1e-9)
    points, base = sources(block)[member.pin(FLOP).lower()], member.before
    after = [level for time, level in points if running.begin - 1e-15 <= time < 1.0]
    assert len(after) == 3 and after[0] == after[2] == base and 0.0 < after[1] < 1.0
    away, back = member.edge, "fall" if member.edge == "rise" else "rise"
    first = crossing(points, running.begin - 1e-12, away)
    assert crossing(points, first, back) == pytest.approx(first + separation, abs=1e-17)
    assert timed == pytest.approx(first + (separation if member.part == "clock" and away == "fall" else 0.0), abs=1e-17)


@pytest.mark.parametrize("member, table, runs", [
    (HIGH_FROM_ZERO, 1e-12, [(0.0, False), (5e-12, False), (4e-9, True)]),
    (RECOVERING, 1.99e-9, [(1.791e-9, True), (2e-9, True), (-2e-9, False)])])
def test_a_bisection_between_points_keeps_its_bracket_within_the_characterisations(member, table, runs):
    whole = sequential.PULSES if member.timing_type == PULSE else sequential.BRACKET
    found = sweep(Register()).bisect(member, table, constraints.arc_bound(table, LIMITS), 0.3e-9, 0.4e-9, DELAY, 1e-9, whole)
    assert [(run["separation"], run["passed"]) for run in found[:3]] == [(pytest.approx(separation, abs=1e-18), passed) for separation, passed in runs]
    assert near(constraints.answer(found)[0], Register().truth(member, 0.3, 0.4))


def test_a_bracket_already_at_the_end_that_it_would_widen_to_stops_there():
    found = sweep(Register(moved={HIGH_FROM_ZERO: -1e-9})).bisect(HIGH_FROM_ZERO, 1e-12, 2e-12, 0.3e-9, None, DELAY, 1e-9, sequential.PULSES)
    assert [(run["separation"], run["passed"]) for run in found] == [(0.0, True), (pytest.approx(5e-12, abs=1e-18), True)]


def register_checked(tmp_path, key, path=EVERY):
    return constraints.check(KIT, KIT.library("hd"), "dfrtp_1", "nominal", kits.corners("hd")["tt_025"], tmp_path, path, key)


@pytest.fixture
def register_session(monkeypatch):
    return faked(monkeypatch, Register())


def near(answer, true):
    """Whether a bisection's answer is the passing end of its last interval above the true answer."""
    return true - 1e-16 <= answer <= true + INTERVAL + 1e-16


@pytest.mark.parametrize("key", list(POINTS))
def test_a_right_table_passes_between_its_points(tmp_path, register_session, key):
    result = register_checked(tmp_path, key)
    assert result["load"] == pytest.approx(0.5e-15)
    places = constraints.BETWEEN["pulse" if key[0] == PULSE else "constraint"]
    assert [(item["timing_type"], item["pin"], item["edge"], item["related_pin"], item["entry"], item["method"]) for item in result["items"]] == [
        (*key, place, "bisection") for place in places]
    for item, (related, constrained, table) in zip(result["items"], POINTS[key]):
        assert item["related_slew"] == pytest.approx(related * 1e-9, rel=1e-12)
        assert item["constrained_slew"] == (None if constrained is None else pytest.approx(constrained * 1e-9, rel=1e-12))
        assert item["table"] == pytest.approx(table * 1e-9, rel=1e-9)
        assert near(item["answer"], item["table"]) and item["passed"]
        assert [member["settled"] for member in item["members"]] == [None if delay is None else pytest.approx(delay) for delay in SETTLED[key]]


def shifted(key, shift):
    return {member: BELOW.get(member, 0.0) + shift for member in TABLES[key]}


# An answer a passes a table value T above it where T - a is at most 5 % of a, so where a >= T / 1.05, and one below it
# where a <= T / 0.95. The bisection's answer lies within its last interval above the model's.
@pytest.mark.parametrize("key", [RECOVERY_KEY, HIGH_KEY])
@pytest.mark.parametrize("factor, shift, passed", [
    (1 / 1.05, 1e-15, True), (1 / 1.05, -INTERVAL - 1e-15, False), (1 / 0.95, -INTERVAL - 1e-15, True), (1 / 0.95, 1e-15, False)])
def test_a_table_between_points_passes_within_the_arc_bound_and_fails_just_past_it(tmp_path, register_session, key, factor, shift, passed):
    register_session.factor = factor
    register_session.moved |= shifted(key, shift)
    for item in register_checked(tmp_path, key)["items"]:
        assert near(item["answer"], factor * item["table"] + shift)
        assert item["bound"] == pytest.approx(0.05 * item["answer"], rel=1e-12)
        assert item["passed"] is passed


@pytest.mark.parametrize("key, shift, far", [(RECOVERY_KEY, -1e-9, -2e-9), (RECOVERY_KEY, 1e-9, 2e-9), (HIGH_KEY, -0.15e-9, 0.0),
                                             (HIGH_KEY, 1e-9, 4e-9)])
def test_an_answer_far_outside_the_bracket_is_found_by_widening_to_the_whole_bracket(tmp_path, register_session, key, shift, far):
    register_session.moved |= shifted(key, shift)
    result = register_checked(tmp_path, key)
    for item in result["items"]:
        for member in item["members"]:
            assert [run["passed"] for run in member["runs"][:3]] == [shift < 0, shift < 0, shift > 0]
            assert member["runs"][2]["separation"] == far
        assert near(item["answer"], item["table"] + shift)
        assert -shift - INTERVAL - 1e-16 <= item["difference"] <= -shift + 1e-16
        assert not item["passed"]
    assert all(f"; {constraints.signed(item['difference'])} ps against" in line for item, line in zip(result["items"], constraints.lines(result)))


@pytest.mark.parametrize("key, shift, reason", [(RECOVERY_KEY, -3e-9, "every run passes"), (REMOVAL_KEY, 3e-9, "every run fails from Q stored 0"),
                                                (HIGH_KEY, -1e-9, "every run passes")])
def test_a_far_end_with_the_same_verdict_leaves_the_item_without_an_answer(tmp_path, register_session, key, shift, reason):
    register_session.moved |= shifted(key, shift)
    result = register_checked(tmp_path, key)
    for item in result["items"]:
        assert [len(member["runs"]) for member in item["members"]] == [3] * len(item["members"])
        assert {name: item[name] for name in ("answer", "difference", "bound", "passed", "reason")} == {
            "answer": None, "difference": None, "bound": None, "passed": False, "reason": reason}
    assert all(line.endswith(", so the item has no answer") and ": fail, " in line for line in constraints.lines(result))


@pytest.mark.parametrize("key", [HIGH_KEY, LOW_KEY, CLEAR_KEY])
@pytest.mark.parametrize("moves", [(0.0, -3e-12), (-3e-12, 0.0)])
def test_a_pulse_width_is_the_larger_answer_of_its_members_in_either_order(tmp_path, register_session, key, moves):
    register_session.moved |= dict(zip(TABLES[key], moves))
    [item] = register_checked(tmp_path, key)["items"]
    for member, move in zip(item["members"], moves):
        assert near(member["answer"], item["table"] + move)
    assert item["answer"] == max(member["answer"] for member in item["members"])
    assert near(item["answer"], item["table"]) and item["passed"]
    assert [member["state"] for member in item["members"]] == (["1, clock 0", "1, clock 1"] if key == CLEAR_KEY else ["0", "1"])


@pytest.mark.parametrize("name, figure", [("rec_clear_r00_settled", "related"), ("rec_clear_r00_3", "constrained"), ("rem_clear_r00_1", "high"),
                                          ("min_clock_r10_settled", "final"), ("min_clock_f00_4", "low"), ("min_clear_f11_2", "before")])
@pytest.mark.parametrize("value", [None, math.nan, -math.inf])
def test_a_missing_or_infinite_figure_between_points_fails(tmp_path, register_session, name, figure, value):
    register_session.change = changed(name, figure, value)
    with pytest.raises(Failure, match=f"^constraints hd nominal tt_025 dfrtp_1: run {name}: ngspice gave no {figure} figure$"):
        register_checked(tmp_path, NAMED[name.rsplit("_", 1)[0]])


@pytest.mark.parametrize("key, moved, change, message", [
    (HIGH_KEY, {HIGH_FROM_ZERO: 5e-9}, None, "run min_clock_r00_settled: the min_pulse_width run whose clock pulse lasts 4 ns did not store 1"),
    (LOW_KEY, {LOW_FROM_ONE: 5e-9}, None, "run min_clock_f10_settled: the min_pulse_width run whose clock pulse lasts 4 ns did not store 0"),
    (CLEAR_KEY, {CLEAR_CLOCK_HIGH: 5e-9}, None, "run min_clear_f11_settled: the min_pulse_width run whose clear pulse lasts 4 ns did not store 0"),
    (CLEAR_KEY, {}, changed("min_clear_f10_settled", "final", 0.1 * VDD + 1e-6), "run min_clear_f10_settled: .* did not store 0"),
    (RECOVERY_KEY, {RECOVERING: 3e-9, REMOVING: -3e-9}, None,
     "run rec_clear_r00_settled: the recovery_rising run whose clear pin leads the clock by 2 ns did not store 1")])
def test_a_settled_run_between_points_that_does_not_store_the_new_level_fails(tmp_path, register_session, key, moved, change, message):
    register_session.moved |= moved
    register_session.change = change
    with pytest.raises(Failure, match=f"^constraints hd nominal tt_025 dfrtp_1: {message}$"):
        register_checked(tmp_path, key)


def test_a_pulse_item_is_reported_with_one_slew_and_the_clock_level_of_a_clear(tmp_path, register_session):
    result = register_checked(tmp_path, CLEAR_KEY)
    rows = constraints.report([result]).splitlines()
    where = f"{HEAD} min_pulse_width RESET_B fall between points along the related pin's axis | 300 ps"
    assert rows[-2:] == [
        f"{where} | 1, clock 0 | 360.00 ps | 360.00 ps | +0.000 ps | 18.000 ps | 359.86 ps, Q does not cross | 360.00 ps, Q at 290.00 ps | "
        "290.00 ps | pass |",
        f"{where} | 1, clock 1 | 360.00 ps | 340.03 ps | +19.969 ps | 18.000 ps | 339.89 ps, Q does not cross | 340.03 ps, Q at 290.00 ps | "
        "290.00 ps | pass |"]

    # the line tells the two members apart by the clock's level, as the report does
    [line] = constraints.lines(result)
    assert line.startswith("constraints hd nominal tt_025 dfrtp_1 min_pulse_width RESET_B fall between points along the related pin's axis: "
                           "pass, table 360 ps, bisection 324 to 396 ps at slew 300 ps (RESET_B), where the runs first pass at 360 ps ")
    assert "from Q stored 1, clock 0 and " in line and "from Q stored 1, clock 1; +0.000 ps against 18.000 ps" in line


class Serial:
    """A pool that runs its work in this process, in order."""

    def __init__(self, workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, *arguments):
        return list(map(function, *arguments))


def parted(failing=None):
    """A check() that returns one item of each part, named by its table, the grid part's setup where table is None. The
    grid part alone names its Liberty file, and the table failing fails."""
    def check(kit, library, cell, hook, corner, build, path, table):
        timing_type, pin, edge, related = table or (SETUP, "D", "rise", "CLK")
        members = [entry(verdicts("FFFPPP"))]
        value = 10e-12 if failing and table == failing else -3.5e-12
        found = item(timing_type, value, members) | {"pin": pin, "edge": edge, "related_pin": related}
        return {"library": library.name, "hook": hook, "corner": corner.name, "cell": cell, "liberty": "grid" if table is None else "table",
                "items": [found], "index": [] if table is None else [{"timing_type": timing_type, "pin": pin, "edge": edge,
                                                                         "related": [1e-11, 1.5e-9], "constrained": None}]}

    return check


def merged(tmp_path, monkeypatch, failing=None):
    monkeypatch.setattr(constraints.concurrent.futures, "ProcessPoolExecutor", Serial)
    monkeypatch.setattr(constraints, "check", parted(failing))
    corners = kits.corners("hd")
    return constraints.run(KIT, [KIT.library("hd")], {("hd", "nominal"): ["dfrtp_1", "inv_8"], ("hd", "idmult"): ["dfrtp_1"]},
                           lambda library: [corners["tt_025"], corners["tt_100"]], tmp_path)


def test_each_table_runs_apart_and_is_merged_into_one_result_per_library_hook_corner_and_cell(tmp_path, monkeypatch):
    assert merged(tmp_path, monkeypatch) == f"{4 * (1 + len(TABLES))} items pass"
    for hook in ("nominal", "idmult"):
        results = json.loads((tmp_path / "constraints" / "hd" / f"{hook}.json").read_text())
        assert [(result["hook"], result["corner"], result["cell"], result["liberty"]) for result in results] == [
            (hook, "tt_025", "dfrtp_1", "grid"), (hook, "tt_100", "dfrtp_1", "grid")]
        for result in results:
            assert [(item["timing_type"], item["pin"], item["edge"], item["related_pin"]) for item in result["items"]] == [
                (SETUP, "D", "rise", "CLK"), *TABLES]


def test_a_failing_table_fails_the_run_naming_its_line(tmp_path, monkeypatch):
    with pytest.raises(Failure, match=f"^the constraint check fails 4 of {4 * (1 + len(TABLES))} items, first constraints hd nominal tt_025 "
                                      "dfrtp_1 min_pulse_width RESET_B fall at the middle entry: fail, "):
        merged(tmp_path, monkeypatch, CLEAR_KEY)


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


def test_the_report_counts_the_index_values_of_each_table_read_between_points():
    pulse = {"timing_type": PULSE, "pin": "CLK", "edge": "rise", "related": [1e-11, 1.225e-10, 1.5e-9], "constrained": None}
    setup = {"timing_type": SETUP, "pin": "D", "edge": "rise", "related": [1e-11, 1.225e-10, 4.286e-10, 1.5e-9],
             "constrained": [1e-11, 1.5e-9]}
    both = result("hd", []) | {"index": [setup, pulse]}
    alone = result("hdll", []) | {"index": [setup]}
    rows = constraints.report([both, alone]).splitlines()
    head = rows.index("| library | hook | corner | cell | setup_rising D rise | min_pulse_width CLK rise |")
    assert rows[head + 2:head + 4] == ["| hd | nominal | tt_025 | dfrtp_1 | 4 by 2 | 3 |", "| hdll | nominal | tt_025 | dfrtp_1 | 4 by 2 | none |"]


def test_a_report_without_a_table_read_between_points_has_no_count_of_index_values():
    rows = constraints.report([result("hd", [])]).splitlines()
    assert not [row for row in rows if "index values" in row]
