import re

import pytest

from mostrain import characterise, conventions, extract, spice
from mostrain import kit as kits


def session(folder, library, netlist, cell, corner):
    ports = characterise.subckt_ports(netlist, library.full(cell.name))
    return spice.Session(folder, characterise.cell_deck(library, cell, "nominal", corner, netlist, ports))


@pytest.mark.flow
def test_xnor2_fall_arc_moves_with_a_weaker_inner_pull_up(tmp_path):
    kit = kits.load()
    library = kit.library("hd")
    corner = kits.corners("hd")["tt_025"]
    cell = kit.cell("xnor2_1")
    full = library.full("xnor2_1")
    extract.extract(kit, library, "xnor2_1", tmp_path)
    plain = tmp_path / "extracted" / "hd" / f"{full}.spice"

    # the inner NAND's pull-up on A, 7 % narrower, stands in for a 7 % derate until the hooks exist
    text = plain.read_text()
    inner = re.search(r"(?m)^(X\d+) VPWR A (\S+) VPB sky130_fd_pr__pfet_01v8_hvt .*\bw=1 ", text)
    assert inner, "the inner NAND's pull-up on A was not found"
    weaker = tmp_path / "weaker.spice"
    weaker.write_text(text.replace(inner[0], inner[0].replace("w=1 ", "w=0.93 ")))

    delays = {}
    for name, netlist in (("plain", plain), ("weaker", weaker)):
        with session(tmp_path / name, library, netlist, cell, corner) as running:
            job = characterise.Job(running, cell, conventions.read(library), corner, kit.grid, kits.arc_bound("hd"))
            heaviest = job.heaviest("Y")
            state = next(one for one in job.sensitisations if one.pin == "A" and dict(one.state) == {"B": 1})
            point = (state, "fall", kit.grid["fastest_ns"] * 1e-9, heaviest)
            job.simulate([point], "grid")
            delays[name] = job.cache[point]["delay"]

    # the design's audit allows a fall arc to move by 0.5 % or 0.5 ps at this entry
    shift = delays["weaker"] - delays["plain"]
    assert shift > 0.5e-12 and shift > 0.005 * delays["plain"]
