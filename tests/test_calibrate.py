import csv
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mostrain import calibrate, devices, hook, spice
from mostrain import kit as kits
from mostrain.errors import Failure

BUILD = Path(__file__).resolve().parent.parent / "build"
CASE = Path(__file__).resolve().parent / "cases" / "calibrate" / "tree"
KIT = kits.load()
INV_8 = dataclasses.replace(KIT, cells={"inv_8": KIT.cell("inv_8")})
LIBRARY = KIT.library("hd")
FULL = LIBRARY.full("inv_8")
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
PARTS = {"derate": Path("derates", "hd", f"{FULL}.csv"), "joined": Path("joined", "hd", f"{FULL}.csv"),
         "devices": Path("extracted", "hd", f"{FULL}.devices.csv")}
BOUND = 5e-4

# The independent check sweeps the source-to-drain voltage of a PMOS with its
# source and bulk at 1.8 V and its gate at 0, so the last row of the sweep is the
# calibration point. It passes the hook values as netlist parameters, where the
# calibration altered them in a running session.
SWEEP = """* independent check of one calibration point
{models}
.include "{hooks}"
.temp {temp}
.option seed=1
vhigh high 0 1.8
vsweep high drain 0
xkit kit 0 high high {model} w={w} l={l}
vkit drain kit 0
xmulu0 mulu0 0 high high {hooked} w={w} l={l} mulu0={mulu0}
vmulu0 drain mulu0 0
xdelvto delvto 0 high high {hooked} w={w} l={l} added_delvto={added_delvto}
vdelvto drain delvto 0
.control
set numdgt=10
dc vsweep 0 1.8 0.1
print i(vkit) i(vmulu0) i(vdelvto)
.endc
.end
"""


def placed(folder):
    """A build folder holding the case's tables for four inv_8 fingers and freshly generated hooked devices."""
    build = Path(folder, "build")
    shutil.copytree(CASE, build)
    devices.generate(build)
    return build


def swept(folder, build, model, width, length, mulu0, added_delvto, temp=25):
    """{sweep voltage: (kit, mulu0, delvto currents)} from a plain ngspice batch run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = SWEEP.format(models=spice.models(calibrate.POINT), hooks=(build / "devices" / "hooks.spice").resolve(), temp=temp,
                        model=model, hooked=devices.HOOKED + model.removeprefix(devices.PREFIX), w=f"{width:g}", l=f"{length:g}",
                        mulu0=f"{mulu0:.10g}", added_delvto=f"{added_delvto:.10g}")
    (folder / "sweep.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, check=True)
    rows = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[0].isdigit():
            rows[round(float(words[1]), 6)] = tuple(float(word) for word in words[2:])
    assert len(rows) == 19, run.stdout
    return rows


@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calibrated")
    build = placed(folder)
    summary = calibrate.calibrate(INV_8, LIBRARY, build)
    return build, summary


@pytest.mark.flow
def test_case_calibrates_three_fingers_at_two_points(calibrated):
    build, summary = calibrated
    assert summary.startswith("hd: 3 fingers at 2 points, mulu0 ")
    with open(build / "calibration" / "hd.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert tuple(rows[0]) == calibrate.COLUMNS
    assert [(row["finger"], row["device"], row["derate"]) for row in rows] == [("F9", "X5", "0.93"), ("F10", "X4", "0.93"),
                                                                              ("F11", "X1", "0.87")]
    assert rows[0]["mulu0"] == rows[1]["mulu0"] and rows[0]["added_delvto_v"] == rows[1]["added_delvto_v"]
    for row in rows:
        for hook_name in ("mulu0", "delvto"):
            assert abs(float(row[f"{hook_name}_ratio"]) / float(row["derate"]) - 1) <= 2 * calibrate.TOLERANCE
            assert 1 <= int(row[f"{hook_name}_steps"]) <= calibrate.STEPS
        assert float(row["mulu0"]) < 1 and float(row["added_delvto_v"]) < 0


@pytest.mark.flow
def test_calibrated_finger_gives_its_derate_in_an_independent_sweep(calibrated, tmp_path):
    build, _ = calibrated
    row = hook.read_calibration(build / "calibration" / "hd.csv")[FULL, "F11"]
    rows = swept(tmp_path, build, row["model"], row["w_um"], row["l_um"], row["mulu0"], row["added_delvto_v"])
    kit, mulu0, delvto = rows[1.8]
    assert abs(kit) > 1e-5
    for current in (mulu0, delvto):
        assert current / kit < 1
        assert current / kit == pytest.approx(row["derate"], rel=BOUND, abs=0)


@pytest.mark.flow
def test_calibration_table_reads_back_and_a_garbled_number_fails(calibrated, tmp_path):
    build, _ = calibrated
    path = build / "calibration" / "hd.csv"
    table = hook.read_calibration(path)
    assert set(table) == {(FULL, "F9"), (FULL, "F10"), (FULL, "F11")}
    assert table[FULL, "F11"]["derate"] == 0.87 and table[FULL, "F11"]["model"] == PFET
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    fields[7] = fields[7].replace(".", "x", 1)
    garbled = tmp_path / "hd.csv"
    garbled.write_text("\n".join([*lines[:3], ",".join(fields), *lines[4:]]) + "\n")
    with pytest.raises(Failure, match=r"line 4: mulu0 '0x\d+' is no number"):
        hook.read_calibration(garbled)


def search(build, folder, points):
    with spice.Session(folder, calibrate.deck(build, points)) as session:
        session.send("set numdgt=15")
        return calibrate.search(session, points)


@pytest.mark.flow
def test_derate_above_one_calibrates_to_a_ratio_above_one(tmp_path):
    build = placed(tmp_path)
    points = [(PFET, 1.0, 0.15, 1.08), (NFET, 0.65, 0.15, 1.08)]
    pfet, nfet = search(build, tmp_path / "run", points)
    for result in (pfet, nfet):
        assert result["mulu0"] > 1
        assert result["mulu0_ratio"] > 1 and result["delvto_ratio"] > 1
        assert abs(result["mulu0_ratio"] / 1.08 - 1) <= calibrate.TOLERANCE
        assert abs(result["delvto_ratio"] / 1.08 - 1) <= calibrate.TOLERANCE
    assert pfet["added_delvto_v"] > 0 > nfet["added_delvto_v"]


@pytest.mark.flow
def test_hooked_copy_that_differs_from_the_kit_fails(tmp_path):
    build = placed(tmp_path)
    path = build / "devices" / "hooks.spice"
    lines = path.read_text().splitlines()
    edited = [line.replace("toxe = 4.23E-9", "toxe = 4.24E-9") if line.startswith(".model mostrain_hooked__phighvt_model")
              else line for line in lines]
    assert edited != lines
    path.write_text("\n".join(edited) + "\n")
    with pytest.raises(Failure, match=r"derate 0\.9: the hooked copy carries \S+ of the kit device's current with its hook at rest"):
        search(build, tmp_path / "run", [(PFET, 1.0, 0.15, 0.9)])


class Counted:
    def __init__(self, session):
        self.session, self.ops = session, 0

    def send(self, commands):
        self.ops += len(re.findall(r"^op$", commands, re.M))
        return self.session.send(commands)


@pytest.mark.flow
def test_search_fails_one_step_short_of_its_count(tmp_path, monkeypatch):
    build = placed(tmp_path)
    points = [(PFET, 1.0, 0.18, 0.6), (NFET, 0.65, 0.15, 0.95)]
    with spice.Session(tmp_path / "run", calibrate.deck(build, points)) as session:
        session.send("set numdgt=15")
        counted = Counted(session)
        first = calibrate.search(counted, points)
        needed = max(result[f"{hook_name}_steps"] for result in first for hook_name in ("mulu0", "delvto"))
        assert counted.ops == 1 + needed

        monkeypatch.setattr(calibrate, "STEPS", needed)
        assert calibrate.search(session, points) == first

        monkeypatch.setattr(calibrate, "STEPS", needed - 1)
        with pytest.raises(Failure, match=rf"derate 0\.6: the (mulu0|delvto) search reached a current ratio of \S+ "
                                          rf"against the derate 0\.6 within {needed - 1} steps"):
            calibrate.search(session, points)


@pytest.mark.flow
def test_ten_percent_figures_hold_at_100_c_in_an_independent_sweep(calibrated, tmp_path):
    """The build's ten-percent table, written by the calibrate step, against a sweep of its own at 100 C."""
    path = BUILD / "calibration" / "ten_percent.csv"
    assert path.is_file(), f"{path} is missing; the flow tests read what the build wrote"
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["device"], row["w_um"], row["l_um"]) for row in rows] == [
        ("pfet_01v8_hvt", "1.0000", "0.1500"), ("pfet_01v8_hvt", "1.0000", "0.1800"), ("nfet_01v8", "0.6500", "0.1500")]
    row = rows[0]
    build, _ = calibrated
    hot = swept(tmp_path / "hot", build, PFET, 1.0, 0.15, float(row["mulu0"]), float(row["added_delvto_v"]), temp=100)
    kit, mulu0, delvto = hot[1.8]
    assert mulu0 / kit == pytest.approx(float(row["mulu0_ratio_100c"]), rel=BOUND, abs=0)
    assert delvto / kit == pytest.approx(float(row["delvto_ratio_100c"]), rel=BOUND, abs=0)

    # the summary of the case's build, which holds an hd table alone
    results = [{key: float(one[key]) for key in calibrate.TEN_PERCENT_COLUMNS[3:]} for one in rows]
    text = calibrate.summary(INV_8, build, results)
    assert "Written by `mostrain calibrate` in the build" in text
    assert "| hd | 3 | 2 |" in text and "No calibration table was found for hdll." in text


@pytest.mark.parametrize("part, message", [
    ("derate", r"derate table .* is missing"),
    ("joined", r"joined table .* is missing"),
    ("devices", r"device table .* is missing"),
])
def test_missing_input_fails(tmp_path, part, message):
    build = Path(tmp_path, "build")
    shutil.copytree(CASE, build)
    (build / PARTS[part]).unlink()
    with pytest.raises(Failure, match=message):
        calibrate.calibrate(INV_8, LIBRARY, build)


@pytest.mark.parametrize("part, old, new, message", [
    ("joined", "finger,device,", "finger,instance,", r"joined table .* has no column device"),
    ("joined", "F11,X1,", "F10,X1,", r"line 5: finger 'F10' is empty or comes a second time"),
    ("joined", "F11,X1,", "F12,X1,", r"the derate table and the joined table name different fingers"),
    ("joined", "F11,X1,", "F11,X9,", r"F11: device X9 is not in"),
    ("devices", "X1,pmos,sky130_fd_pr__pfet_01v8_hvt,1.0000", "X1,pmos,sky130_fd_pr__pfet_01v8_hvt,1.0OOO",
     r"w_um 1.0OOO is no number"),
])
def test_garbled_input_fails(tmp_path, part, old, new, message):
    build = Path(tmp_path, "build")
    shutil.copytree(CASE, build)
    path = build / PARTS[part]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(Failure, match=message):
        calibrate.calibrate(INV_8, LIBRARY, build)


def test_missing_hooked_devices_fail_before_ngspice(tmp_path):
    with pytest.raises(Failure, match=r"hooks.spice is missing; run mostrain devices first"):
        calibrate.deck(tmp_path, [(PFET, 1.0, 0.15, 0.9)])


@pytest.mark.parametrize("point, message", [
    (("nokit_fet", 1.0, 0.15, 0.9), r"nokit_fet is no device model known here"),
    ((PFET, 1.0, 0.15, 0.0), r"derate 0: a derate must be a positive finite number"),
    ((PFET, 1.0, 0.15, float("nan")), r"derate nan: a derate must be a positive finite number"),
])
def test_unknown_model_or_derate_fails(tmp_path, point, message):
    (tmp_path / "devices").mkdir()
    (tmp_path / "devices" / "hooks.spice").write_text("* empty\n")
    with pytest.raises(Failure, match=message):
        calibrate.deck(tmp_path, [point])


def test_search_moves_inside_its_bracket():
    one = calibrate.Search("delvto", 0.9, -0.05)
    one.record(0.0, 1.0)
    assert one.next("point") == -0.05
    one.record(-0.05, 0.92)
    beyond = one.next("point")
    assert beyond < -0.05
    one.record(beyond, 0.85)
    inside = one.next("point")
    assert beyond < inside < -0.05


def test_search_that_does_not_move_fails():
    one = calibrate.Search("mulu0", 0.9, -0.1)
    one.record(1.0, 1.0)
    one.record(one.next("the point"), 1.0)
    with pytest.raises(Failure, match="the point: the current ratio does not move with mulu0"):
        one.next("the point")


@pytest.mark.flow
def test_calibrating_one_cell_again_keeps_the_rows_of_the_others(calibrated, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(calibrated[0], build)
    path = build / "calibration" / "hd.csv"
    before = path.read_text().splitlines()
    other = before[1].replace("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__xnor2_1", 1)
    path.write_text("\n".join(before[:1] + [other] + before[1:]) + "\n")
    calibrate.calibrate(INV_8, LIBRARY, build, ["inv_8"])
    assert path.read_text().splitlines() == before[:1] + [other] + before[1:]


def test_calibrating_one_cell_again_needs_the_table_of_the_others(tmp_path):
    build = Path(tmp_path, "build")
    shutil.copytree(CASE, build)
    with pytest.raises(Failure, match=r"calibration table .*hd.csv is missing"):
        calibrate.calibrate(INV_8, LIBRARY, build, ["inv_8"])
