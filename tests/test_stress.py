from pathlib import Path

import pytest

from mostrain import stress
from mostrain import kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "stress"
BUILD = Path(__file__).resolve().parent.parent / "build"
KIT = kits.load()
CORNER = kits.corners("hd")[stress.CORNER]
INVERTER = {"inverter": ("stress_inverter", CASES / "carries_sa.spice")}
# what showmod printed for hd a2bb2oi_1 X0, pfet_01v8_hvt W 1 L 0.15, in the build's stress step
SHOWMOD = (CASES / "showmod_pfet_01v8_hvt.txt").read_text()


COMMAND = stress.showmod({"instance": "m.xa2bb2oi_1.x0.msky130_fd_pr__pfet_01v8_hvt"})


def figures(text=SHOWMOD):
    return stress.parse(text.splitlines(), stress.MODEL, "the captured showmod", COMMAND)


def test_the_captured_showmod_is_read():
    found = figures()
    assert (found["saref"], found["ku0"], found["kvth0"], found["wpemod"], found["wmin"]) == (1.1e-6, 4.5e-8, 2.65e-8, 0, 1e-6)


@pytest.mark.parametrize("garbled, message", [
    (SHOWMOD.replace("1.1e-06", "?????????", 1), r"not understood: saref +\?{9}$"),
    (SHOWMOD.replace("wlod                     0", "wlod                     0 um"), r"not understood: wlod +0 um$"),
    (SHOWMOD.replace("      kvth0              2.65e-08\n", ""), r"printed no kvth0$"),
    ("No matching instances or models\n", r"not understood: No matching instances or models$"),
])
def test_a_garbled_or_missing_parameter_fails(garbled, message):
    with pytest.raises(Failure, match=message):
        figures(garbled)


# without a terminal type ngspice echoes a long command cut to its tail on a line of its own, as in CI
@pytest.mark.parametrize("echo, understood", [("<kvth0we k2we ku0we scref wpemod lmin lmax wmin wmax", True),
                                              ("<kvth0we k2we ku0we scref wpemod lmin lmax", False)])
def test_the_echo_of_the_command_is_passed_over_and_no_other_line(echo, understood):
    if understood:
        assert figures(echo + "\n" + SHOWMOD) == figures()
    else:
        with pytest.raises(Failure, match="not understood: <kvth0we"):
            figures(echo + "\n" + SHOWMOD)


def test_an_expression_in_a_card_fails():
    with pytest.raises(Failure, match=r"saref = \{1\.1E-6\*sw_lod\} is not a plain number"):
        stress.card_values(".model case.1 pmos lmin = 1.5E-7 saref = {1.1E-6*sw_lod}", ["lmin", "saref"], "the case")


def test_a_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Failure, match=r"the kit's model file .*/nokit/.* is missing"):
        stress.read(CORNER, INVERTER, tmp_path / "work")


def test_a_netlist_instance_with_sa_is_reported_as_carrying_it():
    _, found = stress.instances(*INVERTER["inverter"])
    assert [(device["device"], device["given"]) for device in found] == [("X0", {"sa": "0.3", "sb": "0.5"}), ("X1", {})]


@pytest.mark.flow
def test_the_clean_build_is_read_and_finds_the_three_devices(tmp_path):
    (tmp_path / "netlists").symlink_to(BUILD / "netlists")
    result = stress.measure(KIT, list(KIT.libraries.values()), tmp_path)
    assert stress.check(result) == []
    assert {row["device"] for row in result["rows"]} == {"nfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8"}
    assert result["second"]["bin"] == "phighvt_model.32"
    assert not any(instance["shifts"] for row in result["rows"] for instance in row["instances"])


@pytest.mark.flow
def test_an_instance_with_sa_and_sb_switches_the_lod_terms_on(tmp_path):
    rows, _ = stress.read(CORNER, INVERTER, tmp_path)
    shifted = {row["device"]: row["instances"][0]["shifts"] for row in rows}
    assert shifted == {"pfet_01v8_hvt": ["ku0", "kvsat", "kvth0"], "nfet_01v8": []}


# Bin 40 differs from bin 32 only in its width bounds, so only the bounds among the compared parameters catch it.
@pytest.mark.flow
@pytest.mark.parametrize("other", ("phighvt_model.1", "phighvt_model.40"))
def test_the_second_reading_catches_a_wrong_bin(other):
    kind = stress.subcircuits(CORNER.process)["pfet_01v8_hvt"]
    name, card = stress.chosen(kind, 1.0, 0.15)
    assert name == "phighvt_model.32"
    assert stress.compare(stress.card_values(card, stress.MODEL, "the kit"), figures(), "bin 32") == []
    assert stress.compare(stress.card_values(kind["cards"][other], stress.MODEL, "the kit"), figures(), other)


@pytest.mark.flow
def test_the_second_reading_catches_a_value_scaled_by_ten():
    kind = stress.subcircuits(CORNER.process)["pfet_01v8_hvt"]
    card = stress.card_values(stress.chosen(kind, 1.0, 0.15)[1], stress.MODEL, "the kit")
    scaled = {**figures(), "saref": 1.1e-5}
    assert stress.compare(card, scaled, "bin 32") == ["bin 32: saref is 1.1e-05 in ngspice and 1.1e-06 in the card"]
