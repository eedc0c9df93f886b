import json
import re
from pathlib import Path

import pytest

from mostrain import audit, characterise, conventions, spice
from mostrain import kit as kits

BUILD = Path(__file__).resolve().parent.parent / "build"


def session(folder, library, netlist, cell, corner):
    ports = characterise.subckt_ports(netlist, library.full(cell.name))
    return spice.Session(folder, characterise.cell_deck(library, cell, "nominal", corner, netlist, ports))


@pytest.mark.flow
def test_the_audit_predicts_the_fall_arc_behind_a_weaker_inner_pull_up(tmp_path):
    """Design review R3: xnor2_1's fall arc with B high passes through the inner NAND, whose output rises through its
    pull-up on A. Narrowed by 7 %, that pull-up moves the fall arc by more than the audit's 0.5 % or 0.5 ps, and the
    audit predicts the move from the inner net's own crossing in the same runs."""
    kit = kits.load()
    library = kit.library("hd")
    corner = kits.corners("hd")["tt_025"]
    cell = kit.cell("xnor2_1")
    full = library.full("xnor2_1")
    plain = BUILD / "extracted" / "hd" / f"{full}.spice"
    tables = characterise.table_path(BUILD, library, "nominal", corner, "xnor2_1")
    assert plain.is_file() and tables.is_file(), "the flow tests read what the build wrote"
    heaviest = json.loads(tables.read_text())["outputs"]["Y"]["max_capacitance"]

    # the inner NAND's pull-up on A, 7 % narrower
    text = plain.read_text()
    inner = re.search(r"(?m)^(X\d+) VPWR A (\S+) VPB sky130_fd_pr__pfet_01v8_hvt .*\bw=1 ", text)
    assert inner, "the inner NAND's pull-up on A was not found"
    net = inner[2]
    weaker = tmp_path / "weaker.spice"
    weaker.write_text(text.replace(inner[0], inner[0].replace("w=1 ", "w=0.93 ")))

    found = {}
    for name, netlist in (("plain", plain), ("weaker", weaker)):
        with session(tmp_path / name, library, netlist, cell, corner) as running:
            job = characterise.Job(running, cell, conventions.read(library), corner, kit.grid, kits.arc_bound("hd"), [net])
            state = next(one for one in job.sensitisations if one.pin == "A" and dict(one.state) == {"B": 1})
            point = (state, "fall", kit.grid["fastest_ns"] * 1e-9, heaviest)
            job.simulate([point], "grid")
            found[name] = job.cache[point]["nominal"]

    # the move alone is past the audit's allowance for a fall
    plain_delay, weaker_delay = found["plain"]["delay"], found["weaker"]["delay"]
    assert weaker_delay - plain_delay > max(audit.FALL_SHARE * plain_delay, audit.FALL_FLOOR)
    assert audit.judge("fall", plain_delay, weaker_delay, None, None)["verdict"] == "fail"

    # with the inner net's measured shift, the audit expects it
    times = {name: found[name]["inner"][net] for name in found}
    assert None not in times.values()
    stage = audit.inner_stage({net: [[times["plain"]]]}, {net: [[times["weaker"]]]}, plain_delay, {net.upper()})
    judged = audit.judge("fall", plain_delay, weaker_delay, None, stage)
    assert judged["verdict"] == "pass", judged["reason"]
