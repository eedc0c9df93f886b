import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mostrain import derate, labelled, layout
from mostrain import kit as kits
from mostrain.errors import Failure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "labelled"
XNOR2 = CASES / "hdll_xnor2_1.toml"
FULL = "sky130_fd_sc_hdll__xnor2_1"
KIT = kits.load()
HDLL = KIT.library("hdll")


def build(tmp_path, fingers=True, joined=True, table=True):
    """A build folder with the finger, joined and hooked tables of hdll xnor2_1 from the cases."""
    for wanted, source, target in ((fingers, "fingers.csv", Path("fingers", "hdll", f"{FULL}.csv")),
                                   (joined, "joined.csv", Path("joined", "hdll", f"{FULL}.csv")),
                                   (table, "hooked.json", Path("tables", "hdll", "mulu0", "tt_025", f"{FULL}.json"))):
        if wanted:
            (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(CASES / "arc" / source, tmp_path / target)
    return tmp_path


def table_path(tmp_path):
    return tmp_path / "tables" / "hdll" / "mulu0" / "tt_025" / f"{FULL}.json"


def entry(table, simulated, slew=1e-11, load=5e-16):
    return {"slew": slew, "load": load, "table": table, "simulated": simulated}


@pytest.mark.parametrize("share", [0.00399, -0.00399])
def test_an_arc_passes_just_inside_the_bound(share):
    verdict, largest, reason = labelled.judge([entry(100e-12, 100e-12 * (1 + share))])
    assert (verdict, largest) == ("pass", 0)
    assert f"{share * 100:+.3f} %" in reason


@pytest.mark.parametrize("share", [0.00401, -0.00401])
def test_an_arc_fails_just_past_the_bound(share):
    verdict, largest, reason = labelled.judge([entry(100e-12, 100e-12 * (1 + share))])
    assert (verdict, largest) == ("fail", 0)
    assert f"{share * 100:+.3f} %" in reason


@pytest.mark.parametrize("shares, verdict", [((0.002, -0.0035), "pass"), ((-0.0035, 0.002), "pass"),
                                             ((0.002, 0.005), "fail"), ((0.005, 0.002), "fail"),
                                             ((-0.001, -0.0045), "fail"), ((-0.0045, -0.001), "fail")])
def test_the_largest_difference_is_picked_in_either_order(shares, verdict):
    compared = [entry(100e-12, 100e-12 * (1 + share), load=load) for share, load in zip(shares, (5e-16, 5e-14))]
    found, largest, reason = labelled.judge(compared)
    expected = max(range(2), key=lambda at: abs(shares[at]))
    assert (found, largest) == (verdict, expected)
    assert f"{shares[expected] * 100:+.3f} % at slew 0.01 ns and load {compared[expected]['load'] * 1e12:.4g} pF" in reason


@pytest.mark.parametrize("delay", [0.0, -3e-12, float("nan")])
def test_a_table_delay_that_is_no_positive_time_cannot_be_judged(delay):
    verdict, largest, reason = labelled.judge([entry(50e-12, 50e-12), entry(delay, 50e-12)])
    assert (verdict, largest) == ("fail", None)
    assert "cannot be judged" in reason


def test_no_entry_fails():
    assert labelled.judge([])[0] == "fail"


def test_compared_entries():
    assert labelled.entries([1, 2, 3, 4, 5], [1, 2, 3]) == [(0, 0), (0, 1), (0, 2), (2, 2)]
    assert labelled.entries([1], [1, 2]) == [(0, 0), (0, 1)]


def test_the_labelled_file_names_the_arcs_that_its_asymmetric_finger_drives_alone():
    labels = labelled.load(XNOR2)
    assert labels.asymmetric == "F10"
    assert [(arc["related_pin"], arc["pin"], arc["timing_sense"], arc["edge"], arc["when"]) for arc in labels.arcs] == [
        ("A", "Y", "positive_unate", "rise", "B"), ("B", "Y", "positive_unate", "rise", "A")]
    assert labelled.load(CASES / "hd_inv_8.toml").arcs == ()


ARC = '[[arc]]\npin = "Y"\nrelated_pin = "A"\ntiming_sense = "positive_unate"\nedge = "rise"\nwhen = "B"\n'


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('timing_sense = "positive_unate"\nedge = "rise"\nwhen = "B"', 'timing_sense = "unate"\nedge = "rise"\nwhen = "B"'),
     "timing_sense of arc A to Y"),
    (lambda text: text.replace('edge = "rise"\nwhen = "B"', 'edge = "up"\nwhen = "B"'), "edge of arc A to Y"),
    (lambda text: text.replace('when = "B"\n', ""), "lacks or misstates 'when'"),
    (lambda text: text.replace('when = "B"', "when = 1"), "when of an arc"),
    (lambda text: text.replace('related_pin = "A"', 'related_pin = ""'), "related_pin of an arc"),
    (lambda text: text.replace("[[arc]]", "[[arcs]]"), "lists no arc that it drives alone"),
    (lambda text: text.replace('asymmetric = "F10"\n', ""), "lists arcs but names no asymmetric finger"),
    (lambda text: text + "\n" + ARC, "lists an arc twice"),
    (lambda text: text.replace("[[arc]]", "[[arc]", 1), "cannot be read"),
])
def test_a_garbled_labelled_file_fails(tmp_path, change, words):
    path = tmp_path / "labels.toml"
    path.write_text(change(XNOR2.read_text()))
    with pytest.raises(Failure, match=words):
        labelled.load(path)


def test_labelled_derates_from_the_committed_model(tmp_path):
    found = labelled.derates(labelled.load(XNOR2), build(tmp_path), HDLL)
    assert set(found) == {"X0", "X4", "X5", "X8", "X9"}
    assert found["X9"] == pytest.approx(0.9657252, abs=2e-7)
    assert derate.load().k == pytest.approx(0.0203178055, rel=1e-9)


def test_a_labelled_finger_missing_from_the_finger_table_fails(tmp_path):
    path = build(tmp_path) / "fingers" / "hdll" / f"{FULL}.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("F10,")))
    with pytest.raises(Failure, match="labelled finger F10 of sky130_fd_sc_hdll__xnor2_1 matches 0 fingers of the finger table"):
        labelled.derates(labelled.load(XNOR2), tmp_path, HDLL)
    results = labelled.arcs(KIT, labelled.load(XNOR2), "mulu0", tmp_path)
    assert [result["verdict"] for result in results] == ["fail", "fail"]
    assert all("labelled finger F10" in result["reason"] for result in results)


def test_a_measured_finger_without_a_label_fails(tmp_path):
    path = tmp_path / "labels.toml"
    text = XNOR2.read_text()
    path.write_text(text[:text.index('[[finger]]\nname = "F1"\n')] + text[text.index('[[finger]]\nname = "F2"\n'):])
    with pytest.raises(Failure, match="labels no finger of sky130_fd_sc_hdll__xnor2_1 at the gate of F1"):
        labelled.derates(labelled.load(path), build(tmp_path), HDLL)


def test_a_finger_without_a_device_fails(tmp_path):
    path = build(tmp_path) / "joined" / "hdll" / f"{FULL}.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("F10,")))
    with pytest.raises(Failure, match="has no device for finger F10"):
        labelled.derates(labelled.load(XNOR2), tmp_path, HDLL)


def test_a_missing_table_fails_every_arc(tmp_path):
    results = labelled.arcs(KIT, labelled.load(XNOR2), "mulu0", build(tmp_path, table=False))
    assert [result["verdict"] for result in results] == ["fail", "fail"]
    assert all(f"table file {table_path(tmp_path)} is missing" == result["reason"] for result in results)


def test_an_arc_missing_from_the_table_fails(tmp_path):
    path = table_path(build(tmp_path))
    found = json.loads(path.read_text())
    found["arcs"] = [arc for arc in found["arcs"] if arc["timing_sense"] == "negative_unate"]
    path.write_text(json.dumps(found))
    results = labelled.arcs(KIT, labelled.load(XNOR2), "mulu0", tmp_path)
    assert [result["verdict"] for result in results] == ["fail", "fail"]
    assert "holds arc A to Y positive_unate 0 times, not once" in results[0]["reason"]
    assert "holds arc B to Y positive_unate 0 times, not once" in results[1]["reason"]


def garble(path, change):
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


@pytest.mark.parametrize("change, words", [
    (lambda found: found.update(hook="delvto"), "states cell sky130_fd_sc_hdll__xnor2_1, hook delvto and corner tt_025"),
    (lambda found: found["corner"].update(name="tt_100"), "corner tt_100"),
    (lambda found: found["arcs"][1].pop("index"), "arc A to Y positive_unate has no index values of its rise tables"),
    (lambda found: found["arcs"][1]["index"]["rise"].update(loads=[5e-16, "heavy"]), "holds 'heavy', which is no finite number"),
    (lambda found: found["arcs"][1].update(states=["!B"]), "has no side state 'B'"),
    (lambda found: found["arcs"][1]["cell_rise_state"][0].__setitem__(2, 1), "comes from side state 1, not 'B'"),
    (lambda found: found["arcs"][1]["cell_rise"].pop(), "cell_rise of arc A to Y positive_unate is not 3 slews by 3 loads"),
    (lambda found: found["arcs"][1]["cell_rise_state"][2].pop(), "cell_rise_state of arc A to Y positive_unate is not 3 slews by 3 loads"),
    (lambda found: found["arcs"][1].pop("cell_rise_state"), "arc A to Y positive_unate lacks or misstates 'cell_rise_state'"),
    (lambda found: found["arcs"][1]["cell_rise"][0].__setitem__(0, None), "holds None, which is no number"),
    (lambda found: found["arcs"].append(found["arcs"][1]), "holds arc A to Y positive_unate 2 times"),
])
def test_a_garbled_table_fails(tmp_path, change, words):
    garble(table_path(build(tmp_path)), change)
    results = labelled.arcs(KIT, labelled.load(XNOR2), "mulu0", tmp_path)
    assert results[0]["verdict"] == "fail"
    assert words in results[0]["reason"]


def test_a_table_that_is_no_json_fails(tmp_path):
    table_path(build(tmp_path)).write_text("{\n")
    results = labelled.arcs(KIT, labelled.load(XNOR2), "mulu0", tmp_path)
    assert all(result["verdict"] == "fail" and "cannot be read as JSON" in result["reason"] for result in results)


def test_nominal_is_no_hook(tmp_path):
    results = labelled.arcs(KIT, labelled.load(XNOR2), "nominal", build(tmp_path))
    assert all("nominal is no hook" in result["reason"] for result in results)


def test_every_arc_prints_a_line_when_the_distances_already_fail(tmp_path, capsys):
    build(tmp_path, fingers=False, table=False)
    with pytest.raises(Failure) as caught:
        labelled.run(KIT, [HDLL], ["mulu0"], tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert any(line.startswith("labelled fingers hdll xnor2_1: fail, finger table ") for line in printed)
    for pin in ("A", "B"):
        assert f"labelled arc hdll mulu0 xnor2_1 {pin} to Y positive_unate rise: fail, table file {table_path(tmp_path)} is missing" in printed
    assert "1 of 1 labelled files disagree with the measurement" in str(caught.value)
    assert "2 of 2 labelled arcs failed" in str(caught.value)
    record = json.loads((tmp_path / "labelled" / "hdll" / "mulu0.json").read_text())
    assert [result["related_pin"] for result in record["arcs"]] == ["A", "B"]
    assert record["distances"][0]["verdict"] == "fail"


def test_a_garbled_file_among_the_labelled_files_fails(tmp_path, capsys):
    folder = tmp_path / "labelled"
    folder.mkdir()
    (folder / "nokit.toml").write_text('library = "hdll"\n[[finger]\n')
    with pytest.raises(Failure, match="1 labelled files cannot be read"):
        labelled.run(KIT, [HDLL], [], tmp_path, folder)
    assert "labelled nokit.toml: fail, labelled file " in capsys.readouterr().out


def test_a_library_without_a_labelled_file_fails(tmp_path):
    with pytest.raises(Failure, match="no labelled file names hdll"):
        labelled.run(KIT, [HDLL], [], tmp_path, tmp_path)


@pytest.mark.flow
def test_the_far_edge_fault_moves_the_asymmetric_finger(tmp_path):
    """Fault F3 in a copy of the project: hdll xnor2_1 F10 measured from the far gate edge, with K as committed."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", "*.egg-info"))
    patched = subprocess.run(["patch", "-p1", "-i", str(copy / "tests" / "faults" / "lod_wrong_edge.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    script = ("import sys\n"
              "from mostrain import derate, kit, layout\n"
              "found = kit.load()\n"
              "library = found.library('hdll')\n"
              "layout.measure(found, library, 'xnor2_1', sys.argv[1])\n"
              "derate.derate(found, library, 'xnor2_1', sys.argv[1])\n"
              "print(layout.__file__)\n")
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "build")], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(copy / "mostrain" / "layout.py")

    measured = {row["finger"]: row for row in layout.read_fingers(tmp_path / "build" / "fingers" / "hdll" / f"{FULL}.csv")}
    assert measured["F10"]["lod_left_um"] == pytest.approx(2.88, abs=1e-4)
    assert measured["F10"]["lod_right_um"] == pytest.approx(0.55, abs=1e-4)
    assert derate.load(copy / "models" / "derate.toml").k == derate.load().k
    derates = derate.read(tmp_path / "build", HDLL, "xnor2_1")
    assert derates["F10"]["derate"] == pytest.approx(0.9786, abs=1e-4)
    assert derates["F10"]["derate"] == pytest.approx(derate.finger(measured["F10"], derate.load())["derate"], abs=1e-8)


FLOP_TABLE = Path(__file__).parent / "cases" / "audit" / "dfrtp" / "hooked.json"


def flop_arc(related, sense, edge, when):
    return {"pin": "Q", "related_pin": related, "timing_sense": sense, "edge": edge, "when": when}


def test_a_table_that_holds_a_flip_flop_is_read_on_the_labelled_arcs_edge_alone():
    """The audit tests' dfrtp case (hd dfrtp_1 trimmed to 2 by 2 tables with made-up figures) holds a clear arc that makes
    the fall alone. Only the arc and edge that a label names is read, so the clock arc's fall and the clear's fall are
    found, and a clear's rise fails as an edge that the table does not make."""
    table = labelled.read_table(FLOP_TABLE, "sky130_fd_sc_hd__dfrtp_1", "mulu0")
    compared = labelled.locate(table, flop_arc("CLK", "non_unate", "fall", "!D&RESET_B"), FLOP_TABLE)
    assert [entry["table"] for entry in compared] == [2.04e-10, 2.665e-10, 3.99e-10]
    compared = labelled.locate(table, flop_arc("RESET_B", "positive_unate", "fall", "!CLK&!D"), FLOP_TABLE)
    assert [entry["table"] for entry in compared] == [1.65e-10, 2.484e-10, 3.706e-10]
    with pytest.raises(Failure, match="arc RESET_B to Q positive_unate has no index values of its rise tables"):
        labelled.locate(table, flop_arc("RESET_B", "positive_unate", "rise", "!CLK&!D"), FLOP_TABLE)
