import pytest

from mostrain import characterise, conventions, extract, spice
from mostrain import kit as kits

KIT = kits.load()
POINTS = [("rise", 10e-12, 0.5e-15), ("fall", 10e-12, 0.5e-15), ("rise", 1.5e-9, 50e-15), ("fall", 1.5e-9, 50e-15)]


def figures(session, library, cell, corner):
    job = characterise.Job(session, cell, conventions.read(library), corner, KIT.grid, kits.arc_bound(library.name))
    points = [(sensitisation, edge, slew, load) for sensitisation in job.sensitisations[:2] for edge, slew, load in POINTS]
    job.simulate(points, "grid")
    found = [job.cache[point]["nominal"][quantity] for point in points for quantity in ("delay", "transition", "energy")]
    return found + [entry["power"] for entry in job.leakage()["nominal"]]


# A job session runs its corners in turn; each corner must give what a session
# started at that corner gives. hdll a2bb2oi_1 is the cell on which a bare
# option temp moved one leakage state after a change of temperature.
@pytest.mark.flow
def test_a_corner_after_another_in_one_session_equals_a_fresh_session(tmp_path):
    library, cell = KIT.library("hdll"), KIT.cell("a2bb2oi_1")
    corners = kits.corners("hdll")
    extract.extract(KIT, library, "a2bb2oi_1", tmp_path)
    netlist = tmp_path / "extracted" / "hdll" / f"{library.full('a2bb2oi_1')}.spice"
    ports = characterise.subckt_ports(netlist, library.full("a2bb2oi_1"))

    def session(name, corner):
        return spice.Session(tmp_path / name, characterise.cell_deck(library, cell, "nominal", corners[corner], netlist, ports))

    with session("turns", "tt_m40") as running:
        figures(running, library, cell, corners["tt_m40"])
        characterise.at_corner(running, corners["tt_025"])
        turned = figures(running, library, cell, corners["tt_025"])
    with session("fresh", "tt_025") as running:
        fresh = figures(running, library, cell, corners["tt_025"])
    with session("stayed", "tt_m40") as running:
        stayed = figures(running, library, cell, corners["tt_m40"])

    assert turned == pytest.approx(fresh, rel=1e-3, abs=0)
    # 65 C apart, the corners differ by far more than the 0.1 % allowed, so a session that kept its first temperature fails
    assert max(abs(one / other - 1) for one, other in zip(turned, stayed)) > 0.05


# A session loads one process's models and one supply, so corners that differ in either cannot share it.
@pytest.mark.parametrize("other", [kits.Corner("tt_180", "tt", 1.95, 25.0), kits.Corner("ss_025", "ss", 1.8, 25.0)])
def test_corners_of_another_process_or_supply_cannot_share_a_session(tmp_path, other):
    with pytest.raises(characterise.Failure, match="differ in process or supply"):
        characterise.characterise(KIT, KIT.library("hd"), "inv_8", ["nominal"], [kits.corners("hd")["tt_025"], other], tmp_path)
