import csv
import dataclasses
import re
from collections import Counter
from pathlib import Path

import pytest

from mostrain import extract, kit as kits
from mostrain.errors import Failure

BUILD = Path(__file__).resolve().parent.parent / "build"

CASES = Path(__file__).parent / "cases" / "extract"
KIT = kits.load()
UNIT_UM = 0.005

# The hdll CDL names four devices of dfrtp_1 nfet_01v8 where the layout, as
# Magic reads it, makes them special_nfet_01v8 (the hd netlist agrees with the
# layout). Type, W and L agree. Any other difference fails.
MODEL_DIFFERENCES = {
    ("hdll", "dfrtp_1"): ({("sky130_fd_pr__nfet_01v8", 0.36, 0.15): 4}, {("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15): 4}),
}


def test_netlist_reads_devices_capacitors_and_continued_lines():
    netlist = extract.Netlist.read(CASES / "inv.spice", "inv")
    assert netlist.ports == ["VNB", "VPB", "VGND", "VPWR", "Y", "A"]
    assert [(device.name, device.type, device.w_um, device.l_um, device.gate, device.drain, device.source, device.bulk)
            for device in netlist.devices] == [("X0", "pmos", 1.0, 0.15, "A", "Y", "VPWR", "VPB"),
                                               ("X1", "nmos", 0.65, 0.15, "A", "Y", "VGND", "VNB")]
    assert [element.value for element in netlist.capacitors] == pytest.approx([0.1019e-15, 0, 0.08522e-15], rel=1e-9, abs=0)
    text = netlist.text("* inv")
    assert "FLOATING" not in text and text.count(".subckt") == 1 and text.rstrip().endswith(".ends")


def test_device_table_gives_gate_positions_in_um():
    netlist = extract.Netlist.read(CASES / "inv.spice", "inv")
    table = extract.rows(netlist, extract.positions(CASES / "inv.sim", UNIT_UM), "inv")
    assert [(row["device"], row["x_um"], row["y_um"]) for row in table] == [("X0", "0.5600", "1.4850"), ("X1", "0.5600", "0.2350")]
    lines = extract.device_table(table).splitlines()
    assert lines[0] == ",".join(extract.COLUMNS)
    assert lines[1] == "X0,pmos,sky130_fd_pr__pfet_01v8_hvt,1.0000,0.1500,A,Y,VPWR,VPB,0.5600,1.4850"


@pytest.mark.parametrize("sim, message", [
    ("swapped.sim", "ext2sim and ext2spice disagree at X0 (nmos W 0.6500"),
    ("wider.sim", "ext2sim and ext2spice disagree at X0 (pmos W 1.0100"),
    ("other_gate.sim", "ext2sim and ext2spice disagree at X1 (nmos W 0.6500 L 0.1500 gate B"),
])
def test_ext2sim_disagreeing_with_ext2spice_fails(sim, message):
    netlist = extract.Netlist.read(CASES / "inv.spice", "inv")
    with pytest.raises(Failure, match=re.escape(message)):
        extract.rows(netlist, extract.positions(CASES / sim, UNIT_UM), "inv")


@pytest.mark.parametrize("case, message", [
    ("unknown_model.spice", "X0 has the unknown device model sky130_fd_pr__pfet_01v8_lvt"),
    ("inductor.spice", "inductor.spice line 7 is not understood: L0 A Y 1n"),
])
def test_netlist_with_unknown_content_fails(case, message):
    with pytest.raises(Failure, match=re.escape(message)):
        extract.Netlist.read(CASES / case, "inv")


def earlier_results(build, library, cell):
    folder = build / "extracted" / library.name
    folder.mkdir(parents=True)
    paths = [folder / f"{library.full(cell)}.spice", folder / f"{library.full(cell)}.devices.csv"]
    for path in paths:
        path.write_text("earlier\n")
    return paths


def test_missing_gds_fails_and_keeps_earlier_results(tmp_path):
    library = dataclasses.replace(KIT.library("hd"), gds=str(tmp_path / "missing.gds"))
    paths = earlier_results(tmp_path / "build", library, "inv_8")
    with pytest.raises(Failure, match=r"the hd kit GDS .*missing\.gds is missing"):
        extract.extract(KIT, library, "inv_8", tmp_path / "build")
    assert [path.read_text() for path in paths] == ["earlier\n"] * 2


def test_cell_absent_from_gds_fails_and_keeps_earlier_results(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    other = layout.create_cell("sky130_fd_sc_hd__inv_1")
    other.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 460, 2720))
    layout.write(str(tmp_path / "other.gds"))
    library = dataclasses.replace(KIT.library("hd"), gds=str(tmp_path / "other.gds"))
    paths = earlier_results(tmp_path / "build", library, "inv_8")
    with pytest.raises(Failure, match=r"the hd kit GDS .*other\.gds has no cell sky130_fd_sc_hd__inv_8"):
        extract.extract(KIT, library, "inv_8", tmp_path / "build")
    assert [path.read_text() for path in paths] == ["earlier\n"] * 2


def test_missing_magic_fails_and_keeps_earlier_results(tmp_path, monkeypatch):
    library = KIT.library("hd")
    paths = earlier_results(tmp_path / "build", library, "inv_8")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Failure, match="magic is not on PATH"):
        extract.extract(KIT, library, "inv_8", tmp_path / "build")
    assert [path.read_text() for path in paths] == ["earlier\n"] * 2


def extracted(build, library, cell):
    """The device table and netlist that extraction wrote for one cell."""
    full = KIT.library(library).full(cell)
    folder = Path(build, "extracted", library)
    assert (folder / f"{full}.spice").is_file(), f"{folder / full}.spice is missing; the flow tests read what the build wrote"
    with open(folder / f"{full}.devices.csv") as stream:
        rows = list(csv.DictReader(stream))
    return rows, extract.Netlist.read(folder / f"{full}.spice", full)


@pytest.mark.flow
def test_hd_inv_8_from_the_kit_gds(tmp_path):
    said = extract.extract(KIT, KIT.library("hd"), "inv_8", tmp_path)
    rows, netlist = extracted(tmp_path, "hd", "inv_8")
    assert re.fullmatch(r"16 devices, \d+ capacitors", said)
    assert sorted(netlist.ports) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [row["device"] for row in rows] == [f"X{number}" for number in range(16)]
    assert all(device.line.split()[5].startswith("sky130_fd_pr__") for device in netlist.devices)
    assert netlist.capacitors and not netlist.resistors
    for kind, w_um, bulk, y_um in (("pmos", "1.0000", "VPB", "1.4850"), ("nmos", "0.6500", "VNB", "0.2350")):
        fingers = [row for row in rows if row["type"] == kind]
        assert len(fingers) == 8
        assert {(row["w_um"], row["l_um"], row["gate"], row["bulk"], row["y_um"]) for row in fingers} == {(w_um, "0.1500", "A", bulk, y_um)}
        assert {frozenset((row["drain"], row["source"])) for row in fingers} == {frozenset(("Y", "VPWR" if kind == "pmos" else "VGND"))}
        assert sorted(float(row["x_um"]) for row in fingers) == pytest.approx([0.56 + 0.42 * step for step in range(8)])


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(u?)", text)
    assert match, f"{text} is no number that the kit netlists use"
    return float(match[1]) * (1e-6 if match[2] else 1)


def schematic(library, cell):
    """(ports, Counter of (model, W, L)) of the kit's own netlist, with m and mult counted out."""
    full = library.full(cell)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(full)}\s(.*?)^\.ends", kits.read_text(library.netlist_path()))
    assert found, f"the {library.name} kit netlist has no {full}"
    lines = extract.logical_lines(found[1])
    ports = lines[0][1].split()
    devices = Counter()
    for _, line in lines[1:]:
        words = line.split()
        if line.startswith("*"):
            continue
        assert words[0][0] in "XxMm" and len(words) > 6, f"{full}: unread schematic line {line}"
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        model = words[5] if words[5].startswith("sky130_fd_pr__") else f"sky130_fd_pr__{words[5]}"
        count = int(values.get("m", "1")) * int(values.get("mult", "1"))
        devices[model, round(spice_number(values["w"]), 4), round(spice_number(values["l"]), 4)] += count
    return ports, devices


def type_of(model):
    return "pmos" if "pfet" in model else "nmos"


TWELVE = [(library, cell) for library in KIT.libraries for cell in KIT.cells]


@pytest.mark.flow
@pytest.mark.parametrize("library, cell", TWELVE)
def test_extraction_matches_the_schematic_in_type_w_and_l(library, cell):
    rows, netlist = extracted(BUILD, library, cell)
    ports, devices = schematic(KIT.library(library), cell)
    assert sorted(netlist.ports) == sorted(ports)
    wanted = Counter()
    for (model, w_um, l_um), count in devices.items():
        wanted[type_of(model), w_um, l_um] += count
    assert Counter((row["type"], float(row["w_um"]), float(row["l_um"])) for row in rows) == wanted


@pytest.mark.flow
@pytest.mark.parametrize("library, cell", TWELVE)
def test_extracted_models_differ_from_the_schematic_only_as_stated(library, cell):
    rows, _ = extracted(BUILD, library, cell)
    _, devices = schematic(KIT.library(library), cell)
    found = Counter((row["model"], float(row["w_um"]), float(row["l_um"])) for row in rows)
    assert (dict(devices - found), dict(found - devices)) == MODEL_DIFFERENCES.get((library, cell), ({}, {}))
