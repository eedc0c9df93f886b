import dataclasses
import re
from pathlib import Path

import pytest

from mostrain import characterise, states
from mostrain import kit as kits
from mostrain.conventions import Conventions
from mostrain.errors import Failure

KIT = kits.load()
CELL = KIT.cell("einvp_2")
CORNER = kits.Corner("tt_025", "tt", 1.8, 25.0)
HALF = {"rise": 0.5, "fall": 0.5}
CONVENTIONS = Conventions(source="test", time=1e-9, capacitance=1e-12, voltage=1.0, leakage=1e-9, input_threshold=HALF,
                          output_threshold=HALF, slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                          slew_derate=1.0)


class Session:
    """A stand-in for an ngspice session that records what it is sent and answers every leakage state."""

    def __init__(self):
        self.sent = []

    def send(self, commands):
        self.sent.append(commands)
        return {f"l{at}_power": 1e-12 for at in range(4)}


def job():
    return characterise.Job(Session(), CELL, CONVENTIONS, CORNER, KIT.grid, (5.0, 2e-12))


def member(kind, edge):
    return next(one for one in job().sensitisations if one.kind == kind and edge in one.edges)


def ramp_start(text):
    return float(re.search(r"alter @vte\[pwl\] = \[ 0 \S+ (\S+) ", text)[1])


@pytest.mark.parametrize("edge, level", [("rise", 0), ("fall", 1.8)])
def test_an_enable_holds_its_output_at_the_opposite_rail_and_lets_go_before_the_ramp(edge, level):
    text = job().block("p0", member(states.ENABLE, edge), edge, 100e-12, 1e-15, 6e-9)
    assert f"alter @vpullz[pwl] = [ 0 {level:g} 1 {level:g} ]" in text
    assert "alter @vholdz[pwl] = [ 0 0 1e-10 0.001 5.1e-09 0.001 5.2e-09 0 1 0 ]" in text
    assert ramp_start(text) == pytest.approx(characterise.HELD + characterise.LEAD, rel=1e-9, abs=0)
    assert text.rstrip().endswith("alter @vholdz[pwl] = [ 0 0 1 0 ]")
    assert "rpullz" not in text


@pytest.mark.parametrize("edge, level", [("rise", 0.72), ("fall", 1.08)])
def test_a_disable_holds_its_output_at_the_output_threshold_of_its_edge(edge, level):
    # unequal thresholds, so that a level taken from the other edge shows
    conventions = dataclasses.replace(CONVENTIONS, output_threshold={"rise": 0.4, "fall": 0.6})
    found = characterise.Job(Session(), CELL, conventions, CORNER, KIT.grid, (5.0, 2e-12))
    text = found.block("p0", member(states.DISABLE, edge), edge, 100e-12, 1e-15, 6e-9)
    assert f"alter @vpullz[pwl] = [ 0 {level:g} 1 {level:g} ]" in text and "alter rpullz = 0.01" in text
    assert "let p0_share = p0_on * 0.1" in text and "meas tran p0_off when i(vpullz)=$&p0_share cross=last" in text
    assert ramp_start(text) == pytest.approx(characterise.LEAD, rel=1e-9, abs=0)
    assert text.rstrip().endswith("alter rpullz = 1e+15")
    assert "vholdz" not in text


def disabled(edge, **values):
    point = (member(states.DISABLE, edge), edge, 100e-12, 1e-15)
    found = {"input": 1e-10, "on": -3e-4 if edge == "rise" else 3e-4, "off": 1.2e-10, "final": 1e-9, "supply": -1e-14, "charge": 1e-15} | values
    return job().disabled(point, "p0", {f"p0_{key}": value for key, value in found.items() if value is not None}, 1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_disable_runs_to_the_current_falling_to_its_share(edge):
    assert disabled(edge)["delay"] == pytest.approx(20e-12, rel=1e-9)


@pytest.mark.parametrize("edge, final, settled", [("rise", -2.99e-5, True), ("rise", -3.01e-5, False), ("fall", 2.99e-5, True),
                                                  ("fall", 3.01e-5, False), ("rise", 3.01e-5, False)])
def test_a_disable_whose_current_still_stands_above_its_share_widens_its_window(edge, final, settled):
    assert (disabled(edge, final=final) is not None) is settled


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_disable_with_no_crossing_widens_its_window(edge):
    assert disabled(edge, off=None) is None


@pytest.mark.parametrize("edge, on", [("rise", 3e-4), ("fall", -3e-4)])
def test_a_driver_that_carried_current_the_wrong_way_fails(edge, on):
    with pytest.raises(Failure, match="not toward the"):
        disabled(edge, on=on)


def test_a_disable_figure_that_is_not_finite_fails():
    with pytest.raises(Failure, match="not finite"):
        disabled("rise", input=float("nan"))


def test_a_combinational_arc_of_a_three_state_cell_leaves_the_pulls_open():
    text = job().block("p0", member("combinational", "rise"), "rise", 100e-12, 1e-15, 6e-9)
    assert "pullz" not in text and "holdz" not in text


def test_only_three_state_outputs_get_the_pulls(tmp_path):
    ports = ["VGND", "VPWR", "VPB", "VNB", "TE", "Z", "A"]
    deck = characterise.cell_deck(KIT.library("hd"), CELL, "nominal", CORNER, Path(tmp_path, "cell.spice"), ports)
    assert "rpullz z pullz 1e+15" in deck and "bholdz z 0 i=v(holdz)*(v(z)-v(pullz))" in deck
    plain = characterise.cell_deck(KIT.library("hd"), KIT.cell("inv_8"), "nominal", CORNER, Path(tmp_path, "cell.spice"), ports)
    assert "pull" not in plain and "hold" not in plain


def test_leakage_sets_the_circuit_up_anew_before_its_states():
    found = job()
    found.leakage()
    assert found.sessions["nominal"].sent[0] == "reset"
    assert len(found.sessions["nominal"].sent) == 5
