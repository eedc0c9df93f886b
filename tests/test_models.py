import os
import re
import subprocess
from pathlib import Path

import pytest

from mostrain import spice
from mostrain import kit as kits
from mostrain.errors import Failure

CORNER = kits.corners("hd")["tt_025"]
DEVICES = """x1 d1 g s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vd1 d1 0 0
x2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vd2 d2 0 1.8
x3 d3 g2 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
vd3 d3 0 1.8
vs s 0 1.8
vg g 0 0
vg2 g2 0 1.8
.option seed=1
.temp 25
.control
set numdgt=12
op
print i(vd1) i(vd2) i(vd3)
.endc
.end
"""


def currents(folder, models):
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "deck.sp").write_text(f"* three devices\n{models}\n{DEVICES}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(i\(vd\d\)) = (\S+)$", done.stdout, re.M))
    assert len(found) == 3, done.stdout + done.stderr
    return found


# The deck's models are the parts of the kit's library section that the three devices need. Each device's saturation
# current comes out the same to every printed digit as with the whole section, which the sign-off loads.
@pytest.mark.flow
def test_the_decks_models_give_the_kit_librarys_currents(tmp_path):
    whole = f'.lib "{Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")}" {CORNER.process}'
    lean = currents(tmp_path / "lean", spice.models(CORNER))
    assert currents(tmp_path / "whole", whole) == lean
    assert all(float(value) != 0 for value in lean.values())


def test_a_process_that_the_kit_lacks_fails():
    with pytest.raises(Failure, match="has no library section nokit"):
        spice.models(kits.Corner("nokit_025", "nokit", 1.8, 25.0))


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Failure, match="combined models .* are missing"):
        spice.models(CORNER)


SECTION = """.lib tt
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
{fet}
.include corners/tt.spice
.endl tt
"""


@pytest.mark.parametrize("fet, corner, message", [
    ("", '.include "../x/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"', "includes no continuous FET models"),
    (".include continuous/models_fet.spice", '.include "all.spice"', "includes no model of the special nfet"),
    (".include continuous/models_fet.spice", None, "corner file .* is missing"),
])
def test_a_library_section_without_the_devices_models_fails(tmp_path, monkeypatch, fet, corner, message):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    (folder / "corners").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(SECTION.format(fet=fet))
    if corner is not None:
        (folder / "corners" / "tt.spice").write_text(corner + "\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Failure, match=message):
        spice.models(CORNER)


def test_the_decks_models_keep_the_sections_parameters_and_its_fet_files():
    text = spice.models(CORNER)
    assert ".param mismatch_factor=1" in text
    assert re.search(r'\.include ".*/continuous/models_fet\.spice"', text)
    assert re.search(r'\.include ".*/sky130_fd_pr__special_nfet_01v8__tt\.pm3\.spice"', text)
    assert "corners/tt.spice" not in text and "models_bjt" not in text
