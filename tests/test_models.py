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
