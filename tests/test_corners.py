import pytest

from mostrain import characterise, conventions, extract, spice
from mostrain import kit as kits

KIT = kits.load()
POINTS = [("rise", 10e-12, 0.5e-15), ("fall", 10e-12, 0.5e-15), ("rise", 1.5e-9, 50e-15), ("fall", 1.5e-9, 50e-15)]


def figures(session, library, cell, corner):
    job = characterise.Job(session, cell, conventions.read(library), corner, KIT.grid, kits.arc_bound(library.name))
    (sensitisation,) = job.sensitisations
    points = [(sensitisation, edge, slew, load) for edge, slew, load in POINTS]
    job.simulate(points, "grid")
    found = [job.cache[point][quantity] for point in points for quantity in ("delay", "transition", "energy")]
    return found + [entry["power"] for entry in job.leakage()]


# A job session runs its corners in turn and moves between them with option
# temp; each corner must give what a session started at that corner gives.
@pytest.mark.flow
def test_a_corner_after_another_in_one_session_equals_a_fresh_session(tmp_path):
    library, cell = KIT.library("hd"), KIT.cell("inv_8")
    corners = kits.corners("hd")
    extract.extract(KIT, library, "inv_8", tmp_path)
    netlist = tmp_path / "extracted" / "hd" / f"{library.full('inv_8')}.spice"
    ports = characterise.subckt_ports(netlist, library.full("inv_8"))

    with spice.Session(tmp_path / "turns", characterise.cell_deck(library, cell, "nominal", corners["tt_025"], netlist, ports)) as session:
        figures(session, library, cell, corners["tt_025"])
        session.send(f"option temp={corners['tt_125'].temp:g}")
        turned = figures(session, library, cell, corners["tt_125"])
    with spice.Session(tmp_path / "fresh", characterise.cell_deck(library, cell, "nominal", corners["tt_125"], netlist, ports)) as session:
        fresh = figures(session, library, cell, corners["tt_125"])
    with spice.Session(tmp_path / "stayed", characterise.cell_deck(library, cell, "nominal", corners["tt_025"], netlist, ports)) as session:
        stayed = figures(session, library, cell, corners["tt_025"])

    assert turned == pytest.approx(fresh, rel=1e-3, abs=0)
    # 100 C apart, the corners differ by far more than the 0.1 % allowed, so a session that kept its first temperature fails
    assert max(abs(one / other - 1) for one, other in zip(turned, stayed)) > 0.05
