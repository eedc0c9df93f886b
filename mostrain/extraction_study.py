import argparse
import datetime
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from mostrain import extract, files, kit as kits
from mostrain.errors import Failure

CELL = "inv_8"
POINTS = ((0.01, 0.0005), (0.12, 0.023), (1.5, 0.29))
VDD = 1.8
TEMPERATURE = 25
LOWER, UPPER = 0.2, 0.8
HOLD_NS = 8.0
MAXIMUM_STEP_PS = 1
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE_SECONDS = 600
VARIANTS = {
    "c": "C-only",
    "rc": "RC as Magic writes it",
    "rc_c": "RC with the C-only capacitance",
}
SUBSTRATE = "VNB"
EDGES = ("rise", "fall")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mostrain.extraction_study",
                                     description="inv_8 A to Y timing of the C-only and the RC extraction, one ngspice run per library.")
    parser.add_argument("--build", default="build", type=Path, help="the build folder (default: build)")
    parser.add_argument("--library", action="append", help="hd or hdll (default: both)")
    arguments = parser.parse_args(argv)
    try:
        kit = kits.load()
        libraries = [kit.library(name) for name in (arguments.library or kit.libraries)]
        text = study(libraries, arguments.build)
    except Failure as error:
        print(f"extraction study: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


def study(libraries, build):
    """Extract, simulate and tabulate. Returns the tables as Markdown, also written to build/extraction_study/summary.md."""
    started = datetime.datetime.now(datetime.timezone.utc)
    timing, capacitance = [], []
    for library in libraries:
        folder = Path(build) / "extraction_study" / library.name
        only, _ = extract.extract_capacitance(library, CELL, folder / "work" / "c")
        resisted = extract.extract_resistance(library, CELL, folder / "work" / "rc")
        netlists = {"c": only, "rc": resisted, "rc_c": with_capacitance_of(resisted, only)}
        found = simulate(library, netlists, folder / "run")
        for edge in EDGES:
            for number, (slew, load) in enumerate(POINTS, 1):
                for quantity in ("delay", "slew"):
                    figures = [found[f"{variant}_{number}_{edge}_{quantity}"] for variant in VARIANTS]
                    timing.append((library.name, edge, slew, load, quantity, figures))
        totals = {variant: net_totals(netlist) for variant, netlist in netlists.items()}
        for net in sorted(totals["c"]):
            capacitance.append((library.name, net, [totals[variant][net] for variant in VARIANTS]))

    lines = [f"Run of {started:%Y-%m-%d %H:%M} UTC, {versions()}, {CELL}, process tt, {VDD} V, {TEMPERATURE} C.", ""]
    lines += ["| library | output edge | input slew (ns) | load (pF) | figure | C-only (ps) | RC (ps) | RC against C-only | "
              "RC with C-only capacitance (ps) | against C-only |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, edge, slew, load, quantity, (only, resisted, corrected) in timing:
        lines.append(f"| {name} | {edge} | {slew:g} | {load:g} | {quantity} | {only * 1e12:.2f} | {resisted * 1e12:.2f} | "
                     f"{percent(resisted, only)} | {corrected * 1e12:.2f} | {percent(corrected, only)} |")
    lines += ["", "| library | net | C-only (fF) | RC (fF) | RC with C-only capacitance (fF) |", "|---|---|---|---|---|"]
    for name, net, figures in capacitance:
        lines.append(f"| {name} | {net} | " + " | ".join(f"{farads * 1e15:.3f}" for farads in figures) + " |")
    text = "\n".join(lines) + "\n"
    files.replace(Path(build) / "extraction_study" / "summary.md", text)
    return text


def percent(value, reference):
    return f"{(value / reference - 1) * 100:+.1f} %"


def base(node):
    """The net of one of the pieces that extresist cuts a net into (Y.t3, Y.n12)."""
    return re.sub(r"\.[nt]\d+$", "", node)


def net_totals(netlist):
    """Each net's capacitance, coupling and substrate together, in farads."""
    totals = defaultdict(float)
    for element in netlist.capacitors:
        for node in {base(element.first), base(element.second)}:
            totals[node] += element.value
    return totals


def with_capacitance_of(resisted, only):
    """The RC netlist with each net's capacitance to the substrate scaled to the C-only figure.

    extresist writes the coupling capacitors of the C-only extraction between
    the nets' main nodes, and spreads each net's whole capacitance again over
    its pieces as capacitors to the substrate. Scaling those to the C-only
    substrate capacitance keeps Magic's spread and the C-only totals.
    """
    def pairs(netlist, coupling):
        found = defaultdict(float)
        for element in netlist.capacitors:
            key = frozenset((base(element.first), base(element.second)))
            if (SUBSTRATE not in key) == coupling and len(key) == 2:
                found[key] += element.value
        return found

    wanted_coupling, written_coupling = pairs(only, True), pairs(resisted, True)
    for key in set(wanted_coupling) | set(written_coupling):
        if not math.isclose(wanted_coupling[key], written_coupling[key], rel_tol=1e-4, abs_tol=1e-21):
            raise Failure(f"the RC extraction's coupling between {' and '.join(sorted(key))} is not the C-only figure, "
                          "so its substrate capacitance cannot be scaled alone")
    wanted, written = pairs(only, False), pairs(resisted, False)
    capacitors = []
    for element in resisted.capacitors:
        key = frozenset((base(element.first), base(element.second)))
        if SUBSTRATE in key and len(key) == 2:
            if not written[key]:
                raise Failure(f"the RC extraction gives {' and '.join(sorted(key))} no capacitance")
            element = extract.Element(element.name, element.first, element.second, f"{element.value * wanted[key] / written[key]:.6e}", "")
        capacitors.append(element)
    corrected = extract.Netlist(resisted.name, resisted.ports, resisted.devices, capacitors, resisted.resistors)
    totals, reference = net_totals(corrected), net_totals(only)
    if any(not math.isclose(totals[net], reference[net], rel_tol=1e-4, abs_tol=1e-21) for net in set(totals) | set(reference)):
        raise Failure("the scaled RC extraction does not hold the C-only capacitance of every net")
    return corrected


def simulate(library, netlists, run):
    """One ngspice run of every variant at every point. Returns {measurement: seconds}."""
    run.mkdir(parents=True, exist_ok=True)
    full = library.full(CELL)
    names = {}
    for variant, netlist in netlists.items():
        names[variant] = f"{CELL}_{variant}"
        files.replace(run / f"{variant}.spice", netlist.text(f"* {full}, {VARIANTS[variant]}", names[variant]))
    files.replace(run / ".spiceinit", "set num_threads=1\nset ngbehavior=hsa\n")

    ramps = [slew / (UPPER - LOWER) for slew, _ in POINTS]
    stop = 1 + 2 * max(ramps) + 2 * HOLD_NS
    deck = [f"* {full} A to Y, C-only against RC", f".lib {library.path(MODELS)} tt"]
    deck += [f".include {variant}.spice" for variant in netlists]
    deck += [f".temp {TEMPERATURE}", f"vsupply vpwr 0 {VDD}"]
    measured, saved = [], []
    for number, ((slew, load), ramp) in enumerate(zip(POINTS, ramps), 1):
        width = ramp + HOLD_NS
        deck.append(f"vin{number} a{number} 0 pulse(0 {VDD} 1n {ramp:.6g}n {ramp:.6g}n {width:.6g}n {2 * width + 2 * ramp:.6g}n)")
        saved.append(f"v(a{number})")
        for variant, netlist in netlists.items():
            output = f"y_{variant}_{number}"
            nodes = {"A": f"a{number}", "Y": output, "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
            if sorted(netlist.ports) != sorted(nodes):
                raise Failure(f"{full} ({VARIANTS[variant]}) has the ports {' '.join(netlist.ports)}, not {' '.join(nodes)}")
            deck.append(f"x_{variant}_{number} {' '.join(nodes[port] for port in netlist.ports)} {names[variant]}")
            deck.append(f"cload_{variant}_{number} {output} 0 {load}p")
            saved.append(f"v({output})")
            label = f"{variant}_{number}"
            middle, low, high = VDD / 2, LOWER * VDD, UPPER * VDD
            measured += [
                f".meas tran {label}_fall_delay trig v(a{number}) val={middle} rise=1 targ v({output}) val={middle} fall=1",
                f".meas tran {label}_fall_slew trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
                f".meas tran {label}_rise_delay trig v(a{number}) val={middle} fall=1 targ v({output}) val={middle} rise=1",
                f".meas tran {label}_rise_slew trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1",
            ]
    deck += [f".tran 1p {stop:.6g}n 0 {MAXIMUM_STEP_PS}p", f".save {' '.join(saved)}", *measured, ".end", ""]
    files.replace(run / "deck.spice", "\n".join(deck))

    log = run / "ngspice.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS, check=False)
    except FileNotFoundError:
        raise Failure("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise Failure(f"ngspice did not finish within {NGSPICE_SECONDS} s; see {log}") from None
    said = log.read_text(errors="replace")
    if done.returncode:
        raise Failure(f"ngspice stopped with status {done.returncode}; see {log}")
    found = {}
    for line in measured:
        name = line.split()[2]
        value = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", said, re.M | re.I)
        if not value or not float(value[1]) > 0:
            raise Failure(f"ngspice gave no positive {name}; see {log}")
        found[name] = float(value[1])
    return found


def versions():
    words = []
    for command, pattern in ((["magic", "--version"], r"(\d+\.\d+\.\d+)"), (["ngspice", "--version"], r"ngspice-(\d+)")):
        try:
            said = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60, check=False).stdout
        except (FileNotFoundError, subprocess.TimeoutExpired):
            raise Failure(f"{command[0]} cannot be asked its version") from None
        match = re.search(pattern, said)
        if not match:
            raise Failure(f"{command[0]} did not state its version")
        words.append(f"{'Magic' if command[0] == 'magic' else 'ngspice'} {match[1]}")
    return " and ".join(words)


if __name__ == "__main__":
    raise SystemExit(main())
