import dataclasses

import pytest

from mostrain import states
from mostrain import kit as kits
from mostrain.errors import Failure

KIT = kits.load()
DFRTP = KIT.cell("dfrtp_1")
# a made-up flip-flop whose clear is active high
RESET = dataclasses.replace(DFRTP, inputs=("CLK", "D", "RESET"), ff=DFRTP.ff | {"clear": "RESET"})


def test_register_names_the_pins_of_dfrtp_1():
    assert states.register(DFRTP) == states.Register(clock="CLK", data="D", clear="RESET_B", clearing=0, output="Q")
    assert states.register(DFRTP).idle() == (0, 1)


def test_register_reads_a_clear_that_is_active_high():
    assert states.register(RESET) == states.Register(clock="CLK", data="D", clear="RESET", clearing=1, output="Q")
    assert states.register(RESET).idle() == (1, 0)


@pytest.mark.parametrize("change", [
    {"ff": DFRTP.ff | {"clocked_on": "CLK&D"}},
    {"ff": DFRTP.ff | {"clocked_on": "CK"}},
    {"ff": DFRTP.ff | {"next_state": "!D"}},
    {"ff": DFRTP.ff | {"clear": "!RST"}},
    {"ff": {key: value for key, value in DFRTP.ff.items() if key != "clear"}},
    {"ff": {key: value for key, value in DFRTP.ff.items() if key != "state"}},
    {"outputs": {"Q": "IQ", "Q_N": "IQ_N"}},
    {"outputs": {"Q": "IQ_N"}},
])
def test_register_refuses_a_flip_flop_it_cannot_build(change):
    with pytest.raises(Failure, match="dfrtp_1: this release builds a flip-flop"):
        states.register(dataclasses.replace(DFRTP, **change))


@pytest.mark.parametrize("change", [
    {"inputs": ("CLK", "D", "RESET_B", "SET_B"), "ff": DFRTP.ff | {"preset": "!SET_B"}},
    {"inputs": ("CLK", "D", "RESET_B", "DE")},
])
def test_register_refuses_a_flip_flop_with_an_input_it_does_not_drive(change):
    with pytest.raises(Failure):
        states.register(dataclasses.replace(DFRTP, **change))


def test_rising_edge_members_follow_the_data_pin():
    rising = [one for one in states.clocked(DFRTP) if one.kind == states.RISING_EDGE]
    assert [(one.pin, dict(one.state), one.edges, one.sense) for one in rising] == [
        ("CLK", {"D": 1, "RESET_B": 1}, ("rise",), "non_unate"),
        ("CLK", {"D": 0, "RESET_B": 1}, ("fall",), "non_unate"),
    ]
    assert [one.input_edge(one.edges[0]) for one in rising] == ["rise", "rise"]


def test_clear_members_take_every_state_of_clock_and_data():
    clear = [one for one in states.clocked(DFRTP) if one.kind == states.CLEAR]
    assert [dict(one.state) for one in clear] == [{"CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1)]
    assert {(one.pin, one.edges, one.sense, one.input_edge("fall")) for one in clear} == {
        ("RESET_B", ("fall",), "positive_unate", "fall")}


def test_clear_that_is_active_high_is_negative_unate_on_its_rise():
    clear = [one for one in states.clocked(RESET) if one.kind == states.CLEAR]
    assert len(clear) == 4
    assert {(one.pin, one.edges, one.sense, one.input_edge("fall")) for one in clear} == {("RESET", ("fall",), "negative_unate", "rise")}
    assert {dict(one.state)["RESET"] for one in states.clocked(RESET) if one.kind == states.RISING_EDGE} == {0}


def test_groups_of_dfrtp_1_and_their_edges():
    groups = states.groups(states.sensitisations(DFRTP))
    assert [(group.pin, group.sense, group.kind, len(group.members), group.edges) for group in groups] == [
        ("CLK", "non_unate", states.RISING_EDGE, 2, ("rise", "fall")),
        ("RESET_B", "positive_unate", states.CLEAR, 4, ("fall",)),
    ]
    assert groups[1].making("rise") == []
