from pathlib import Path

import pytest

from mostrain import kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).resolve().parent / "cases"


def test_all_twelve_cells_are_in_both_kits():
    names = kits.twins(kits.load())
    assert len(names) == 12
    assert "sky130_fd_sc_hdll__dfrtp_1" in names


def test_a_kit_that_does_not_exist_is_named():
    with pytest.raises(Failure, match=r"nokit has no GDS file .*nokit has no netlist file .*nokit has no Liberty file"):
        kits.twins(kits.load(CASES / "cli" / "nokit.toml"))


def test_an_unknown_library_name_is_refused():
    with pytest.raises(Failure, match="unknown library nokit"):
        kits.twins(kits.load(), ["nokit"])


def test_a_missing_cell_is_named_in_each_view():
    with pytest.raises(Failure) as caught:
        kits.twins(kits.load(CASES / "twins" / "missing_cell.toml"))
    message = str(caught.value)
    assert "inv_8," not in message and not message.endswith("inv_8")
    for view in ("GDS", "netlist", "Liberty"):
        assert f"hd {view} lacks inv_99" in message


@pytest.mark.parametrize("case", ["garbled.toml", "absent.toml"])
def test_a_garbled_or_missing_cell_table_fails(case):
    with pytest.raises(Failure, match="cannot be read|is missing"):
        kits.load(CASES / "twins" / case)


@pytest.mark.parametrize("old, new, message", [
    ("hooked = []", 'hooked = ["xnor2_1"]', "hooked names xnor2_1, which is not characterised"),
    ("hooked = []\n", "", "lacks or misstates 'hooked'"),
    ("hooked = []\n", 'hooked = []\n[sample]\ncharacterised = { hd = ["inv_8"] }\nhooked = { hd = ["inv_8"] }\n',
     "the sample's hooked cells of hd names inv_8, which is not hooked"),
    ("hooked = []\n", 'hooked = []\n[sample]\ncharacterised = { hd = ["xnor2_1"] }\nhooked = {}\n',
     "the sample's characterised cells of hd names xnor2_1, which is not characterised"),
    ("hooked = []\n", 'hooked = []\n[sample]\ncharacterised = { nokit = ["inv_8"] }\nhooked = {}\n',
     "the sample's characterised cells name library nokit, which the cell table lacks"),
    ("hooked = []\n", 'hooked = []\n[sample]\ncharacterised = { hd = ["inv_8"] }\n', "lacks or misstates 'hooked'"),
])
def test_a_hooked_cell_must_be_characterised(tmp_path, old, new, message):
    table = tmp_path / "cells.toml"
    table.write_text((CASES / "twins" / "missing_cell.toml").read_text().replace(old, new, 1))
    with pytest.raises(Failure, match=message):
        kits.load(table)
