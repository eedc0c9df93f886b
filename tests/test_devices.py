import re
import subprocess

import pytest

from mostrain import devices, spice
from mostrain import kit as kits
from mostrain.errors import Failure

SMALL = """
* a kit-like subcircuit with two bins
.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w}
* + mulu0  = sw_u0
+ delvto = {(sw_vth0+sw_vth0_mc)*(0.023*8/l+0.977)}
.model phighvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 xpart = 0 cgso = {5.9E-11/sw_ratio} cgdo = 5.9E-11
+ cj = 7E-4 cjsws = {9.2E-11*sw_cj} cjswgs = 2.4E-10 jss = 2.1E-5 jsws = 8.2E-10 lcgso = 3
.model phighvt_model.2 pmos
+ level = 54 lmin = 1.8E-7 cf = 1.2E-11 cgsl = 7E-12 cgdl = 7E-12
.ends sky130_fd_pr__pfet_01v8_hvt
"""


def lines():
    return devices.subcircuit(SMALL, "sky130_fd_pr__pfet_01v8_hvt", "the small case")


def test_the_hooked_copy_adds_to_the_kits_delvto_and_passes_mulu0():
    copy = devices.copy(lines(), "pfet_01v8_hvt", "hooked")
    assert copy[0] == ".subckt mostrain_hooked__pfet_01v8_hvt d g s b mult=1 mulu0=1 added_delvto=0"
    device = next(line for line in copy if line.lower().startswith("m"))
    assert "mostrain_hooked__phighvt_model " in device
    assert "delvto = {(sw_vth0+sw_vth0_mc)*(0.023*8/l+0.977)+added_delvto}" in device
    assert device.endswith("mulu0 = {mulu0}")
    assert [line.split()[1] for line in copy if line.startswith(".model")] == ["mostrain_hooked__phighvt_model.1",
                                                                                 "mostrain_hooked__phighvt_model.2"]
    assert "cgso = {5.9E-11/sw_ratio}" in next(line for line in copy if line.startswith(".model"))


def test_the_replica_carries_no_charge_on_every_bin():
    copy = devices.copy(lines(), "pfet_01v8_hvt", "replica")
    cards = [line for line in copy if line.startswith(".model")]
    assert len(cards) == 2
    for card in cards:
        values = dict(re.findall(r"(?<![\w.])(\w+) = (\S+)", card))
        for name, value in devices.CHARGELESS.items():
            assert values[name] == value
        assert "cj" not in values
        assert len(re.findall(r"(?<![\w.])cgso =", card)) == 1
        assert "lcgso = 3" in card or "lmin = 1.8E-7" in card
    assert "added_delvto" not in "\n".join(copy)


def test_a_device_line_without_delvto_gets_the_added_term_alone():
    text = SMALL.replace("+ delvto = {(sw_vth0+sw_vth0_mc)*(0.023*8/l+0.977)}\n", "")
    copy = devices.copy(devices.subcircuit(text, "sky130_fd_pr__pfet_01v8_hvt", "case"), "pfet_01v8_hvt", "hooked")
    assert "delvto = {added_delvto} mulu0 = {mulu0}" in next(line for line in copy if line.lower().startswith("m"))


@pytest.mark.parametrize("broken, message", [
    (SMALL.replace("phighvt_model l =", "other_model l ="), "does not name one of its own models"),
    (SMALL.replace(".model phighvt_model.2 pmos", "Mtwo d g s b phighvt_model l = 1\n.model phighvt_model.2 pmos"), "2 device lines"),
    (SMALL.replace("0.977)}", "0.977)"), "no closing brace"),
    (SMALL.replace("* + mulu0  = sw_u0", "+ mulu0 = 1"), "already sets mulu0"),
    (SMALL.replace(".model phighvt_model.1 pmos", "* none").replace(".model phighvt_model.2 pmos", "* none"), "no model card"),
])
def test_a_garbled_subcircuit_fails(broken, message):
    with pytest.raises(Failure, match=message):
        devices.copy(devices.subcircuit(broken, "sky130_fd_pr__pfet_01v8_hvt", "case"), "pfet_01v8_hvt", "hooked")


def test_a_missing_subcircuit_fails():
    with pytest.raises(Failure, match="has no subcircuit sky130_fd_pr__nfet_01v8"):
        devices.subcircuit(SMALL, "sky130_fd_pr__nfet_01v8", "the small case")


def test_a_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Failure, match="device file .*nokit.* is missing"):
        devices.generate(tmp_path)


@pytest.mark.flow
def test_hooked_copies_at_their_defaults_equal_the_kit_devices(tmp_path):
    path = devices.generate(tmp_path)
    corner = kits.corners("hd")["tt_025"]
    cases = [("pfet_01v8_hvt", "w=1 l=0.15", "s s", "0"), ("nfet_01v8", "w=0.65 l=0.15", "0 0", "vdd"),
             ("special_nfet_01v8", "w=0.36 l=0.15", "0 0", "vdd")]
    lines = ["* hooked copies at their defaults", spice.models(corner), f'.include "{path}"', ".temp 25",
             "vdd vdd 0 1.8", "vs s 0 1.8"]
    for at, (device, size, source, gate) in enumerate(cases):
        node = "g0" if gate == "0" else "vdd"
        for kind, prefix in (("kit", "sky130_fd_pr__"), ("hooked", devices.HOOKED)):
            drain = f"d_{kind}_{at}"
            lines += [f"v{drain} {drain} 0 {0 if gate == '0' else 1.8}",
                      f"x{kind}{at} {drain} {node} {source} {prefix}{device} {size}"]
    lines += ["vg0 g0 0 0", ".control", "op"]
    lines += [f"print i(vd_kit_{at}) i(vd_hooked_{at})" for at in range(len(cases))]
    lines += ["print @m.xkit0.msky130_fd_pr__pfet_01v8_hvt[delvto] @m.xhooked0.msky130_fd_pr__pfet_01v8_hvt[delvto]", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M)}
    for at in range(len(cases)):
        kit, hooked = values[f"i(vd_kit_{at})"], values[f"i(vd_hooked_{at})"]
        assert kit != 0 and hooked == pytest.approx(kit, rel=1e-7)
    assert values["@m.xhooked0.msky130_fd_pr__pfet_01v8_hvt[delvto]"] == values["@m.xkit0.msky130_fd_pr__pfet_01v8_hvt[delvto]"] != 0
