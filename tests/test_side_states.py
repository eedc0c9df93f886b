from pathlib import Path

import pytest

from mostrain import characterise, conventions, extract, spice
from mostrain import kit as kits

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.flow
def test_a2bb2oi_side_states_differ(tmp_path):
    kit = kits.load()
    library = kit.library("hd")
    corner = kits.corners("hd")["tt_025"]
    cell = kit.cell("a2bb2oi_1")
    extract.extract(kit, library, "a2bb2oi_1", tmp_path)
    netlist = tmp_path / "extracted" / "hd" / f"{library.full('a2bb2oi_1')}.spice"
    ports = characterise.subckt_ports(netlist, library.full("a2bb2oi_1"))
    sources = ["vvpwr vpwr 0 1.8", "vvpb vpb vpwr 0", "vvgnd vgnd 0 0", "vvnb vnb vgnd 0", "cy y 0 1f"]
    sources += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    deck = spice.template("cell.sp").format(
        library="hd", cell=library.full("a2bb2oi_1"), hook="nominal", corner=corner.name, models=spice.models(corner),
        netlist=netlist, temp="25", seed=1, ports=" ".join(port.lower() for port in ports), sources="\n".join(sources))

    with spice.Session(tmp_path / "run", deck) as session:
        job = characterise.Job(session, cell, conventions.read(library), corner, kit.grid, kits.arc_bound("hd"))
        states = {one.when: one for one in job.sensitisations if one.pin == "A1_N"}
        points = {when: (one, "rise", 10e-12, 30.4e-15) for when, one in states.items()}
        job.simulate(list(points.values()))
        delays = {when: job.cache[point]["delay"] for when, point in points.items()}

    # with B1 and B2 low two parallel pull-ups feed the series one; with B2 high only one does
    assert set(delays) == {"!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"}
    assert max(delays, key=delays.get) != "!A2_N&!B1&!B2"
    assert delays["!A2_N&!B1&!B2"] < 0.85 * max(delays.values())
