import json
import math
import shutil
from pathlib import Path

import pytest

from mostrain import capacitance, spice
from mostrain import kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "capacitance"
BUILD = Path(__file__).resolve().parent.parent / "build"
KIT = kits.load()
QUANTITIES = tuple(capacitance.QUANTITIES)
PLAIN = {"cgg": 1.2e-15, "cgd": 0.3e-15, "cdd": 0.8e-15, "css": 1.0e-15}


def finger(device, hook, bias):
    return {"kind": "finger", "device": device, "model": f"sky130_fd_pr__{device}", "w_um": 1.0, "l_um": 0.15,
            "parameters": "w=1 l=0.15", "hook": hook, "value": None, "bias": bias,
            **{f"{quantity}_f": PLAIN[quantity] for quantity in QUANTITIES}}


def replica(model, w_um, l_um, bias, value=0.0):
    return {"kind": "replica", "device": model.removeprefix("sky130_fd_pr__"), "model": model, "w_um": w_um, "l_um": l_um,
            "parameters": f"w={w_um:g} l={l_um:g}", "hook": "replica", "value": None, "bias": bias,
            **{f"{quantity}_f": value for quantity in QUANTITIES}}


def complete():
    rows = [finger(device, hook, bias) for device in capacitance.DESIGN for hook in capacitance.HOOKS for bias in capacitance.BIASES]
    rows += [replica(model, w_um, l_um, bias) for model, w_um, l_um in (("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
                                                                        ("sky130_fd_pr__nfet_01v8", 0.65, 0.15))
             for bias in capacitance.BIASES]
    return rows


def changed(rows, kind, quantity, value, bias="saturation"):
    """The rows with one quantity of the first idmult or replica row at the bias point set to value."""
    for row in rows:
        if row["kind"] == "finger" and kind == "idmult" and row["hook"] == "idmult" and row["bias"] == bias:
            row[f"{quantity}_f"] = value
            return rows
        if row["kind"] == "replica" and kind == "replica" and row["bias"] == bias:
            row[f"{quantity}_f"] = value
            return rows
    raise AssertionError("no row to change")


def placed(build, case):
    target = build / "calibration" / "ten_percent.csv"
    target.parent.mkdir(parents=True)
    shutil.copyfile(CASES / case, target)


def test_complete_rows_pass():
    assert capacitance.check(complete()) == []


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", (1, -1))
def test_idmult_within_the_bound_passes(quantity, sign):
    assert capacitance.BOUND == 0.001
    rows = changed(complete(), "idmult", quantity, PLAIN[quantity] * (1 + sign * 0.0009))
    assert capacitance.check(rows) == []


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", (1, -1))
def test_idmult_past_the_bound_fails(quantity, sign):
    rows = changed(complete(), "idmult", quantity, PLAIN[quantity] * (1 + sign * 0.0011))
    failures = capacitance.check(rows)
    assert len(failures) == 1
    assert failures[0].startswith(f"pfet_01v8_hvt idmult saturation: {quantity} ")


@pytest.mark.parametrize("quantity", ("cgg", "cdd", "css"))
@pytest.mark.parametrize("sign", (1, -1))
def test_mulu0_and_delvto_are_not_bounded(quantity, sign):
    rows = complete()
    for row in rows:
        if row["hook"] in ("mulu0", "delvto"):
            row[f"{quantity}_f"] = PLAIN[quantity] * (1 + sign * 0.05)
    assert capacitance.check(rows) == []


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", (1, -1))
def test_replica_below_zero_passes(quantity, sign):
    assert capacitance.ZERO_F == 1e-21
    assert capacitance.check(changed(complete(), "replica", quantity, sign * 0.9e-21)) == []


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", (1, -1))
def test_replica_past_zero_fails(quantity, sign):
    failures = capacitance.check(changed(complete(), "replica", quantity, sign * 1.1e-21))
    assert len(failures) == 1
    assert f"{quantity} is {sign * 1.1e-21:.3e} F" in failures[0]


@pytest.mark.parametrize("hook", capacitance.HOOKS)
def test_missing_hook_fails(hook):
    rows = [row for row in complete() if not (row["hook"] == hook and row["device"] == "nfet_01v8")]
    assert f"nfet_01v8 {hook} off: no row" in capacitance.check(rows)


@pytest.mark.parametrize("bias", capacitance.BIASES)
def test_missing_bias_point_fails(bias):
    rows = [row for row in complete() if not (row["kind"] == "finger" and row["hook"] == "idmult" and row["bias"] == bias)]
    assert capacitance.check(rows) == [f"pfet_01v8_hvt idmult {bias}: no row", f"nfet_01v8 idmult {bias}: no row"]


def test_missing_replica_bias_point_fails():
    rows = [row for row in complete() if not (row["kind"] == "replica" and row["bias"] == "linear" and row["w_um"] == 1.0)]
    assert capacitance.check(rows) == ["replica sky130_fd_pr__pfet_01v8_hvt W 1.0 L 0.15 linear: no row"]


def test_no_replica_fails():
    assert capacitance.check([row for row in complete() if row["kind"] == "finger"]) == ["no replica row"]


@pytest.mark.parametrize("value", (None, math.nan, "1e-15"))
def test_missing_value_fails(value):
    rows = changed(complete(), "idmult", "cdd", value, bias="linear")
    assert capacitance.check(rows) == ["pfet_01v8_hvt idmult linear: cdd has no value"]
    rows = changed(complete(), "replica", "css", value, bias="off")
    assert capacitance.check(rows) == ["replica sky130_fd_pr__pfet_01v8_hvt W 1.0 L 0.15 off: css has no value"]


def test_twice_measured_row_fails():
    rows = complete()
    assert capacitance.check(rows + [rows[0]]) == ["pfet_01v8_hvt plain off comes twice"]


def test_table_gives_femtofarads_and_the_change_against_plain():
    rows = complete()
    for row in rows:
        if row["hook"] == "delvto" and row["bias"] == "off" and row["device"] == "nfet_01v8":
            row["cgg_f"] = 1.224e-15
    rows[-1]["cdd_f"] = -0.5e-21
    lines = capacitance.table(rows).splitlines()
    assert "| nfet_01v8 | delvto | off | 1.2240 | 0.3000 | 0.8000 | 1.0000 | +2.0000 | +0.0000 | +0.0000 | +0.0000 |" in lines
    assert "| nfet_01v8 | plain | off | 1.2000 | 0.3000 | 0.8000 | 1.0000 |  |  |  |  |" in lines
    assert "| nfet_01v8 | 1 | 5e-07 |" in lines
    assert "| pfet_01v8_hvt | 1 | 0 |" in lines


def test_run_writes_both_files_and_names_each_failure(tmp_path, monkeypatch, capsys):
    rows = changed(changed(complete(), "idmult", "cgd", 0.3e-15 * 1.002), "replica", "cgg", 2e-21, bias="linear")
    monkeypatch.setattr(capacitance, "measure", lambda kit, build: rows)
    with pytest.raises(Failure, match=r"capacitance: 2 failures: pfet_01v8_hvt idmult saturation: cgd .*; "
                                      r"replica sky130_fd_pr__pfet_01v8_hvt W 1.0 L 0.15 linear: cgg"):
        capacitance.run(KIT, tmp_path)
    assert json.loads((tmp_path / "checks" / "capacitance.json").read_text()) == rows
    written = (tmp_path / "checks" / "capacitance.md").read_text()
    assert "Written by `mostrain capacitance`" in written and "- pfet_01v8_hvt idmult saturation: cgd" in written
    assert "| pfet_01v8_hvt | idmult | saturation |" in capsys.readouterr().out


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(Failure, match=r"calibration table .*calibration/ten_percent.csv is missing"):
        capacitance.measure(KIT, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("garbled_value", r"line 2: mulu0 '0\.8\.6' is no number"),
    ("no_nfet", r"holds 0 rows for nfet_01v8 W 0\.65 L 0\.15"),
    ("other_derate", r"line 2: pfet_01v8_hvt is calibrated for derate 0\.8, not 0\.9"),
    ("no_delvto_column", r"has no column added_delvto_v"),
    ("short_line", r"line 2 has 6 fields, not 8"),
])
def test_garbled_calibration_fails(tmp_path, case, message):
    placed(tmp_path, f"{case}.csv")
    with pytest.raises(Failure, match=message):
        capacitance.measure(KIT, tmp_path)


def test_good_calibration_is_read(tmp_path):
    placed(tmp_path, "ten_percent.csv")
    assert capacitance.ten_percent(tmp_path) == {"pfet_01v8_hvt": (0.86, -0.06), "nfet_01v8": (0.79, 0.077)}


def test_missing_device_table_fails(tmp_path):
    placed(tmp_path, "ten_percent.csv")
    with pytest.raises(Failure, match=r"device table .*sky130_fd_sc_hd__a2bb2oi_1.devices.csv is missing"):
        capacitance.measure(KIT, tmp_path)


# the rows that the build's capacitance step measured and wrote, judged and checked again here
@pytest.fixture(scope="module")
def measured():
    path = BUILD / "checks" / "capacitance.json"
    assert path.is_file(), f"{path} is missing; the flow tests read what the build wrote"
    return json.loads(path.read_text())


@pytest.mark.flow
def test_real_build_passes(measured):
    assert capacitance.check(measured) == []
    replicas = {(row["model"], row["w_um"], row["l_um"]) for row in measured if row["kind"] == "replica"}
    assert len(replicas) == 14
    assert {(row["device"], row["hook"], row["bias"]) for row in measured if row["kind"] == "finger"} == {
        (device, hook, bias) for device in capacitance.DESIGN for hook in capacitance.HOOKS for bias in capacitance.BIASES}


# The gate of the plain pfet at the saturation point moves by 10 mV across its bias over 10 ns, and the charge that its
# source delivers, divided by the swing, is Cgg by a second method that uses neither the AC analysis nor a capacitor.
@pytest.mark.flow
def test_saturation_cgg_matches_charge_over_swing(measured, tmp_path):
    row = next(row for row in measured if (row["device"], row["hook"], row["bias"]) == ("pfet_01v8_hvt", "plain", "saturation"))
    corner = kits.corners("hd")[capacitance.CORNER]
    drain, gate, source, bulk = capacitance.voltages(row["model"], "saturation", corner.vdd)
    swing = 0.01
    low, high = gate - swing / 2, gate + swing / 2
    deck = "\n".join([
        "* charge over swing", spice.models(corner), f".temp {corner.temp:g}", f".option seed={capacitance.SEED}",
        f"x1 d g s b {row['model']} {row['parameters']}",
        f"vd d 0 {drain:g}", f"vg g 0 pwl(0 {low:g} 1n {low:g} 11n {high:g} 12n {high:g})", f"vs s 0 {source:g}", f"vb b 0 {bulk:g}",
        ".end", ""])
    with spice.Session(tmp_path, deck) as session:
        values = session.send("set numdgt=12\ntran 10p 12n 0 10p\nmeas tran drawn integ i(vg) from=0 to=12n")
    assert "drawn" in values, "ngspice printed no gate charge"
    # the source's current runs into its positive node, so the charge into the gate is -drawn
    assert -values["drawn"] / swing == pytest.approx(row["cgg_f"], rel=0.02, abs=0)


# A replica that keeps 0.1 fF/um of gate overlap on each side must fail both the replica's zero and, through the
# (1 - derate) of its drain current that idmult takes back, the idmult bound on Cdd.
@pytest.mark.flow
def test_replica_with_overlap_capacitance_fails(tmp_path):
    path = BUILD / "calibration" / "ten_percent.csv"
    assert path.is_file(), f"{path} is missing; the flow tests read the calibration that the build wrote"
    (tmp_path / "calibration").mkdir()
    shutil.copyfile(path, tmp_path / "calibration" / "ten_percent.csv")
    (tmp_path / "extracted").symlink_to(BUILD / "extracted")
    lines = []
    for line in (BUILD / "devices" / "hooks.spice").read_text().splitlines():
        if line.startswith(".model mostrain_replica__"):
            assert " cgso = 0 cgdo = 0 " in line
            line = line.replace(" cgso = 0 cgdo = 0 ", " cgso = 1e-10 cgdo = 1e-10 ")
        lines.append(line)
    (tmp_path / "devices").mkdir()
    (tmp_path / "devices" / "hooks.spice").write_text("\n".join(lines) + "\n")
    failures = capacitance.check(capacitance.measure(KIT, tmp_path))
    assert any(failure.startswith("pfet_01v8_hvt idmult saturation: cdd ") for failure in failures)
    assert any(failure.startswith("nfet_01v8 idmult linear: cdd ") for failure in failures)
    assert sum(failure.startswith("replica ") for failure in failures) >= 14 * 3
