import re
from pathlib import Path

import pytest

from mostrain import characterise, states
from mostrain import kit as kits
from mostrain.conventions import Conventions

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


@pytest.mark.parametrize("edge, level, move", [("rise", 1.8, "+ 0.18"), ("fall", 0, "- 0.18")])
def test_a_disable_moves_its_output_against_the_pull_resistor(edge, level, move):
    text = job().block("p0", member(states.DISABLE, edge), edge, 100e-12, 1e-15, 6e-9)
    assert f"alter @vpullz[pwl] = [ 0 {level:g} 1 {level:g} ]" in text and "alter rpullz = 1e+06" in text
    assert f"let p0_level = p0_driven {move}" in text
    assert ramp_start(text) == pytest.approx(characterise.LEAD, rel=1e-9, abs=0)
    assert text.rstrip().endswith("alter rpullz = 1e+15")
    assert "vholdz" not in text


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
