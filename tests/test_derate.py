import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from mostrain import derate, kit as kits, labelled, layout
from mostrain.errors import Failure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "derate"
KIT = kits.load(CASES / "cells.toml")
HD, HDLL = KIT.library("hd"), KIT.library("hdll")


def loss(row, model):
    """The loss of a PMOS finger, written out again from the model's equations."""
    half = row["l_um"] / 2
    stress = 1 / (row["lod_left_um"] + half) + 1 / (row["lod_right_um"] + half) - 2 / (model.saref_um + half)
    return model.k * (model.a_lod_um * max(stress, 0) + model.a_wpe * math.exp(-row["well_um"] / model.lambda_wpe_um))


def placed(build, library, case):
    target = build / "fingers" / library.name / f"{library.full('inv_8')}.csv"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(CASES / case, target)
    return target


def model_file(tmp_path, case="model.toml", old=None, new=None):
    path = tmp_path / "derate.toml"
    text = (CASES / case).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path.write_text(text)
    return path


def derated(build, library, case, model=None):
    placed(build, library, case)
    said = derate.derate(KIT, library, "inv_8", build, model or derate.load(CASES / "model.toml"))
    return said, derate.read(build, library, "inv_8")


@pytest.mark.flow
def test_committed_k_gives_the_worst_measured_finger_ten_percent():
    model = derate.load()
    kit = kits.load()
    losses = []
    for library in (kit.library(name) for name in kit.libraries):
        for cell in kit.cells:
            rows = layout.read_fingers(ROOT / "build" / "fingers" / library.name / f"{library.full(cell)}.csv")
            losses += [loss(row, model) for row in rows if row["type"] == "pmos"]
    assert len(losses) > 0
    assert max(losses) == pytest.approx(derate.WORST_LOSS, rel=1e-4)


def test_finger_just_past_saref_has_no_lod_loss_and_one_just_short_has_some(tmp_path):
    _, rows = derated(tmp_path, HD, "saref.csv")
    assert rows["F1"]["stress_per_um"] < 0
    assert rows["F1"]["lod_term"] == 0
    assert rows["F2"]["stress_per_um"] > 0
    assert rows["F2"]["lod_term"] > 0
    assert rows["F1"]["wpe_term"] == rows["F2"]["wpe_term"] > 0
    for row in rows.values():
        assert row["loss"] == pytest.approx(row["lod_term"] + row["wpe_term"], rel=1e-7)
        assert row["derate"] == pytest.approx(1 - row["loss"], rel=1e-7)


def test_nmos_fingers_are_not_derated_whatever_their_distances(tmp_path):
    said, rows = derated(tmp_path, HD, "nmos.csv")
    assert said == "4 fingers, 1 pmos derated 0.4807 to 0.4807"
    for name in ("F1", "F2", "F3"):
        assert (rows[name]["stress_per_um"], rows[name]["loss"], rows[name]["derate"]) == (0, 0, 1)
    lines = (tmp_path / "derates" / "hd" / f"{HD.full('inv_8')}.csv").read_text().splitlines()
    assert lines[0] == ",".join(derate.COLUMNS)
    assert lines[1] == "F1,nmos,0.6500,0.1500,0.0000,0.0000,0.0000,0.0000000,0.0000000,0.0000000,0.0000000,1.0000000"


def test_derate_is_written_to_eight_digits(tmp_path):
    model = derate.load(CASES / "model.toml")
    _, rows = derated(tmp_path, HD, "worse.csv")
    fingers = {row["finger"]: row for row in layout.read_fingers(CASES / "worse.csv")}
    assert rows["F2"]["derate"] == pytest.approx(1 - loss(fingers["F2"], model), abs=5e-9)
    line = (tmp_path / "derates" / "hd" / f"{HD.full('inv_8')}.csv").read_text().splitlines()[2]
    assert re.fullmatch(r"0\.\d{8}", line.split(",")[-1])


@pytest.mark.parametrize("worse, milder", [(HD, HDLL), (HDLL, HD)])
def test_size_picks_the_worse_finger_in_either_library_order(tmp_path, worse, milder):
    placed(tmp_path, worse, "worse.csv")
    placed(tmp_path, milder, "milder.csv")
    path = model_file(tmp_path)
    derate.size(KIT, tmp_path, path)
    model = derate.load(path)
    assert model.run.endswith(f"worst finger {worse.name} {worse.full('inv_8')} F2 of 2 PMOS fingers")
    row = {row["finger"]: row for row in layout.read_fingers(CASES / "worse.csv")}["F2"]
    assert loss(row, model) == pytest.approx(derate.WORST_LOSS, rel=1e-10)


def test_size_takes_the_first_of_equal_fingers(tmp_path):
    placed(tmp_path, HD, "equal.csv")
    placed(tmp_path, HDLL, "equal.csv")
    path = model_file(tmp_path)
    derate.size(KIT, tmp_path, path)
    assert derate.load(path).run.endswith(f"worst finger hd {HD.full('inv_8')} F2 of 4 PMOS fingers")


def test_size_writes_k_and_run_and_keeps_the_rest_of_the_file(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    placed(tmp_path, HDLL, "milder.csv")
    path = model_file(tmp_path)
    before = path.read_text()
    said = derate.size(KIT, tmp_path, path)
    after = path.read_text()

    kept = before[:before.index("[k]\n")]
    assert after.startswith(kept)
    value, run = after[len(kept):].splitlines()[1:]
    assert re.fullmatch(r"value = 0\.\d{12,}", value)
    assert re.fullmatch(r'run = "mostrain size( at commit [0-9a-f]+( with local changes)?)?, worst finger .* PMOS fingers"', run)
    assert not re.search(r"\d{4}-\d{2}-\d{2}", run)
    assert f"hd {HD.full('inv_8')} F2 (loss" in said


def test_size_keeps_the_tables_after_k(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    placed(tmp_path, HDLL, "milder.csv")
    path = model_file(tmp_path, "k_first.toml")
    before = path.read_text()
    derate.size(KIT, tmp_path, path)
    after = path.read_text()
    head, tail = before.split('run = "an earlier value"\n')
    assert after.startswith(head.split("[k]")[0] + "[k]\nvalue = ")
    assert after.endswith(tail)
    assert derate.load(path).k != 0.5


def test_size_adds_k_to_a_file_without_it(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    placed(tmp_path, HDLL, "milder.csv")
    text = (CASES / "model.toml").read_text()
    path = tmp_path / "derate.toml"
    path.write_text(text[:text.index("[k]\n")])
    derate.size(KIT, tmp_path, path)
    assert path.read_text().startswith(text[:text.index("[k]\n")] + "[k]\nvalue = ")
    assert derate.load(path).k > 0


def test_size_fails_on_a_missing_finger_table_and_keeps_the_file(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    path = model_file(tmp_path)
    with pytest.raises(Failure, match=r"finger table .*hdll.* is missing"):
        derate.size(KIT, tmp_path, path)
    assert path.read_text() == (CASES / "model.toml").read_text()


def test_size_fails_where_k_is_no_table(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    placed(tmp_path, HDLL, "milder.csv")
    path = model_file(tmp_path, old='[k]\nvalue = 0.02\nrun = "a round value for the tests"\n', new="")
    path.write_text('k = { value = 0.02, run = "inline" }\n\n' + path.read_text())
    with pytest.raises(Failure, match=r"K cannot be written in place"):
        derate.size(KIT, tmp_path, path)


def test_load_reads_the_declared_values(tmp_path):
    assert derate.load(CASES / "model.toml") == derate.Model(1.1, 1.0, 1.0, 1.0, 0.02, "a round value for the tests")


@pytest.mark.parametrize("old, new, pattern", [
    ("value = 1.1", 'value = "1.1"', r"\[saref_um\] value '1\.1' is no number"),
    ("value = 1.1", "value = 1.l", r"cannot be read"),
    ("value = 0.02", "value = -0.02", r"\[k\] value -0\.02 is not a positive finite number"),
    ("value = 0.02", "value = 0.0", r"\[k\] value 0\.0 is not a positive finite number"),
    ("value = 0.02", "value = nan", r"\[k\] value nan is not a positive finite number"),
    ("value = 0.02", "value = true", r"\[k\] value True is no number"),
    ("value = 0.02\n", "", r"\[k\] has no value"),
    ('run = "a round value for the tests"\n', "", r"\[k\] has no run"),
    ('reason = "the declared value"\n\n[a_wpe]', '\n[a_wpe]', r"\[a_lod_um\] has no reason"),
    ("[lambda_wpe_um]", "[lambda_um]", r"declares lambda_um, which the derate model does not know"),
    ("value = 0.02", "value = 0.02\nsource = \"fit\"", r"\[k\] holds source, which the derate model does not know"),
    ("[a_wpe]\nvalue = 1.0\n", "[a_wpe]\nvalue = 1.0\nunit = \"um\"\n", r"\[a_wpe\] holds unit"),
])
def test_garbled_model_fails(tmp_path, old, new, pattern):
    with pytest.raises(Failure, match=pattern):
        derate.load(model_file(tmp_path, old=old, new=new))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(Failure, match=r"derate model .*none\.toml is missing"):
        derate.load(tmp_path / "none.toml")


def test_k_may_be_missing_only_while_sizing(tmp_path):
    path = model_file(tmp_path, old='[k]\nvalue = 0.02\nrun = "a round value for the tests"\n', new="")
    assert derate.load(path, sizing=True).k is None
    with pytest.raises(Failure, match=r"has no table \[k\]"):
        derate.load(path)


def test_negative_k_in_a_model_file_fails(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    path = model_file(tmp_path, old="value = 0.02", new="value = -0.02")
    with pytest.raises(Failure, match=r"\[k\] value -0\.02"):
        derate.derate(KIT, HD, "inv_8", tmp_path, derate.load(path))


def test_derate_just_above_one_fails_and_keeps_the_earlier_table(tmp_path):
    earlier = tmp_path / "derates" / "hd" / f"{HD.full('inv_8')}.csv"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier\n")
    gain = dataclasses.replace(derate.load(CASES / "model.toml"), k=-1e-6)
    with pytest.raises(Failure, match=r"finger F2 has derate 1\.0000\d+, above 1, so the model gave a gain"):
        derated(tmp_path, HD, "worse.csv", gain)
    assert earlier.read_text() == "earlier\n"


@pytest.mark.parametrize("scale, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_derate_just_above_zero_passes_and_just_below_fails(tmp_path, scale, passes):
    model = derate.load(CASES / "model.toml")
    row = layout.read_fingers(CASES / "worse.csv")[1]
    whole = dataclasses.replace(model, k=scale * model.k / loss(row, model))
    if passes:
        assert derated(tmp_path, HD, "worse.csv", whole)[1]["F2"]["derate"] > 0
    else:
        with pytest.raises(Failure, match=r"finger F2 has derate -\S+, so it would carry no current"):
            derated(tmp_path, HD, "worse.csv", whole)


def test_far_pmos_finger_keeps_derate_one(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    path = tmp_path / "fingers" / "hd" / f"{HD.full('inv_8')}.csv"
    path.write_text(path.read_text().replace("0.2600,3.2000,0.1800", "5.0000,5.0000,2000.0000"))
    said = derate.derate(KIT, HD, "inv_8", tmp_path, derate.load(CASES / "model.toml"))
    assert said == "2 fingers, 1 pmos derated 1.0000 to 1.0000"
    assert derate.read(tmp_path, HD, "inv_8")["F2"]["derate"] == 1


@pytest.mark.parametrize("old, new, pattern", [
    ("0.2600,3.2000", "0.26O0,3.2000", r"lod_left_um '0\.26O0', which is no number"),
    ("0.2600,3.2000", "nan,3.2000", r"finger F2 has lod_left_um nan, which is no finite length"),
    ("0.2600,3.2000", "-0.0750,3.2000", r"finger F2 has lod_left_um -0\.075, which is no finite length"),
    ("F1,nmos", "F2,nmos", r"finger F2 comes twice"),
    ("F2,pmos", "F2,qmos", r"type 'qmos', not nmos or pmos"),
])
def test_garbled_finger_table_fails(tmp_path, old, new, pattern):
    path = placed(tmp_path, HD, "worse.csv")
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(Failure, match=pattern):
        derate.derate(KIT, HD, "inv_8", tmp_path, derate.load(CASES / "model.toml"))


def test_missing_finger_table_fails(tmp_path):
    with pytest.raises(Failure, match=r"finger table .* is missing"):
        derate.derate(KIT, HD, "inv_8", tmp_path, derate.load(CASES / "model.toml"))


@pytest.mark.parametrize("old, new, pattern", [
    (",loss,", ",lost,", r"has no column loss"),
    ("F2,pmos", "F1,pmos", r"line 3: finger 'F1' is empty or comes a second time"),
    (",0.0000000,1.0000000", ",0.0000000,1.0O00000", r"line 2: derate '1\.0O00000' is no number"),
    (",0.0000000,1.0000000", ",0.0000000,inf", r"line 2: derate is no finite number"),
    (",0.0000000,1.0000000", ",0.0000000", r"line 2 has 11 fields, not 12"),
])
def test_garbled_derate_table_fails(tmp_path, old, new, pattern):
    derated(tmp_path, HD, "worse.csv")
    path = tmp_path / "derates" / "hd" / f"{HD.full('inv_8')}.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(Failure, match=pattern):
        derate.read(tmp_path, HD, "inv_8")


def test_missing_derate_table_fails(tmp_path):
    with pytest.raises(Failure, match=r"derate table .* is missing"):
        derate.read(tmp_path, HD, "inv_8")


def test_histogram_counts_each_pmos_finger_in_its_bin():
    losses = {"F1": 0.0, "F2": 0.0099999, "F3": 0.01, "F4": 0.035, "F5": 0.0899999, "F6": 0.09, "F7": 0.1, "F8": 0.1000001}
    rows = {name: {"type": "pmos", "loss": value} for name, value in losses.items()}
    rows["F9"] = {"type": "nmos", "loss": 0.05}
    lines = derate.histogram(rows, "cell")
    assert lines == [
        "cell: loss of 8 pmos fingers",
        "   0 to  1 %    2  ##",
        "   1 to  2 %    1  #",
        "   2 to  3 %    0",
        "   3 to  4 %    1  #",
        "   4 to  5 %    0",
        "   5 to  6 %    0",
        "   6 to  7 %    0",
        "   7 to  8 %    0",
        "   8 to  9 %    1  #",
        "   9 to 10 %    2  ##",
        "  outside 0 to 10 %    1  #",
    ]
    assert derate.histogram(list(rows.values()), "cell") == lines


def test_histogram_of_the_written_table_bins_the_sized_worst_finger_at_ten_percent(tmp_path):
    placed(tmp_path, HD, "worse.csv")
    placed(tmp_path, HDLL, "milder.csv")
    path = model_file(tmp_path)
    derate.size(KIT, tmp_path, path)
    derate.derate(KIT, HD, "inv_8", tmp_path, derate.load(path))
    lines = derate.histogram(derate.read(tmp_path, HD, "inv_8"), HD.full("inv_8"))
    assert lines[0] == f"{HD.full('inv_8')}: loss of 1 pmos fingers"
    assert lines[-1] == "   9 to 10 %    1  #"


def test_picture_is_written_for_a_library(tmp_path):
    derated(tmp_path, HD, "worse.csv")
    said = derate.picture(KIT, HD, tmp_path)
    path = tmp_path / "derates" / "hd.png"
    assert said == f"wrote {path} (1 cells)"
    assert path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


def test_picture_fails_without_the_derate_tables(tmp_path):
    with pytest.raises(Failure, match=r"derate table .* is missing"):
        derate.picture(KIT, HD, tmp_path)


def test_one_labelled_finger_by_hand():
    """Design review R1: hdll xnor2_1 F10 from its labelled distances, with both loss terms above zero.

    SA 2.70, SB 0.37, L 0.18 and D 0.18 um give
    stress = 1/2.79 + 1/0.46 - 2/1.19 = 0.358423 + 2.173913 - 1.680672 = 0.851664 per um,
    well term = exp(-0.18) = 0.835270, and with K = 0.0203178055
    loss = 0.0203178055 * (0.851664 + 0.835270) = 0.0342748.
    """
    labels = labelled.load(Path("tests", "cases", "labelled", "hdll_xnor2_1.toml"))
    row = next(finger for finger in labels.fingers if finger["name"] == "F10")
    model = derate.load()
    assert model.k == pytest.approx(0.0203178055, rel=1e-9)
    found = derate.finger({"finger": row["name"], **row}, model)
    assert found["stress_per_um"] == pytest.approx(0.851664, abs=2e-6)
    assert found["wpe_term"] / model.k == pytest.approx(0.835270, abs=2e-6)
    assert found["loss"] == pytest.approx(0.0342748, abs=2e-7)
    assert found["derate"] == pytest.approx(0.9657252, abs=2e-7)


@pytest.mark.parametrize("count, rows", [(2, 1), (4, 2)])
def test_picture_lays_the_cells_out_three_across_in_as_few_rows_as_hold_them(tmp_path, count, rows):
    """Each histogram takes 3.4 by 2.4 inches at 120 dpi, so the picture is 408 pixels wide per column and 288 high per row."""
    names = [f"inv_{number}" for number in range(count)]
    kit = dataclasses.replace(KIT, cells={name: KIT.cells["inv_8"] for name in names})
    derated(tmp_path, HD, "worse.csv")
    table = tmp_path / "derates" / "hd" / f"{HD.full('inv_8')}.csv"
    for name in names:
        shutil.copyfile(table, tmp_path / "derates" / "hd" / f"{HD.full(name)}.csv")
    assert derate.picture(kit, HD, tmp_path) == f"wrote {tmp_path / 'derates' / 'hd.png'} ({count} cells)"
    header = (tmp_path / "derates" / "hd.png").read_bytes()[:24]
    assert header[12:16] == b"IHDR"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (408 * min(count, 3), 288 * rows)
