import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from mostrain.errors import Failure

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "tcl" / "paths.tcl"
# worst paths to distinct endpoints per design and library
PATHS = 10
BANNER = re.compile(r"OpenSTA \S+ .*Copyright|License GPLv3|This is free software|under certain conditions|"
                    r"This program comes with ABSOLUTELY NO WARRANTY|^\s*$")
MARKER = re.compile(r"mostrain (begin|end) (.+)")
TROUBLE = re.compile(r"^\s*(Warning|Error)\b|\bfailed\b", re.I)
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
POINT = re.compile(rf"^\s*((?:{NUMBER}\s+){{1,4}})([v^])\s+(\S+)\s+\(([^)]*)\)\s*$")
SUMMARY = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
CLOCK = re.compile(rf"^\s*(?:{NUMBER}\s+){{2,3}}clock \S+ \((rise|fall) edge\)\s*$")
PLAIN = re.compile(rf"^\s*(?:{NUMBER}\s+){{2}}(clock network delay \((ideal|propagated)\))\s*$")
EXTERNAL = re.compile(rf"^\s*(?:{NUMBER}\s+){{2}}[v^]\s+input external delay\s*$")
EDGES = {"^": "rise", "v": "fall"}
ARC = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^]|Z0|Z1|0Z|1Z)$")
# report_dcalc writes a three-state enable as Z0 or Z1 and a disable as 0Z or 1Z
ARC_EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "released low", "1Z": "released high"}
FIGURE = re.compile(rf"^(input_net_transition|total_output_net_capacitance) = ({NUMBER})$")
RESULT = re.compile(rf"^(Delay|Slew) = ({NUMBER})$")


@dataclasses.dataclass
class Point:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    capacitance: float = None

    @property
    def port(self):
        return self.cell in ("in", "out")

    @property
    def instance(self):
        return None if self.port else self.pin.rsplit("/", 1)[0]

    @property
    def name(self):
        return self.pin if self.port else self.pin.rsplit("/", 1)[1]


@dataclasses.dataclass
class Stage:
    """One cell of a path, from its input pin to its output pin, with OpenSTA's figures in seconds and farads."""

    instance: str
    cell: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    slew: float
    load: float
    delay: float
    transition: float
    dcalc: dict = None


@dataclasses.dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    start: float
    arrival: float
    points: list
    stages: list = dataclasses.field(default_factory=list)

    @property
    def delay(self):
        return self.arrival - self.start

    def arguments(self):
        """The -from, -through and -to arguments that pick this path and its edges alone."""
        first, last = self.points[0], self.points[-1]
        words = [f"-{first.edge}_from", first.pin]
        for point in self.points[1:-1]:
            if not point.port and point is not first:
                words += [f"-{point.edge}_through", point.pin]
        words += [f"-{last.edge}_to", last.pin]
        return words


def tcl_word(text):
    if not re.fullmatch(r"[\w/\[\].-]+", text):
        raise Failure(f"{text!r} cannot be passed to OpenSTA as one word")
    return "{" + text + "}"


def run(liberty, netlist, top, constraints, requests, folder, name):
    """Run tcl/paths.tcl on the calls in requests and return its reports by name, every line parsed or failed."""
    if not shutil.which("sta"):
        raise Failure("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    calls = folder / f"{name}.tcl"
    calls.write_text("\n".join(requests) + "\n")
    environment = dict(os.environ, LIBERTY=str(Path(liberty).resolve()), NETLIST=str(Path(netlist).resolve()), TOP=top,
                       CONSTRAINTS=str(Path(constraints).resolve()), REQUESTS=str(calls.resolve()))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failure(f"OpenSTA stopped with exit {done.returncode} on {name}; see {log}")
    return reports(done.stdout + done.stderr, log)


def reports(text, where):
    found, current, lines = {}, None, []
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise Failure(f"OpenSTA: {line.strip()} (see {where})")
        marker = MARKER.fullmatch(line.strip())
        if marker and marker[1] == "begin":
            if current is not None:
                raise Failure(f"{where}: report {marker[2]} begins inside report {current}")
            current, lines = marker[2], []
        elif marker:
            if marker[2] != current:
                raise Failure(f"{where}: report {marker[2]} ends where {current} was open")
            found[current], current = lines, None
        elif current is not None:
            lines.append(line)
        elif not BANNER.search(line):
            raise Failure(f"{where}: line outside any report: {line.strip()!r}")
    if current is not None:
        raise Failure(f"{where}: report {current} does not end")
    return found


def paths(lines, units, where):
    """The paths of a report_checks report in its full format, with their points."""
    time, load = units
    found, current, arrival = [], None, False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        at = f"{where} line {number}"
        if text.startswith("Startpoint: "):
            if current is not None:
                raise Failure(f"{at}: a path begins before the last one ends")
            current = {"startpoint": text.split()[1], "points": [], "arrival": None}
            arrival = True
        elif current is None:
            if text and not text.startswith("No paths found"):
                raise Failure(f"{at}: {text!r} stands outside a path")
            if text.startswith("No paths found"):
                raise Failure(f"{at}: OpenSTA found no path")
        elif text.startswith("Endpoint: "):
            current["endpoint"] = text.split()[1]
        elif text.startswith(("Path Group: ", "Path Type: ")) or not text or set(text) == {"-"} or text.split() == ["Cap", "Slew", "Delay", "Time", "Description"]:
            if text == "Path Type: min":
                raise Failure(f"{at}: a hold path where setup paths were asked")
        elif not arrival:
            if text.endswith(("slack (MET)", "slack (VIOLATED)")):
                found.append(finished(current, at))
                current = None
        elif match := SUMMARY.match(line):
            current["arrival"] = float(match[1]) * time
            arrival = False
        elif CLOCK.match(line) or PLAIN.match(line) or EXTERNAL.match(line):
            continue
        elif match := POINT.match(line):
            numbers = [float(value) for value in match[1].split()]
            if len(numbers) not in (3, 4):
                raise Failure(f"{at}: {text!r} holds {len(numbers)} figures where slew, delay and time were expected")
            capacitance = numbers.pop(0) * load if len(numbers) == 4 else None
            current["points"].append(Point(match[3], match[4], EDGES[match[2]], numbers[0] * time, numbers[1] * time,
                                           numbers[2] * time, capacitance))
        else:
            raise Failure(f"{at}: cannot read {text!r}")
    if current is not None:
        raise Failure(f"{where}: the last path has no slack line")
    if not found:
        raise Failure(f"{where}: no path")
    return found


def finished(current, at):
    points = current["points"]
    if current["arrival"] is None or len(points) < 2 or "endpoint" not in current:
        raise Failure(f"{at}: a path without its points, endpoint or arrival")
    if abs(points[-1].time - current["arrival"]) > 1e-15:
        raise Failure(f"{at}: the arrival {current['arrival']:.6g} differs from the last point's time {points[-1].time:.6g}")
    path = TimingPath(current["startpoint"], current["endpoint"], points[0].time, current["arrival"], points)
    path.stages = stages(path, at)
    return path


def stages(path, where):
    """Each cell of a path, as a pair of its input point and its output point."""
    found = []
    points = path.points
    for before, after in zip(points, points[1:]):
        if after.port or before.instance != after.instance:
            continue
        if before.port:
            raise Failure(f"{where}: {after.pin} follows a port within one cell")
        found.append(Stage(after.instance, after.cell, before.name, after.name, before.edge, after.edge, before.slew,
                           after.capacitance, after.delay, after.slew))
    if not found:
        raise Failure(f"{where}: the path from {path.startpoint} holds no cell")
    return found


def dcalc(lines, input_edge, output_edge, units, where):
    """The figures of one arc of a report_dcalc report, picked by its input and output edges."""
    time, load = units
    found, arc = {}, None
    for line in lines:
        text = line.strip()
        if match := ARC.match(text):
            arc = (EDGES[match[2]], ARC_EDGES[match[4]])
            if arc in found:
                raise Failure(f"{where}: the arc {text} stands twice")
            found[arc] = {}
        elif arc is not None and (match := FIGURE.match(text.lstrip("-|").strip())):
            value = float(match[2]) * (time if match[1] == "input_net_transition" else load)
            if found[arc].setdefault(match[1], value) != value:
                raise Failure(f"{where}: {match[1]} differs between the delay and slew tables of one arc")
        elif arc is not None and (match := RESULT.match(text)):
            found[arc][match[1]] = float(match[2]) * time
    wanted = found.get((input_edge, output_edge))
    if wanted is None:
        raise Failure(f"{where}: no arc from {input_edge} to {output_edge}")
    names = ("input_net_transition", "total_output_net_capacitance", "Delay", "Slew")
    if any(name not in wanted for name in names):
        raise Failure(f"{where}: the arc from {input_edge} to {output_edge} lacks {', '.join(name for name in names if name not in wanted)}")
    return {"slew": wanted["input_net_transition"], "load": wanted["total_output_net_capacitance"], "delay": wanted["Delay"],
            "transition": wanted["Slew"]}


def net_pins(lines, load_unit, where):
    """The pins of one net of a report_net report: (pin, role, cell or port, capacitance in farads or None)."""
    found, section = [], None
    for line in lines:
        text = line.strip()
        if text in ("Driver pins", "Load pins"):
            section = text
        elif section and text:
            words = text.split()
            if len(words) >= 3 and words[1] in ("output", "tristate", "input", "bidirect") and words[2].startswith("("):
                capacitance = words[3] if len(words) > 3 else None
                found.append((words[0], words[1], words[2].strip("()"), capacitance and capacitance_value(capacitance, load_unit, where)))
            elif len(words) == 5 and words[1:4] == ["output", "port", "pin"]:
                found.append((words[0], "port", "out", capacitance_value(words[4], load_unit, where)))
            elif words[1:] == ["input", "port"]:
                found.append((words[0], "port", "in", None))
            else:
                raise Failure(f"{where}: cannot read the pin line {text!r}")
        elif text and not section and not re.match(r"(Net \S+|(Pin|Wire|Total) capacitance: \S+|Number of (drivers|loads|pins): \d+)$", text):
            raise Failure(f"{where}: cannot read {text!r}")
    if not found:
        raise Failure(f"{where}: the net has no pins")
    return found


def capacitance_value(text, unit, where):
    """The larger end of a capacitance that report_net gives as a value or as a range low-high."""
    match = re.fullmatch(r"(\d+\.\d+)(?:-(\d+\.\d+))?", text)
    if not match:
        raise Failure(f"{where}: cannot read the capacitance {text!r}")
    return max(float(value) for value in match.groups() if value) * unit
