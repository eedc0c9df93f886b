from pathlib import Path

import pytest

from mostrain import characterise, conventions, spice
from mostrain import kit as kits

BUILD = Path(__file__).resolve().parent.parent / "build"


@pytest.mark.flow
def test_a2bb2oi_side_states_differ(tmp_path):
    kit = kits.load()
    library = kit.library("hd")
    corner = kits.corners("hd")["tt_025"]
    cell = kit.cell("a2bb2oi_1")
    netlist = BUILD / "extracted" / "hd" / f"{library.full('a2bb2oi_1')}.spice"
    assert netlist.is_file(), f"{netlist} is missing; the flow tests read what the build wrote"
    ports = characterise.subckt_ports(netlist, library.full("a2bb2oi_1"))
    deck = characterise.cell_deck(library, cell, "nominal", corner, netlist, ports)

    with spice.Session(tmp_path / "run", deck) as session:
        job = characterise.Job(session, cell, conventions.read(library), corner, kit.grid, kits.arc_bound("hd"))
        states = {one.when: one for one in job.sensitisations if one.pin == "A1_N"}
        points = {when: (one, "rise", 10e-12, 30.4e-15) for when, one in states.items()}
        job.simulate(list(points.values()), "screening")
        delays = {when: job.cache[point]["nominal"]["delay"] for when, point in points.items()}

    # with B1 and B2 low two parallel pull-ups feed the series one; with B2 high only one does
    assert set(delays) == {"!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"}
    assert max(delays, key=delays.get) != "!A2_N&!B1&!B2"
    assert delays["!A2_N&!B1&!B2"] < 0.85 * max(delays.values())
