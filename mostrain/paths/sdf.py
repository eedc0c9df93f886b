import os
import re
import shutil
import subprocess
from pathlib import Path

from mostrain.errors import Failure

SCRIPT = Path(__file__).resolve().parent.parent.parent / "tcl" / "sdf.tcl"
# decimals of every time that OpenSTA prints and writes, 1 fs in ns
DIGITS = 6
UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
EDGES = {"^": "rise", "v": "fall"}
SDF_EDGES = {"posedge": "rise", "negedge": "fall"}
CHECKS = ("setup", "hold", "recovery", "removal")
# a setup or recovery time is printed negated, since it is taken off the required time
NEGATED = {"setup", "recovery"}
SPLIT = "split-sense arc, the last IOPATH of the pin pair read back for both senses"
MAXIMUM_FIELD = "check read back as the SDF's max field"
ROUNDING = "figures rounded to the SDF's last digit"
OUTPUTS = ("write.log", "read.log", "library.log", "paths.txt", "extra.txt")

NUMBER = r"-?\d+\.\d+"
PROBLEM = re.compile(r"^(Warning|Error)\b")
SECTION = re.compile(r"^section (\S+)(?: (.*))?$")
TIME_UNIT = re.compile(r"^\s*time\s+(\d+(?:\.\d*)?)?\s*(fs|ps|ns|us|ms|s)$")
OTHER_UNIT = re.compile(r"^\s*(capacitance|resistance|voltage|current|power|distance)\s+\S+$")

START = re.compile(r"^Startpoint: (\S+) \(.*\)$")
END = re.compile(r"^Endpoint: (\S+) \(.*\)$")
GROUP = re.compile(r"^Path Group: (\S+)$")
TYPE = re.compile(r"^Path Type: (max|min)$")
HEADER = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULER = re.compile(r"^-+$")
CLOCK_EDGE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)$")
CLOCK_LINE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock (network delay \((ideal|propagated)\)|reconvergence pessimism)$")
EXTERNAL = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+(?:[v^]\s+)?(input|output) external delay$")
POINT = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
CAPTURE = re.compile(rf"^\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
LIBRARY_CHECK = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+library ({'|'.join(CHECKS)}) time$")
TOTAL = re.compile(rf"^\s+({NUMBER})\s+data (arrival|required) time$")
SLACK = re.compile(rf"^\s+({NUMBER})\s+slack \((MET|VIOLATED)\)$")

DCALC_FIXED = re.compile(r"^(Library|Cell): .+$|^P = \S+ V = \S+ T = \S+$|^\.+$|^-+ input_net_transition = \S+$|"
                         r"^\|\s+total_output_net_capacitance = \S+$|^\|(\s+\S+)+$|^v\s+-+$|^\S+ \|(\s+\S+)+$|"
                         r"^(Table value|PVT scale factor|Slew|Driver waveform slew) = \S+$")
SENSE = re.compile(r"^Arc sense: (\S+)$")
KIND = re.compile(r"^Arc type: (.+)$")
ARC = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])$")
DELAY = re.compile(rf"^Delay = ({NUMBER})$")

ANNOTATION_FIXED = re.compile(r"^\s+Not\s*$|^(Delay|Check) type\s+Total\s+Annotated\s+Annotated$|^-+$|"
                              r"^[a-z][a-z ]+ \s+\d+\s+\d+\s+\d+$|^\s+\d+\s+\d+\s+\d+$|^Unannotated Arcs$")
UNANNOTATED = re.compile(r"^\s*(\S+)\s+(\S+) -> (\S+)\s*$")

SDF_TOKEN = re.compile(r'\s*(?:(\()|(\))|("(?:[^"\\]|\\.)*")|((?:[^\s()"\\]|\\.)+))')
SDF_NUMBER = re.compile(r"^[-+]?(\d+\.?|\d*\.(\d+))(?:[eE]([-+]?\d+))?$")


def compare(liberty, netlist, top, constraints, clock, count, folder):
    """The worst paths of the clock's group timed from the library and again from the SDF that OpenSTA wrote, with the
    cause of every difference and the hand check of one IOPATH figure. Times are in seconds.

    The write session times the design from the library and writes the SDF. The read session reads the SDF, reports
    its own worst paths and times the write session's worst paths again, pin by pin and edge by edge. A path that is
    among the worst only after reading is timed from the library by a third session.

    The result holds sdf, logs, unit, paths (max), holds (min), hand and unannotated. Each row of paths and holds is
    one path with its startpoint, endpoint, edge, before, after, difference, causes (each with its cause and its
    difference), check (the library's setup or hold time before and after, or None) and worst, which says whether the
    path is among the worst before reading, after reading or both."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / f"{top}.sdf"
    for old in (sdf, *(folder / name for name in OUTPUTS)):
        old.unlink(missing_ok=True)
    inputs = {"LIBERTY": liberty, "NETLIST": netlist, "CONSTRAINTS": constraints}
    for name, path in inputs.items():
        if not Path(path).is_file():
            raise Failure(f"the {name.lower()} {path} is missing")
    environment = {name: str(Path(path).resolve()) for name, path in inputs.items()}
    environment.update(TOP=top, CLOCK=clock, COUNT=str(count), SDF=str(sdf.resolve()), DIGITS=str(DIGITS))

    # write session
    log = folder / "write.log"
    written = session(folder, "write", environment)
    if not sdf.is_file():
        raise Failure(f"OpenSTA wrote no SDF {sdf}")
    unit = time_unit(written, log)
    before = worst_paths(written, log, clock)
    delays = {tuple(words.split()): arcs(lines, log) for (name, words), lines in written.items() if name == "dcalc"}
    annotation = read(sdf)

    # read session, along the same paths
    log = folder / "read.log"
    reread = session(folder, "read", dict(environment, PATHS=listing(folder / "paths.txt", before)))
    if time_unit(reread, log) != unit:
        raise Failure(f"{log} states another time unit than the write session")
    unannotated = annotations(reread.get(("unannotated", "")), log)
    worst = worst_paths(reread, log, clock)
    after = pinned(reread, before, log)

    # library session for paths that only reading made worst
    known = {(one["type"], one["key"]) for one in before}
    extra = [one for one in worst if (one["type"], one["key"]) not in known]
    logs = [folder / "write.log", log]
    if extra:
        log = folder / "library.log"
        found = session(folder, "library", dict(environment, PATHS=listing(folder / "extra.txt", extra)))
        if time_unit(found, log) != unit:
            raise Failure(f"{log} states another time unit than the write session")
        before += pinned(found, extra, log)
        after += extra
        logs.append(log)

    ranked = {(one["type"], one["key"]) for one in worst}
    rows = []
    for first, second in zip(before, after):
        row = difference(first, second, annotation, unit)
        identity = (first["type"], first["key"])
        row["worst"] = "both" if identity in known and identity in ranked else "before" if identity in known else "after"
        rows.append(row)
    return {"sdf": str(sdf), "logs": [str(one) for one in logs], "unit": unit,
            "paths": [row for row in rows if row["type"] == "max"], "holds": [row for row in rows if row["type"] == "min"],
            "hand": hand(before[0], delays, annotation, unit), "unannotated": unannotated}


def worst_paths(found, log, clock):
    paths = []
    for kind in ("max", "min"):
        for one in report(found.get(("paths", kind)), log, f"paths {kind}"):
            if one["type"] != kind or one["group"] != clock:
                raise Failure(f"{log} reports a {one['type']} path of the group {one['group']} among the {kind} paths "
                              f"of {clock}")
            paths.append(one)
    if not any(one["type"] == "max" for one in paths):
        raise Failure(f"{log} holds no path of the group {clock}")
    return paths


def listing(path, paths):
    """A file of paths for the script, one a line as the path type and then each pin with its edge."""
    path.write_text("".join(f"{one['type']} {' '.join(f'{pin} {edge}' for pin, edge in one['key'])}\n" for one in paths))
    return str(path.resolve())


def pinned(found, paths, log):
    """The script's report of each listed path, which must be that very path."""
    timed = []
    for number, one in enumerate(paths, 1):
        again = report(found.get(("path", str(number))), log, f"path {number}")
        if len(again) != 1 or again[0]["key"] != one["key"] or again[0]["type"] != one["type"]:
            raise Failure(f"{log} path {number} is not the {one['type']} path from {one['startpoint']} to "
                          f"{one['endpoint']} that was asked for")
        timed.append(again[0])
    return timed


def session(folder, mode, environment):
    if not shutil.which("sta"):
        raise Failure("sta is not on PATH")
    log = Path(folder) / f"{mode}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], cwd=folder,
                              env=dict(os.environ, MODE=mode, **environment), stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise Failure(f"sta ended with exit status {done.returncode}; see {log}")
    return sections(log)


def sections(log):
    """{(name, words): lines} of a session log. Any warning or error of OpenSTA fails, and so does a log that stops before
    the script's last section or holds a line outside every section."""
    try:
        lines = Path(log).read_text().splitlines()
    except FileNotFoundError:
        raise Failure(f"the OpenSTA log {log} is missing") from None
    for number, line in enumerate(lines, 1):
        if PROBLEM.match(line):
            raise Failure(f"{log} line {number}: {line.strip()}")
    found, current = {}, None
    for number, line in enumerate(lines, 1):
        if match := SECTION.match(line):
            current = (match[1], match[2] or "")
            if current in found:
                raise Failure(f"{log} line {number} opens section {' '.join(current).strip()} a second time")
            found[current] = []
        elif current is None:
            raise Failure(f"{log} line {number} comes before the first section: {line.strip()!r}")
        else:
            found[current].append((number, line))
    if ("end", "") not in found or found[("end", "")]:
        raise Failure(f"{log} stops before its last section")
    return found


def time_unit(found, log):
    lines = found.get(("units", ""))
    if lines is None:
        raise Failure(f"{log} reports no units")
    unit = None
    for number, line in lines:
        if match := TIME_UNIT.match(line):
            unit = float(match[1] or 1) * UNITS[match[2]]
        elif not OTHER_UNIT.match(line):
            raise Failure(f"{log} line {number} is no unit: {line.strip()!r}")
    if unit is None:
        raise Failure(f"{log} reports no time unit")
    return unit


def report(lines, log, name):
    """The paths of one report_checks report in its full format with input pins."""
    if lines is None:
        raise Failure(f"{log} has no report {name}")
    paths = []
    for number, line in lines:
        where = f"{log} line {number}"
        if match := START.match(line):
            path = {"startpoint": match[1], "points": [], "totals": {}, "capture": None, "check": None, "slack": None}
            paths.append(path)
            continue
        if not line.strip() or line.strip() == "No paths found.":
            continue
        if not paths:
            raise Failure(f"{where} comes before the first path: {line.strip()!r}")
        path = paths[-1]
        if match := END.match(line):
            path["endpoint"] = match[1]
        elif match := GROUP.match(line):
            path["group"] = match[1]
        elif match := TYPE.match(line):
            path["type"] = match[1]
        elif HEADER.match(line) or RULER.match(line) or CLOCK_EDGE.match(line) or CLOCK_LINE.match(line):
            pass
        elif EXTERNAL.match(line):
            pass
        elif match := TOTAL.match(line):
            path["totals"].setdefault(match[2], float(match[1]))
        elif match := POINT.match(line):
            if "arrival" in path["totals"]:
                raise Failure(f"{where} holds a point after the data arrival time")
            path["points"].append({"pin": match[4], "edge": EDGES[match[3]], "delay": float(match[1]),
                                   "time": float(match[2]), "cell": match[5]})
        elif match := CAPTURE.match(line):
            path["capture"] = {"pin": match[3], "edge": EDGES[match[2]]}
        elif match := LIBRARY_CHECK.match(line):
            value = float(match[1])
            path["check"] = {"kind": match[3], "value": -value if match[3] in NEGATED else value}
        elif match := SLACK.match(line):
            path["slack"] = float(match[1])
        else:
            raise Failure(f"{where} cannot be read: {line.strip()!r}")
    for path in paths:
        finished(path, log, name)
    return paths


def finished(path, log, name):
    where = f"{log} {name}, path from {path['startpoint']}"
    for key in ("endpoint", "group", "type"):
        if key not in path:
            raise Failure(f"{where} has no {key}")
    if "arrival" not in path["totals"] or path["slack"] is None or len(path["points"]) < 2:
        raise Failure(f"{where} is cut short")
    last = path["points"][-1]
    if not within(last["time"] - path["totals"]["arrival"], 10 ** -DIGITS):
        raise Failure(f"{where} arrives at {path['totals']['arrival']} where its last point says {last['time']}")
    if path["check"] and not path["capture"]:
        raise Failure(f"{where} has a library check and no capturing clock pin")
    path["arrival"] = path["totals"]["arrival"]
    path["key"] = tuple((point["pin"], point["edge"]) for point in path["points"])
    for pin, _ in path["key"]:
        if re.search(r'[{}"\\]', pin):
            raise Failure(f"{where} names a pin {pin} that the read session cannot take back")
    path["startpoint"], path["endpoint"], path["edge"] = path["key"][0][0], last["pin"], last["edge"]


def arcs(lines, log):
    """The arcs of one report_dcalc report, each with its sense and its place among the pin pair's timing groups."""
    found, sense, kind, group, arc = [], None, None, -1, None
    for number, line in lines:
        stripped = line.strip()
        if not stripped or DCALC_FIXED.match(stripped):
            continue
        if match := SENSE.match(stripped):
            sense, kind, group, arc = match[1], None, group + 1, None
        elif match := KIND.match(stripped):
            kind = match[1]
        elif match := ARC.match(stripped):
            if sense is None or kind is None:
                raise Failure(f"{log} line {number} holds an arc before its arc sense and type")
            arc = {"from": match[1], "from_edge": EDGES[match[2]], "to": match[3], "to_edge": EDGES[match[4]],
                   "sense": sense, "kind": kind, "group": group, "delay": None}
            found.append(arc)
        elif match := DELAY.match(stripped):
            if arc is None or arc["delay"] is not None:
                raise Failure(f"{log} line {number} holds a delay outside an arc")
            arc["delay"] = float(match[1])
        else:
            raise Failure(f"{log} line {number} cannot be read: {stripped!r}")
    if not found or any(arc["delay"] is None for arc in found):
        raise Failure(f"{log} holds a report_dcalc report with an arc and no delay, or with no arc")
    return found


def annotations(lines, log):
    if lines is None:
        raise Failure(f"{log} has no annotation report")
    found = []
    for number, line in lines:
        if not line.strip() or ANNOTATION_FIXED.match(line):
            continue
        if match := UNANNOTATED.match(line):
            found.append(f"{match[1]} {match[2]} to {match[3]}")
        else:
            raise Failure(f"{log} line {number} cannot be read: {line.strip()!r}")
    return found


def tokens(text, path):
    position, found = 0, []
    while position < len(text):
        match = SDF_TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise Failure(f"the SDF {path} cannot be read at character {position}")
            break
        position = match.end()
        found.append(match[0].strip())
    return found


def tree(words, path):
    stack = [[]]
    for word in words:
        if word == "(":
            stack.append([])
        elif word == ")":
            if len(stack) == 1:
                raise Failure(f"the SDF {path} closes more groups than it opens")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(word)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise Failure(f"the SDF {path} is not one DELAYFILE group")
    return stack[0][0]


def name(word):
    return re.sub(r"\\(.)", r"\1", word.strip('"'))


def triple(group, scale, path):
    """(min, typ, max) of a value group in seconds, None where a field is empty, with the decimals of its figures."""
    if not isinstance(group, list) or len(group) > 1 or (group and not isinstance(group[0], str)):
        raise Failure(f"the SDF {path} holds a value that is not one triple: {group!r}")
    if not group:
        return {"values": (None, None, None), "decimals": 0, "scale": scale}
    fields = group[0].split(":")
    if len(fields) == 1:
        fields = fields * 3
    numbers = [SDF_NUMBER.match(field) for field in fields if field]
    if len(fields) != 3 or not numbers or not all(numbers):
        raise Failure(f"the SDF {path} holds a value that is not a number or triple: {group[0]!r}")
    decimals = max(len(number[2] or "") - int(number[3] or 0) for number in numbers)
    return {"values": tuple(float(field) * scale if field else None for field in fields), "decimals": decimals,
            "scale": scale}


def port(item, path):
    if isinstance(item, str):
        return name(item), None
    if len(item) == 2 and item[0] in SDF_EDGES and isinstance(item[1], str):
        return name(item[1]), SDF_EDGES[item[0]]
    raise Failure(f"the SDF {path} holds a port that cannot be read: {item!r}")


def read(path):
    """IOPATH figures and timing checks of an SDF file, in seconds.

    iopaths maps (instance, from port, to port) to the IOPATH lines of that pin pair in the order written, each as
    {"rise": triple, "fall": triple}. checks maps (instance, kind, data port, data edge, clock port, clock edge) to one
    triple. A triple is {"values": (min, typ, max), "decimals": the most decimals of its figures, "scale": the
    TIMESCALE in seconds}."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Failure(f"the SDF {path} is missing") from None
    top = tree(tokens(text, path), path)
    scale = 1e-9
    iopaths, checks = {}, {}
    for item in children(top, path):
        if item[0] == "TIMESCALE":
            match = re.fullmatch(r"(1|10|100)(?:\.0*)?\s*(fs|ps|ns|us|ms|s)", "".join(item[1:]))
            if not match:
                raise Failure(f"the SDF {path} has a TIMESCALE that cannot be read: {' '.join(item[1:])!r}")
            scale = int(match[1]) * UNITS[match[2]]
        elif item[0] == "CELL":
            cell(item, scale, path, iopaths, checks)
    return {"iopaths": iopaths, "checks": checks}


def children(group, path):
    if not all(isinstance(item, list) and item and isinstance(item[0], str) for item in group[1:]):
        raise Failure(f"the SDF {path} holds a stray word in a {group[0]} group")
    return group[1:]


def cell(group, scale, path, iopaths, checks):
    parts = {item[0]: item for item in children(group, path)}
    if "INSTANCE" not in parts:
        raise Failure(f"the SDF {path} holds a CELL with no INSTANCE")
    instance = name(parts["INSTANCE"][1]) if len(parts["INSTANCE"]) > 1 else ""
    for item in group[1:]:
        if item[0] not in ("DELAY", "TIMINGCHECK"):
            continue
        if item[0] == "DELAY":
            for kind in children(item, path):
                if kind[0] != "ABSOLUTE":
                    raise Failure(f"the SDF {path} holds {kind[0]} delays in {instance}, which this reader does not take")
                for entry in children(kind, path):
                    if entry[0] in ("INTERCONNECT", "PORT"):
                        continue
                    if entry[0] != "IOPATH":
                        raise Failure(f"the SDF {path} holds {entry[0]} in {instance}, which this reader does not take")
                    if len(entry) not in (4, 5):
                        raise Failure(f"the SDF {path} holds an IOPATH of {instance} that is not one or two triples")
                    source, _ = port(entry[1], path)
                    target, _ = port(entry[2], path)
                    rise = triple(entry[3], scale, path)
                    fall = triple(entry[4], scale, path) if len(entry) == 5 else rise
                    iopaths.setdefault((instance, source, target), []).append({"rise": rise, "fall": fall})
        else:
            for entry in children(item, path):
                kind = entry[0].lower()
                if kind not in CHECKS:
                    continue
                if len(entry) != 4:
                    raise Failure(f"the SDF {path} holds a {entry[0]} of {instance} that cannot be read")
                data, data_edge = port(entry[1], path)
                reference, reference_edge = port(entry[2], path)
                checks[(instance, kind, data, data_edge, reference, reference_edge)] = triple(entry[3], scale, path)


def split(pin):
    instance, _, pin_name = pin.rpartition("/")
    return instance, pin_name


def difference(before, after, annotation, unit):
    """One path before and after reading the SDF, with a cause for each point and check that moved. A move that the SDF
    does not account for fails."""
    field = 2 if before["type"] == "max" else 0
    rounding = 10 ** -DIGITS
    causes, moved = [], 0.0
    for index, (first, second) in enumerate(zip(before["points"], after["points"])):
        change = second["delay"] - first["delay"]
        if within(change, rounding):
            continue
        where = f"{before['type']} path {before['startpoint']} to {before['endpoint']}, point {first['pin']}"
        instance, target = split(first["pin"])
        previous = before["points"][index - 1]["pin"] if index else ""
        source_instance, source = split(previous)
        if not index or source_instance != instance:
            raise Failure(f"{where} moves by {change:.6f} on a net, which no cause accounts for")
        lines = annotation["iopaths"].get((instance, source, target), [])
        figures = [line[first["edge"]] for line in lines]
        own = [number for number, figure in enumerate(figures) if near(figure, field, first["delay"] * unit)]
        if len(lines) < 2 or not near(figures[-1], field, second["delay"] * unit) or not own:
            raise Failure(f"{where} moves by {change:.6f} from {source} to {target}, which is no split-sense arc read back "
                          f"as its last IOPATH")
        causes.append({"cause": SPLIT, "difference": change * unit, "point": first["pin"], "cell": first["cell"],
                       "arc": f"{source} to {target}", "edge": first["edge"], "before": first["delay"] * unit,
                       "after": second["delay"] * unit, "iopaths": len(lines), "own": own[0]})
        moved += change

    # arrival against the points' sum
    change = after["arrival"] - before["arrival"]
    residual = change - moved
    if not within(residual, len(before["points"]) * rounding):
        raise Failure(f"{before['type']} path {before['startpoint']} to {before['endpoint']} moves by {change:.6f} where "
                      f"its named causes give {moved:.6f}")
    if not within(residual, rounding / 2):
        causes.append({"cause": ROUNDING, "difference": residual * unit})
    return {"type": before["type"], "startpoint": before["startpoint"], "endpoint": before["endpoint"],
            "edge": before["edge"], "before": before["arrival"] * unit, "after": after["arrival"] * unit,
            "difference": change * unit, "causes": causes, "check": check(before, after, annotation, unit)}


def within(difference, step):
    # differences of printed figures carry a float error far below a millionth of their last digit
    return abs(difference) <= step * (1 + 1e-6)


def near(figure, field, value):
    found = figure["values"][field]
    return found is not None and within(found - value, tolerance(figure))


def tolerance(figure):
    """One unit of the last digit that the SDF writes, in seconds."""
    return 10 ** -figure["decimals"] * figure["scale"]


def check(before, after, annotation, unit):
    first, second = before["check"], after["check"]
    if first is None and second is None:
        return None
    where = f"{before['type']} path {before['startpoint']} to {before['endpoint']}"
    if first is None or second is None or first["kind"] != second["kind"]:
        raise Failure(f"{where} has another check after reading the SDF")
    found = {"kind": first["kind"], "before": first["value"] * unit, "after": second["value"] * unit, "cause": None,
             "fields": None}
    if within(second["value"] - first["value"], 10 ** -DIGITS):
        return found
    instance, data = split(before["endpoint"])
    clock_instance, reference = split(before["capture"]["pin"])
    figure = annotation["checks"].get((instance, first["kind"], data, before["edge"], reference, before["capture"]["edge"]))
    if clock_instance != instance or figure is None or not near(figure, 2, second["value"] * unit):
        raise Failure(f"{where} has its {first['kind']} check moved from {first['value']:.6f} to {second['value']:.6f}, "
                      f"which is not the SDF's max field")
    found.update(cause=MAXIMUM_FIELD, fields=(figure["values"][0], figure["values"][2]))
    return found


def hand(worst, delays, annotation, unit):
    """The SDF figure of the slowest combinational stage of the worst path, for the path's own edges, against
    report_dcalc's delay for the same arc. The two agree to one unit of the SDF's last digit or the check fails."""
    stages = []
    for first, second in zip(worst["points"], worst["points"][1:]):
        source_instance, source = split(first["pin"])
        instance, target = split(second["pin"])
        if instance and source_instance == instance:
            stages.append((second["delay"], first, second))
    chosen = None
    for _, first, second in sorted(stages, key=lambda stage: -stage[0]):
        found = delays.get((first["pin"], second["pin"]))
        if found is None:
            continue
        matching = [arc for arc in found if arc["from_edge"] == first["edge"] and arc["to_edge"] == second["edge"]]
        if len(matching) != 1:
            raise Failure(f"report_dcalc from {first['pin']} to {second['pin']} holds {len(matching)} arcs for the edges "
                          f"{first['edge']} to {second['edge']}")
        if matching[0]["kind"] == "combinational":
            chosen = (first, second, matching[0], len({arc["group"] for arc in found}))
            break
    if chosen is None:
        raise Failure(f"no combinational stage of the worst path to {worst['endpoint']} has a report_dcalc report")
    first, second, arc, groups = chosen
    instance, source = split(first["pin"])
    _, target = split(second["pin"])
    lines = annotation["iopaths"].get((instance, source, target), [])
    if len(lines) != groups:
        raise Failure(f"the SDF holds {len(lines)} IOPATHs of {instance} {source} to {target} where report_dcalc holds "
                      f"{groups} timing groups")
    figure = lines[arc["group"]][second["edge"]]
    if figure["values"][2] is None:
        raise Failure(f"the SDF's IOPATH of {instance} {source} to {target} has no max {second['edge']} figure")
    return agreement(figure, arc["delay"] * unit, {
        "instance": instance, "cell": second["cell"], "arc": f"{source} to {target}", "from_edge": first["edge"],
        "edge": second["edge"], "sense": arc["sense"], "iopath": arc["group"]})


def agreement(figure, delay, found):
    value = figure["values"][2]
    found.update(sdf=value, dcalc=delay, tolerance=tolerance(figure))
    if not within(value - delay, found["tolerance"]):
        raise Failure(f"the SDF gives {found['instance']} {found['arc']} {found['edge']} as {value:.6e} s where "
                      f"report_dcalc gives {delay:.6e} s")
    return found
