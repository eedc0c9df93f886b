import re
import shutil
from pathlib import Path

import pytest

from mostrain import join, kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "join"
KIT = kits.load()
BUILD = Path(__file__).resolve().parent.parent / "build"
LIBRARY = KIT.library("hd")
FULL = LIBRARY.full("inv_8")


def placed(build, case, leave_out=()):
    """The clean case with the files of case laid over it, where the join step looks for them."""
    targets = {"fingers.csv": build / "fingers" / "hd" / f"{FULL}.csv",
               "devices.csv": build / "extracted" / "hd" / f"{FULL}.devices.csv"}
    for name, target in targets.items():
        if name in leave_out:
            continue
        source = CASES / case / name if (CASES / case / name).is_file() else CASES / "clean" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return build / "joined" / "hd" / f"{FULL}.csv"


def test_clean_case_joins_each_finger_to_its_device(tmp_path):
    joined = placed(tmp_path, "clean")
    said = join.join(KIT, LIBRARY, "inv_8", tmp_path)
    assert said == "4 fingers joined to 4 devices (2 pmos, 2 nmos)"
    assert joined.read_text().splitlines() == [
        "finger,device,type,w_um,l_um,gate,drain,source,bulk",
        "F1,X1,nmos,0.6500,0.1500,A,Y,VGND,VNB",
        "F2,X3,nmos,0.6500,0.1500,A,VGND,Y,VNB",
        "F3,X2,pmos,1.0000,0.1500,A,Y,VPWR,VPB",
        "F4,X0,pmos,1.0000,0.1500,A,VPWR,Y,VPB",
    ]


def test_width_just_inside_the_tolerance_joins(tmp_path):
    joined = placed(tmp_path, "width_inside")
    join.join(KIT, LIBRARY, "inv_8", tmp_path)
    assert "F4,X0,pmos,1.0000,0.1500" in joined.read_text()


@pytest.mark.parametrize("case, pattern", [
    ("no_device", re.escape("finger F5 holds no device (nearest: X3")),
    ("no_finger", re.escape("device X4 lies in no finger (nearest: F2")),
    ("two_devices", re.escape("finger F1 holds devices X1 and X4")),
    ("type_mismatch", re.escape("finger F3 and device X2 differ in type (nmos against pmos)")),
    ("width_past", re.escape("finger F4 and device X0 differ in W (1.0011 um against 1.0000 um)")),
    ("garbled", r"line 3 .*0\.65O0"),
    ("bad_header", r"fingers.* does not open with the finger table header"),
    ("short_row", r"devices\.csv line 5 does not hold 11 filled fields"),
])
def test_faulty_case_stops_the_cell_and_keeps_the_earlier_result(tmp_path, case, pattern):
    joined = placed(tmp_path, case)
    joined.parent.mkdir(parents=True)
    joined.write_text("earlier\n")
    with pytest.raises(Failure, match=pattern):
        join.join(KIT, LIBRARY, "inv_8", tmp_path)
    assert joined.read_text() == "earlier\n"


@pytest.mark.parametrize("left_out, pattern", [("fingers.csv", r"finger table .* is missing"),
                                               ("devices.csv", r"device table .* is missing \(the extract step writes it\)")])
def test_missing_input_fails(tmp_path, left_out, pattern):
    placed(tmp_path, "clean", leave_out=(left_out,))
    with pytest.raises(Failure, match=pattern):
        join.join(KIT, LIBRARY, "inv_8", tmp_path)


def test_empty_device_table_fails(tmp_path):
    placed(tmp_path, "clean")
    (tmp_path / "extracted" / "hd" / f"{FULL}.devices.csv").write_text("")
    with pytest.raises(Failure, match="does not open with the device table header"):
        join.join(KIT, LIBRARY, "inv_8", tmp_path)


@pytest.mark.flow
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_measured_fingers_join_the_extracted_inv_8(tmp_path, library):
    """The join of the fingers and devices that the build measured and extracted."""
    chosen = KIT.library(library)
    full = chosen.full("inv_8")
    for part in (Path("fingers", library, f"{full}.csv"), Path("extracted", library, f"{full}.spice"),
                 Path("extracted", library, f"{full}.devices.csv")):
        assert (BUILD / part).is_file(), f"{BUILD / part} is missing; the flow tests read what the build wrote"
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(BUILD / part, tmp_path / part)
    assert join.join(KIT, chosen, "inv_8", tmp_path) == "16 fingers joined to 16 devices (8 pmos, 8 nmos)"
    lines = (tmp_path / "joined" / library / f"{chosen.full('inv_8')}.csv").read_text().splitlines()
    assert len(lines) == 17 and len({line.split(",")[1] for line in lines[1:]}) == 16
