import dataclasses

import pytest

from mostrain import logic, states
from mostrain import kit as kits

KIT = kits.load()
BOUND = (5.0, 2e-12)
POINTS = states.screening_points([1e-11, 1e-10, 1.5e-9], [5e-16, 5e-15, 5e-14])


@pytest.mark.parametrize("values, value, index", [
    ([1.0, 2.0], 2.0, 1),
    ([2.0, 1.0], 2.0, 0),
    ([-3e-12, -1e-12], -1e-12, 1),
    ([-1e-12, -3e-12], -1e-12, 0),
    ([1.0, 3.0, 2.0], 3.0, 1),
    ([2.0, 2.0], 2.0, 0),
    ([5.0], 5.0, 0),
])
def test_largest_gives_the_value_and_the_one_that_gave_it(values, value, index):
    assert states.largest(values) == (value, index)


def test_screening_points_are_the_corners_and_the_middle():
    assert POINTS == [(1e-11, 5e-16), (1e-11, 5e-14), (1.5e-9, 5e-16), (1.5e-9, 5e-14), (1e-10, 5e-15)]


def screened(delays):
    """The kept indices of states whose delays at the five screening points are given, one list per state."""
    members = list(range(len(delays)))
    return states.screen(members, lambda member, slew, load: delays[member][POINTS.index((slew, load))], POINTS, BOUND)


# At 100 ps the bound is 5 ps, so a tenth of it is 0.5 ps.
@pytest.mark.parametrize("delays, kept", [
    # one state slower at every point
    ([[100e-12] * 5, [110e-12] * 5], [1]),
    ([[110e-12] * 5, [100e-12] * 5], [0]),
    # states that cross: the second is slower at the middle point only, by 10 ps
    ([[110e-12] * 4 + [100e-12], [100e-12] * 4 + [110e-12]], [0, 1]),
    ([[100e-12] * 4 + [110e-12], [110e-12] * 4 + [100e-12]], [0, 1]),
    # slower somewhere by just under and just over a tenth of the bound
    ([[100e-12] * 5, [99e-12] * 4 + [100.49e-12]], [0]),
    ([[100e-12] * 5, [99e-12] * 4 + [100.51e-12]], [0, 1]),
    ([[99e-12] * 4 + [100.51e-12], [100e-12] * 5], [0, 1]),
    # equal states keep the first
    ([[100e-12] * 5, [100e-12] * 5, [100e-12] * 5], [0]),
    # the third state is slower than both others somewhere; the second never is
    ([[100e-12] * 5, [90e-12] * 5, [90e-12] * 4 + [120e-12]], [0, 2]),
])
def test_screening_keeps_every_state_that_is_slowest_somewhere(delays, kept):
    assert screened(delays) == kept


# Below 40 ps the 2 ps floor holds, so a tenth of the bound is 0.2 ps.
@pytest.mark.parametrize("late, kept", [(10.19e-12, [0]), (10.21e-12, [0, 1])])
def test_screening_margin_takes_the_floor_on_short_delays(late, kept):
    assert screened([[10e-12] * 5, [9e-12] * 4 + [late]]) == kept


def test_one_state_is_kept_without_screening():
    assert states.screen(["only"], None, POINTS, BOUND) == ["only"]


@pytest.mark.parametrize("cell, expected", [
    ("inv_8", [("A", "negative_unate", [""])]),
    ("xnor2_1", [("A", "negative_unate", ["!B"]), ("A", "positive_unate", ["B"]),
                 ("B", "negative_unate", ["!A"]), ("B", "positive_unate", ["A"])]),
    ("mux2i_1", [("A0", "negative_unate", ["!A1&!S", "A1&!S"]), ("A1", "negative_unate", ["!A0&S", "A0&S"]),
                 ("S", "negative_unate", ["!A0&A1"]), ("S", "positive_unate", ["A0&!A1"])]),
    ("a2bb2oi_1", [("A1_N", "positive_unate", ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]),
                   ("A2_N", "positive_unate", ["!A1_N&!B1&!B2", "!A1_N&!B1&B2", "!A1_N&B1&!B2"]),
                   ("B1", "negative_unate", ["!A1_N&A2_N&B2", "A1_N&!A2_N&B2", "A1_N&A2_N&B2"]),
                   ("B2", "negative_unate", ["!A1_N&A2_N&B1", "A1_N&!A2_N&B1", "A1_N&A2_N&B1"])]),
])
def test_timing_groups_follow_the_kit_one_per_pin_pair_and_sense(cell, expected):
    found = states.groups(states.sensitisations(KIT.cell(cell)))
    assert [(group.pin, group.sense, [member.when for member in group.members]) for group in found] == expected


@pytest.mark.parametrize("cell", ["inv_8", "xnor2_1", "mux2i_1", "a2bb2oi_1"])
def test_each_state_of_a_group_moves_the_output_in_the_group_sense(cell):
    spec = KIT.cell(cell)
    for group in states.groups(states.sensitisations(spec)):
        function = logic.Expression(spec.outputs[group.output])
        for member in group.members:
            low, high = (function({**dict(member.state), group.pin: level}) for level in (0, 1))
            assert (low, high) == ((False, True) if group.sense == "positive_unate" else (True, False))
            assert member.input_edge("rise") == ("rise" if group.sense == "positive_unate" else "fall")


def test_sequential_cells_take_their_clocked_arcs():
    found = states.sensitisations(KIT.cell("dfrtp_1"))
    assert found == states.clocked(KIT.cell("dfrtp_1"))
    assert {one.kind for one in found} == {states.RISING_EDGE, states.CLEAR}


def test_three_state_groups_follow_the_kit():
    found = states.groups(states.sensitisations(KIT.cell("einvp_2")))
    assert [(group.pin, group.kind, group.sense, [(member.when, member.edges, member.input_edge(member.edges[0]))
                                                  for member in group.members]) for group in found] == [
        ("A", "combinational", "negative_unate", [("TE", ("rise", "fall"), "fall")]),
        ("TE", "three_state_enable", "positive_unate", [("!A", ("rise",), "rise"), ("A", ("fall",), "rise")]),
        ("TE", "three_state_disable", "negative_unate", [("!A", ("fall",), "fall"), ("A", ("rise",), "fall")])]
    assert [member.when for member in found[1].making("fall")] == ["A"]


def test_an_active_low_enable_turns_the_senses_and_edges_round():
    spec = KIT.cell("einvp_2")
    found = states.groups(states.sensitisations(dataclasses.replace(spec, three_state={"Z": "TE"})))
    assert [(group.pin, group.kind, group.sense, [(member.when, member.edges, member.toward) for member in group.members])
            for group in found] == [
        ("A", "combinational", "negative_unate", [("!TE", ("rise", "fall"), None)]),
        ("TE", "three_state_enable", "negative_unate", [("!A", ("rise",), "fall"), ("A", ("fall",), "fall")]),
        ("TE", "three_state_disable", "positive_unate", [("!A", ("fall",), "rise"), ("A", ("rise",), "rise")])]


@pytest.mark.parametrize("three_state, message", [({"Z": "!A"}, "depends on its enable"), ({"Z": "0"}, "turns the driver")])
def test_a_three_state_output_whose_enable_cannot_be_told_fails(three_state, message):
    spec = dataclasses.replace(KIT.cell("einvp_2"), three_state=three_state)
    with pytest.raises(states.Failure, match=message):
        states.sensitisations(spec)


def preferred_screen(delays, preferred):
    members = list(range(len(delays)))
    return states.screen(members, lambda member, slew, load: delays[member][POINTS.index((slew, load))], POINTS, BOUND, preferred)


# At 100 ps a tenth of the bound is 0.5 ps. The state preferred (the one that nominal kept) stands alone while no other
# state is slower than it by more than that anywhere, even where the other is slower at more points.
@pytest.mark.parametrize("delays, preferred, kept", [
    ([[100e-12] * 5, [100.49e-12] * 5], 0, [0]),
    ([[100.49e-12] * 5, [100e-12] * 5], 1, [1]),
    ([[100e-12] * 5, [100.51e-12] * 5], 0, [0, 1]),
    ([[100.51e-12] * 5, [100e-12] * 5], 1, [0, 1]),
    # a preferred state that the group does not hold is no preference
    ([[100e-12] * 5, [100.49e-12] * 5], 7, [1]),
    ([[100.49e-12] * 5, [100e-12] * 5], None, [0]),
])
def test_a_preferred_state_stands_while_no_state_passes_it_by_the_margin(delays, preferred, kept):
    assert preferred_screen(delays, preferred) == kept
