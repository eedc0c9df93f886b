import json
import re
import shutil
from pathlib import Path

import pytest

from mostrain import kit as kits
from mostrain import playback
from mostrain.errors import Failure

BUILD = Path("build")
KIT = kits.load()


def row(ratio, derate=0.9):
    return {"library": "hd", "hook": "idmult", "cell": "sky130_fd_sc_hd__inv_8", "finger": "F9", "derate": derate, "ratio": ratio}


@pytest.mark.parametrize("ratio", [0.9 * 1.0019, 0.9 * 0.9981])
def test_a_ratio_just_inside_the_bound_passes(ratio):
    assert playback.judge([row(ratio)]) == []


@pytest.mark.parametrize("ratio", [0.9 * 1.0021, 0.9 * 0.9979])
def test_a_ratio_just_past_the_bound_fails(ratio):
    assert "bound 0.2 %" in playback.judge([row(ratio)])[0]


def test_an_inverted_derate_fails():
    assert playback.judge([row(1 / 0.9)])


def test_a_missing_ratio_fails():
    assert "no current ratio" in playback.judge([row(None)])[0]
    assert "no current ratio" in playback.judge([row(float("nan"))])[0]


def test_the_bias_follows_the_device_class():
    assert playback.bias("sky130_fd_pr__pfet_01v8_hvt", 1.8) == (0.0, 0.0, 1.8, 1.8)
    assert playback.bias("sky130_fd_pr__nfet_01v8", 1.8) == (1.8, 1.8, 0.0, 0.0)
    with pytest.raises(Failure):
        playback.bias("sky130_fd_pr__res_generic_po", 1.8)


def copied(tmp_path, library, cell):
    """The parts of the build that playback reads, for one cell."""
    full = KIT.library(library).full(cell)
    parts = [Path("derates", library, f"{full}.csv"), Path("joined", library, f"{full}.csv"), Path("devices", "hooks.spice"),
             *(Path("netlists", library, hook, f"{full}.spice") for hook in ("nominal", "mulu0", "delvto", "idmult"))]
    for part in parts:
        assert (BUILD / part).is_file(), f"{BUILD / part} is missing; the flow tests read what the build wrote"
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(BUILD / part, tmp_path / part)
    return full


# The build's playback step ran every hooked finger of its hooked cells; its rows are judged again here rather than
# simulated a second time. The CI sample hooks inv_8 of hdll alone.
@pytest.mark.flow
@pytest.mark.parametrize("library", ["hdll"])
def test_every_hooked_inv_8_finger_plays_back_its_derate(library):
    path = BUILD / "checks" / "playback" / f"{library}.json"
    assert path.is_file(), f"{path} is missing; the flow tests read what the build wrote"
    rows = [row for row in json.loads(path.read_text()) if row["cell"] == KIT.library(library).full("inv_8")]
    assert len(rows) == 3 * 8
    assert playback.judge(rows) == []


@pytest.mark.flow
def test_a_replica_on_the_fingers_own_nodes_is_caught(tmp_path):
    """Design review DR5: tied to the finger's nodes, the replica adds its own current and the finger carries 1 + derate."""
    full = copied(tmp_path, "hd", "inv_8")
    path = tmp_path / "netlists" / "hd" / "idmult" / f"{full}.spice"
    text = path.read_text()
    lines = []
    nodes = {}
    for line in text.splitlines():
        copy = re.match(r"E(\w+)_([dgsb]) (\S+) 0 (\S+) 0 1$", line)
        if copy:
            nodes[copy[3]] = copy[4]
            continue
        lines.append(line)
    planted = "\n".join(lines) + "\n"
    for label, node in nodes.items():
        planted = re.sub(rf"(?<=\s){re.escape(label)}(?=\s|$)", node, planted)
    assert nodes and planted != text
    path.write_text(planted)
    rows = playback.measure(KIT, KIT.library("hd"), ["inv_8"], ["idmult"], tmp_path)
    failures = playback.judge(rows)
    assert len(failures) == len(rows) == 8
    assert all(1.8 < found["ratio"] < 2.0 for found in rows)


@pytest.mark.flow
def test_a_missing_hooked_netlist_fails(tmp_path):
    full = copied(tmp_path, "hd", "inv_8")
    (tmp_path / "netlists" / "hd" / "delvto" / f"{full}.spice").unlink()
    with pytest.raises(Failure, match="delvto.*is missing"):
        playback.gather(KIT, KIT.library("hd"), ["inv_8"], ["delvto"], tmp_path)
