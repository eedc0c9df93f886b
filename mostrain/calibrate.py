import csv
import io
import math
from pathlib import Path

from mostrain import derate, devices, extract, files, hook, join, spice
from mostrain import kit as kits
from mostrain.errors import Failure

POINT = kits.Corner("tt_025", "tt", 1.8, 25.0)
HOT_C = 100.0
STEPS = 30
TOLERANCE = 1e-6
SAME = 1e-9
EXTRAPOLATION = 4
DIGITS = 10
RATIO_DIGITS = 8
KINDS = ("kit", "mulu0", "delvto")
COLUMNS = (*hook.CALIBRATION_COLUMNS, *hook.CALIBRATION_NUMBERS, "mulu0_ratio", "delvto_ratio", "mulu0_steps", "delvto_steps")
TEN_PERCENT = (("pfet_01v8_hvt", 1.0, 0.15), ("pfet_01v8_hvt", 1.0, 0.18), ("nfet_01v8", 0.65, 0.15))
TEN_PERCENT_DERATE = 0.9
TEN_PERCENT_COLUMNS = ("device", "w_um", "l_um", "derate", "mulu0", "added_delvto_v", "mulu0_ratio_100c", "delvto_ratio_100c")


def rounded(value, digits=DIGITS):
    return float(f"{value:.{digits}g}")


def figure(value, digits=DIGITS):
    return f"{value:.{digits}g}"


class Search:
    """A secant search for one hook parameter of one point, held inside a bracket once the miss changes sign.

    The variable is the added delvto in volts, or the logarithm of mulu0, which keeps mulu0 positive and makes the
    current nearly linear in it."""

    def __init__(self, parameter, target, first):
        self.parameter, self.target, self.first = parameter, target, first
        self.tried = []
        self.ratio = None

    def variable(self, value):
        return math.log(value) if self.parameter == "mulu0" else value

    def value(self, variable):
        return rounded(math.exp(variable) if self.parameter == "mulu0" else variable)

    def record(self, value, ratio):
        self.tried.append((self.variable(value), ratio / self.target - 1))
        self.ratio = ratio

    def steps(self):
        """The values tried after the one at rest."""
        return len(self.tried) - 1

    def done(self):
        return abs(self.tried[-1][1]) <= TOLERANCE

    def next(self, name):
        if len(self.tried) == 1:
            return self.value(self.first)
        (x0, f0), (x1, f1) = self.tried[-2:]
        secant = x1 - f1 * (x1 - x0) / (f1 - f0) if f1 != f0 else None
        below = [tried for tried in self.tried if tried[1] < 0]
        above = [tried for tried in self.tried if tried[1] > 0]
        if below and above:
            low, high = max(below, key=lambda tried: tried[1])[0], min(above, key=lambda tried: tried[1])[0]
            if secant is None or not min(low, high) < secant < max(low, high):
                return self.value((low + high) / 2)
            return self.value(secant)
        if secant is None:
            raise Failure(f"{name}: the current ratio does not move with {self.parameter}")
        reach = EXTRAPOLATION * abs(x1 - x0)
        return self.value(x1 + max(-reach, min(reach, secant - x1)))


def polarity(model):
    if model not in extract.MODELS:
        raise Failure(f"{model} is no device model known here ({', '.join(extract.MODELS)})")
    return extract.MODELS[model]


def bias(model):
    """(gate, source and bulk, drain rail) nodes at the calibration point. The drain reaches its rail through its own source."""
    return ("0", "high", "0") if polarity(model) == "pmos" else ("high", "0", "high")


def label(point):
    model, width, length, target = point
    return f"{model} W {width:g} L {length:g} derate {target:.{RATIO_DIGITS}g}"


def parameter_path(kind, number, model):
    return f"@m.x{kind}_{number}.m{devices.PREFIX}{hook.device_name(model)}"


def deck(build, points):
    hooks = Path(build, "devices", "hooks.spice").resolve()
    if not hooks.is_file():
        raise Failure(f"{hooks} is missing; run mostrain devices first")
    for point in points:
        if not point[3] > 0 or not math.isfinite(point[3]):
            raise Failure(f"{label(point)}: a derate must be a positive finite number")
    lines = [f"* mostrain calibration points at {POINT.process}, {POINT.temp:g} C, {POINT.vdd:g} V", spice.models(POINT),
             f'.include "{hooks}"', f".temp {POINT.temp:g}", ".option seed=1", f"vhigh high 0 {POINT.vdd:g}"]
    for number, (model, width, length, _) in enumerate(points):
        gate, source, rail = bias(model)
        device = hook.device_name(model)
        for kind in KINDS:
            subcircuit = model if kind == "kit" else devices.HOOKED + device
            lines += [f"x{kind}_{number} {kind}_{number} {gate} {source} {source} {subcircuit} w={figure(width)} l={figure(length)}",
                      f"v{kind}_{number} {kind}_{number} {rail} 0"]
    return "\n".join(lines + [".end"]) + "\n"


def currents(session, numbers, points, commands=()):
    """Run commands and one op, and return {(kind, number): drain current} of the given points."""
    lets = [f"let i{kind}_{number} = i(v{kind}_{number})" for number in numbers for kind in KINDS]
    names = [f"i{kind}_{number}" for number in numbers for kind in KINDS]
    values = session.send("\n".join([*commands, "op", *lets, f"print {' '.join(names)}"]))
    found = {}
    for number in numbers:
        for kind in KINDS:
            value = values.get(f"i{kind}_{number}")
            if value is None or not math.isfinite(value):
                raise Failure(f"{label(points[number])}: ngspice gave no drain current of the {kind} device")
            found[kind, number] = value
        if found["kit", number] == 0:
            raise Failure(f"{label(points[number])}: the kit device carries no current at the calibration point")
    return found


def ratios(found, number):
    return {kind: found[kind, number] / found["kit", number] for kind in ("mulu0", "delvto")}


def search(session, points, names=None):
    """Search every point's mulu0 and added delvto in an open session of deck(build, points).

    Returns one result per point: the two values, the ratios they reach and the op steps that each search took."""
    titles = [(names or {}).get(point, label(point)) for point in points]
    numbers = range(len(points))

    # kit delvto per point
    reads = [f"let kit_delvto_{number} = {parameter_path('kit', number, points[number][0])}[delvto]" for number in numbers]
    values = session.send("\n".join([*reads, f"print {' '.join(f'kit_delvto_{number}' for number in numbers)}"]))
    kit_delvto = {}
    for number in numbers:
        kit_delvto[number] = values.get(f"kit_delvto_{number}")
        if kit_delvto[number] is None:
            raise Failure(f"{titles[number]}: ngspice gave no delvto of the kit device")

    # hooked copies at rest
    resets = [line for number in numbers for line in (
        f"alter {parameter_path('mulu0', number, points[number][0])}[mulu0]=1",
        f"alter {parameter_path('delvto', number, points[number][0])}[delvto]={kit_delvto[number]!r}")]
    found = currents(session, numbers, points, resets)
    searches = {}
    for number in numbers:
        model, _, _, target = points[number]
        at_rest = ratios(found, number)
        for ratio in at_rest.values():
            if abs(ratio - 1) > SAME:
                raise Failure(f"{titles[number]}: the hooked copy carries {ratio:.9g} of the kit device's current "
                              f"with its hook at rest; run mostrain devices again")
        # The first guesses are mulu0 equal to the derate and 0.5 V of added delvto per unit of loss.
        loss_sign = -1 if polarity(model) == "pmos" else 1
        searches[number, "mulu0"] = Search("mulu0", target, math.log(target))
        searches[number, "delvto"] = Search("delvto", target, loss_sign * 0.5 * (1 - target))
        searches[number, "mulu0"].record(1.0, at_rest["mulu0"])
        searches[number, "delvto"].record(0.0, at_rest["delvto"])

    # search steps, one op each
    held = {key: 1.0 if key[1] == "mulu0" else 0.0 for key in searches}
    active = {key for key, one in searches.items() if not one.done()}
    for _ in range(STEPS):
        if not active:
            break
        commands = []
        for number, parameter in sorted(active):
            held[number, parameter] = searches[number, parameter].next(titles[number])
            value = held[number, parameter] + (kit_delvto[number] if parameter == "delvto" else 0.0)
            commands.append(f"alter {parameter_path(parameter, number, points[number][0])}[{parameter}]={value!r}")
        stepped = sorted({number for number, _ in active})
        found = currents(session, stepped, points, commands)
        for number in stepped:
            for parameter, ratio in ratios(found, number).items():
                if (number, parameter) in active:
                    searches[number, parameter].record(held[number, parameter], ratio)
        active = {key for key in active if not searches[key].done()}
    if active:
        number, parameter = min(active)
        one = searches[number, parameter]
        more = f"; {len(active) - 1} more searches did not converge either" if len(active) > 1 else ""
        raise Failure(f"{titles[number]}: the {parameter} search reached a current ratio of {one.ratio:.{RATIO_DIGITS}g} "
                      f"against the derate {one.target:.{RATIO_DIGITS}g} within {STEPS} steps{more}")

    return [{"mulu0": held[number, "mulu0"], "added_delvto_v": held[number, "delvto"],
             "mulu0_ratio": searches[number, "mulu0"].ratio, "delvto_ratio": searches[number, "delvto"].ratio,
             "mulu0_steps": searches[number, "mulu0"].steps(), "delvto_steps": searches[number, "delvto"].steps()}
            for number in numbers]


def fingers(kit, library, build, cells=None):
    """Every finger of the library's cells, or of the given ones, whose derate is not 1, with its device, model and size."""
    build = Path(build)
    rows = []
    for cell in cells or kit.cells:
        full = library.full(cell)
        joined = {finger: row["device"] for finger, row in join.read(build / "joined" / library.name / f"{full}.csv").items()}
        table = build / "extracted" / library.name / f"{full}.devices.csv"
        extracted = {row["device"]: row for row in extract.read_devices(table)}
        derates = derate.read(build, library, cell)
        if set(derates) != set(joined):
            raise Failure(f"{full}: the derate table and the joined table name different fingers")
        for finger, row in derates.items():
            if row["derate"] == 1:
                continue
            if joined[finger] not in extracted:
                raise Failure(f"{full} {finger}: device {joined[finger]} is not in {table}")
            device = extracted[joined[finger]]
            rows.append({"cell": full, "finger": finger, "device": device["device"], "model": device["model"],
                         "w_um": device["w_um"], "l_um": device["l_um"], "derate": row["derate"]})
    return rows


def calibrate(kit, library, build, cells=None):
    """Write build/calibration/LIB.csv, the mulu0 and the added delvto of every finger whose derate is not 1.

    Given cells, only their fingers are calibrated again, and the rows of the other cells stay as the table holds them."""
    build = Path(build)
    path = build / "calibration" / f"{library.name}.csv"
    rows = fingers(kit, library, build, cells)
    kept = []
    if cells:
        hook.read_calibration(path)
        chosen = {library.full(cell) for cell in cells}
        with open(path, newline="") as stream:
            kept = [line for line in list(csv.reader(stream))[1:] if line[0] not in chosen]
    points = sorted({(row["model"], row["w_um"], row["l_um"], row["derate"]) for row in rows})
    names = {}
    for row in rows:
        names.setdefault((row["model"], row["w_um"], row["l_um"], row["derate"]),
                         f"{label((row['model'], row['w_um'], row['l_um'], row['derate']))} ({row['cell']} {row['finger']})")
    results = {}
    if points:
        with spice.Session(build / "work" / "calibrate" / library.name, deck(build, points)) as session:
            session.send("set numdgt=15")
            results = dict(zip(points, search(session, points, names)))

    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(kept)
    for row in rows:
        result = results[row["model"], row["w_um"], row["l_um"], row["derate"]]
        writer.writerow([row["cell"], row["finger"], row["device"], row["model"], f"{row['w_um']:.4f}", f"{row['l_um']:.4f}",
                         figure(row["derate"]), figure(result["mulu0"]), figure(result["added_delvto_v"]),
                         figure(result["mulu0_ratio"], RATIO_DIGITS), figure(result["delvto_ratio"], RATIO_DIGITS),
                         result["mulu0_steps"], result["delvto_steps"]])
    files.replace(path, stream.getvalue())
    if not rows:
        return f"{library.name}: no finger has a derate other than 1"
    mulu0 = [result["mulu0"] for result in results.values()]
    delvto = [result["added_delvto_v"] for result in results.values()]
    steps = max(max(result["mulu0_steps"], result["delvto_steps"]) for result in results.values())
    return (f"{library.name}: {len(rows)} fingers at {len(points)} points, mulu0 {min(mulu0):.4f} to {max(mulu0):.4f}, "
            f"added delvto {min(delvto) * 1e3:.2f} to {max(delvto) * 1e3:.2f} mV, at most {steps} steps")


def ten_percent(kit, build):
    """Write build/calibration/ten_percent.csv and summary.md: the values that lose 10 % per device and what they give at 100 C."""
    build = Path(build)
    points = [(devices.PREFIX + device, width, length, TEN_PERCENT_DERATE) for device, width, length in TEN_PERCENT]
    with spice.Session(build / "work" / "calibrate" / "ten_percent", deck(build, points)) as session:
        session.send("set numdgt=15")
        results = search(session, points)
        found = currents(session, range(len(points)), points, [f"option temp={HOT_C:g}"])
    for number, result in enumerate(results):
        hot = ratios(found, number)
        result["mulu0_ratio_100c"], result["delvto_ratio_100c"] = hot["mulu0"], hot["delvto"]

    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(TEN_PERCENT_COLUMNS)
    for (device, width, length), result in zip(TEN_PERCENT, results):
        writer.writerow([device, f"{width:.4f}", f"{length:.4f}", figure(TEN_PERCENT_DERATE), figure(result["mulu0"]),
                         figure(result["added_delvto_v"]), figure(result["mulu0_ratio_100c"], RATIO_DIGITS),
                         figure(result["delvto_ratio_100c"], RATIO_DIGITS)])
    files.replace(build / "calibration" / "ten_percent.csv", stream.getvalue())
    files.replace(build / "calibration" / "summary.md", summary(kit, build, results))
    values = ", ".join(f"{result['mulu0']:.4f}" for result in results)
    return f"ten percent: mulu0 {values} for {len(results)} devices"


def summary(kit, build, results):
    lines = ["# Calibration of the mulu0 and delvto hooks", "",
             f"Written by `mostrain calibrate` in the build{files.revision()}. Each hooked device is searched at |Vgs| = |Vds| = "
             f"{POINT.vdd:g} V, Vbs = 0, {POINT.temp:g} C and process {POINT.process} until its saturation current over "
             f"the kit device's equals the derate to {TOLERANCE:g}. The mulu0 and the added delvto are searched separately, "
             "so each hook holds the derate on its own.", "",
             "## Ten percent loss", "",
             f"Each row gives the mulu0 and the added delvto that lose 10 % at {POINT.temp:g} C and, with those values held, "
             f"the current over the kit device's at {HOT_C:g} C.", "",
             "| device | W (um) | L (um) | mulu0 | added delvto (mV) | mulu0 ratio at 100 C | delvto ratio at 100 C |",
             "|---|---|---|---|---|---|---|"]
    for (device, width, length), result in zip(TEN_PERCENT, results):
        lines.append(f"| {device} | {width:g} | {length:g} | {result['mulu0']:.4f} | {result['added_delvto_v'] * 1e3:.2f} | "
                     f"{result['mulu0_ratio_100c']:.4f} | {result['delvto_ratio_100c']:.4f} |")

    (device, width, length), first = TEN_PERCENT[0], results[0]
    lines += ["", f"The talk \"Layout-Dependent Proximity Effects in Deep Nanoscale CMOS\" needed MU0 at 0.45 for a 10 % loss, "
              f"and the device lost 5 % more at 100 C. On sky130 the {device} at W {width:g} L {length:g} needs mulu0 at "
              f"{first['mulu0']:.3f} for the same loss and carries {first['mulu0_ratio_100c']:.4f} of the kit device's "
              f"current at {HOT_C:g} C."]

    lines += ["", "## Libraries", ""]
    present, absent = [], []
    for name in kit.libraries:
        path = build / "calibration" / f"{name}.csv"
        (present if path.is_file() else absent).append((name, path))
    if present:
        lines += ["| library | fingers | unique points | mulu0 | added delvto (mV) | most steps |", "|---|---|---|---|---|---|"]
    for name, path in present:
        rows = list(hook.read_calibration(path).values())
        if not rows:
            lines.append(f"| {name} | 0 | 0 | | | |")
            continue
        unique = {(row["model"], row["w_um"], row["l_um"], row["derate"]) for row in rows}
        mulu0 = [row["mulu0"] for row in rows]
        delvto = [row["added_delvto_v"] * 1e3 for row in rows]
        try:
            steps = max(int(row[column]) for row in rows for column in ("mulu0_steps", "delvto_steps"))
        except (KeyError, ValueError):
            raise Failure(f"{path} lacks a whole step count in mulu0_steps or delvto_steps") from None
        lines.append(f"| {name} | {len(rows)} | {len(unique)} | {min(mulu0):.4f} to {max(mulu0):.4f} | "
                     f"{min(delvto):.2f} to {max(delvto):.2f} | {steps} |")
    if present and absent:
        lines.append("")
    if absent:
        lines.append(f"No calibration table was found for {' and '.join(name for name, _ in absent)}.")
    return "\n".join(lines) + "\n"
