import json
import math
from pathlib import Path

from mostrain import extract, files, join, layout
from mostrain.errors import Failure

CORNER = "tt_025"
REFERENCE = "nominal"
SHORTEST_DELAY = 2e-12
RISE_SHARE = 0.25
FALL_SHARE = 0.005
FALL_FLOOR = 0.5e-12
EDGES = ("rise", "fall")

# The output stage sets the delay at the fastest input slew and the heaviest
# load. The slow-input entries are kept as study figures and gate nothing.
JUDGED = (0, -1)
STUDIED = {"largest slew, smallest load": (-1, 0), "largest slew, largest load": (-1, -1)}


def audit(kit, library, cell, hook, build):
    """One result for each arc and output edge of a cell, its hooked delay against the nominal one at the audit corner."""
    if hook == REFERENCE:
        raise Failure(f"hook {REFERENCE} is the reference of the derate audit, not a hook")
    kit.cell(cell)
    full = library.full(cell)
    build = Path(build)

    # tables
    nominal_path = table_path(build, library, REFERENCE, full)
    hooked_path = table_path(build, library, hook, full)
    nominal = read_tables(nominal_path, full, REFERENCE)
    hooked = read_tables(hooked_path, full, hook)
    for key in nominal["arcs"]:
        if key not in hooked["arcs"]:
            raise Failure(f"{hooked_path} has no arc {arc_name(key)}, which {nominal_path} has")
    for key in hooked["arcs"]:
        if key not in nominal["arcs"]:
            raise Failure(f"{hooked_path} has arc {arc_name(key)}, which {nominal_path} lacks")
    for pin, axes in nominal["outputs"].items():
        for axis, values in axes.items():
            if hooked["outputs"].get(pin, {}).get(axis) != values:
                raise Failure(f"{hooked_path} differs from {nominal_path} in the {axis} of output {pin}, "
                              f"and the audit compares entry with entry")

    # pull-up fingers
    fingers = classed_fingers(build, library, full)
    derates_path = build / "derates" / library.name / f"{full}.csv"
    derates = read_derates(derates_path)
    unknown = [name for name in derates if name not in {row["finger"] for row in fingers}]
    if unknown:
        raise Failure(f"{derates_path} derates {', '.join(unknown)}, which the finger table of {full} lacks")

    results = []
    for (pin, related), tables in nominal["arcs"].items():
        used, d = pull_up(fingers, derates, derates_path, full, pin)
        slews, loads = nominal["outputs"][pin]["slews"], nominal["outputs"][pin]["loads"]
        for edge in EDGES:
            before, after = tables[edge], hooked["arcs"][(pin, related)][edge]
            verdict, change, expected, bound, reason = judge(edge, at(before, JUDGED), at(after, JUDGED), d)
            study = [{"entry": entry, "slew": slews[place[0]], "load": loads[place[1]], "nominal": at(before, place),
                      "hooked": at(after, place), "change": relative(at(before, place), at(after, place))}
                     for entry, place in STUDIED.items()]
            results.append({"library": library.name, "hook": hook, "corner": CORNER, "cell": cell, "pin": pin, "related_pin": related,
                            "edge": edge, "slew": slews[JUDGED[0]], "load": loads[JUDGED[1]], "nominal": at(before, JUDGED),
                            "hooked": at(after, JUDGED), "change": change, "expected": expected, "bound": bound,
                            "verdict": verdict, "reason": reason, "d": d, "fingers": used, "study": study})
    return results


def line(result):
    return (f"audit {result['library']} {result['hook']} {result['cell']} {result['related_pin']} to {result['pin']} "
            f"{result['edge']}: {result['verdict']}, {result['reason']}")


def run(kit, libraries, cells, hooks, build):
    """Audit every library, cell and hook, print a line for each arc edge and write build/audit/LIB/HOOK.json.

    Libraries are Library objects or their names. Every audit runs and prints
    before a Failure names the count of failed arc edges and of audits that
    could not run.
    """
    if not (libraries and cells and hooks):
        raise Failure("derate audit: nothing to audit, since no library, cell or hook was given")
    results, unaudited, audits = [], [], 0
    for library in libraries:
        library = kit.library(library) if isinstance(library, str) else library
        for hook in hooks:
            kept, left = [], []
            for cell in cells:
                audits += 1
                try:
                    found = audit(kit, library, cell, hook, build)
                except Failure as error:
                    print(f"audit {library.name} {hook} {cell}: fail, {error}", flush=True)
                    left.append({"cell": cell, "reason": str(error)})
                    continue
                for result in found:
                    print(line(result), flush=True)
                kept += found
            record = {"library": library.name, "hook": hook, "corner": CORNER, "results": kept, "not_audited": left}
            files.replace(Path(build, "audit", library.name, f"{hook}.json"), json.dumps(record, indent=1) + "\n")
            results += kept
            unaudited += [f"{library.name} {hook} {entry['cell']}" for entry in left]

    failed = [result for result in results if result["verdict"] != "pass"]
    faults = []
    if failed:
        first = failed[0]
        faults.append(f"{len(failed)} of {len(results)} arc edges failed (first {first['library']} {first['hook']} {first['cell']} "
                      f"{first['related_pin']} to {first['pin']} {first['edge']})")
    if unaudited:
        faults.append(f"{len(unaudited)} of {audits} cell audits could not run (first {unaudited[0]})")
    if faults:
        raise Failure("derate audit: " + " and ".join(faults))
    return results


def judge(edge, nominal, hooked, d):
    """(verdict, change, expected, bound, reason) of one table entry. Change, expected and bound are fractions of the nominal delay."""
    for label, delay in (("nominal", nominal), ("hooked", hooked)):
        if delay < SHORTEST_DELAY:
            return "fail", None, None, None, f"cannot be judged, {label} delay {delay * 1e12:.3g} ps is under {SHORTEST_DELAY * 1e12:g} ps"
    change = hooked / nominal - 1
    if edge == "rise":
        # Where no pull-up finger is derated, d is 1 and the band closes, so the rise may not move at all.
        expected = 1 / d - 1
        bound = abs(expected) * RISE_SHARE
        passed = abs(change - expected) <= bound
        reason = f"{change * 100:+.2f} % against 1/d - 1 = {expected * 100:+.2f} % within {bound * 100:.2f} %"
    else:
        expected = 0.0
        allowed = max(FALL_SHARE * nominal, FALL_FLOOR)
        bound = allowed / nominal
        passed = abs(hooked - nominal) <= allowed
        reason = (f"{change * 100:+.2f} % ({(hooked - nominal) * 1e12:.1f} ps) "
                  f"against at most {FALL_SHARE * 100:g} % or {FALL_FLOOR * 1e12:g} ps")
    return "pass" if passed else "fail", change, expected, bound, reason


def at(table, place):
    slew, load = place
    return table[slew][load]


def relative(nominal, hooked):
    if nominal < SHORTEST_DELAY:
        return None
    return hooked / nominal - 1


def arc_name(key):
    pin, related = key
    return f"{related} to {pin}"


def table_path(build, library, hook, full):
    return Path(build, "tables", library.name, hook, CORNER, f"{full}.json")


def read_tables(path, full, hook):
    """The index values of each output and the cell_rise and cell_fall tables of each arc, keyed by (pin, related_pin)."""
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise Failure(f"table file {path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Failure(f"table file {path} cannot be read as JSON: {error}") from None
    try:
        stated = (found["cell"], found["hook"], found["corner"]["name"])
        if stated != (full, hook, CORNER):
            raise Failure(f"table file {path} states cell {stated[0]}, hook {stated[1]} and corner {stated[2]}, "
                          f"not {full}, {hook} and {CORNER}")
        outputs = {pin: {axis: numbers(axes[axis], f"{path}: {axis} of output {pin}") for axis in ("slews", "loads")}
                   for pin, axes in found["outputs"].items()}
        arcs = {}
        for arc in found["arcs"]:
            key = (arc["pin"], arc["related_pin"])
            if key in arcs:
                raise Failure(f"table file {path} holds arc {arc_name(key)} twice")
            if arc["pin"] not in outputs:
                raise Failure(f"table file {path} has arc {arc_name(key)}, but no index values for output {arc['pin']}")
            axes = outputs[arc["pin"]]
            arcs[key] = {edge: grid(arc[f"cell_{edge}"], axes, f"{path}: cell_{edge} of arc {arc_name(key)}") for edge in EDGES}
    except (KeyError, TypeError, AttributeError) as error:
        raise Failure(f"table file {path} lacks or misstates {error}") from None
    if not arcs:
        raise Failure(f"table file {path} holds no arc")
    return {"outputs": outputs, "arcs": arcs}


def numbers(values, where):
    if not isinstance(values, list) or not values:
        raise Failure(f"{where} is no list of numbers")
    for value in values:
        if type(value) not in (int, float) or not math.isfinite(value):
            raise Failure(f"{where} holds {value!r}, which is no finite number")
    return [float(value) for value in values]


def grid(table, axes, where):
    shape = (len(axes["slews"]), len(axes["loads"]))
    if not isinstance(table, list) or len(table) != shape[0] or any(not isinstance(row, list) or len(row) != shape[1] for row in table):
        raise Failure(f"{where} is not {shape[0]} slews by {shape[1]} loads")
    return [numbers(row, where) for row in table]


def classed_fingers(build, library, full):
    """Each finger with its class from the n-well, checked against its extracted device's model, and the nets on its drain and source."""
    fingers_path = build / "fingers" / library.name / f"{full}.csv"
    joined_path = build / "joined" / library.name / f"{full}.csv"
    devices_path = build / "extracted" / library.name / f"{full}.devices.csv"
    measured = {}
    for row in layout.read_fingers(fingers_path):
        if row["finger"] in measured:
            raise Failure(f"{fingers_path} holds finger {row['finger']} twice")
        measured[row["finger"]] = row
    joined = join.read(joined_path)
    devices = {row["device"]: row for row in extract.read_devices(devices_path)}
    if set(joined) != set(measured):
        raise Failure(f"{joined_path} joins fingers {', '.join(sorted(joined))}, "
                      f"but {fingers_path} holds {', '.join(sorted(measured))}")

    found = []
    for name, finger in measured.items():
        device = joined[name]["device"]
        if device not in devices:
            raise Failure(f"{joined_path} joins finger {name} to device {device}, which {devices_path} lacks")
        model = devices[device]["model"]
        kind = "pmos" if "pfet" in model else "nmos" if "nfet" in model else None
        if kind != finger["type"]:
            raise Failure(f"{full}: finger {name} is {finger['type']} by the n-well, but its device {device} is a {model}")
        if not (math.isfinite(finger["w_um"]) and finger["w_um"] > 0):
            raise Failure(f"{fingers_path}: finger {name} has no positive width")
        found.append({"finger": name, "type": finger["type"], "w_um": finger["w_um"],
                      "nets": {joined[name]["drain"].upper(), joined[name]["source"].upper()}})
    return found


def read_derates(path):
    """Finger name to derate. The table's own type column is not read, since a finger's class comes from the finger table."""
    derates = {}
    for number, row in enumerate(files.table(path, "derate table", ("finger",), ("derate",), key="finger"), 2):
        if row["derate"] <= 0:
            raise Failure(f"{path} line {number} has derate {row['derate']}, which is no positive finite number")
        derates[row["finger"]] = row["derate"]
    return derates


def pull_up(fingers, derates, derates_path, full, pin):
    """The pmos fingers with drain or source on the output net, and their mean derate weighted by width."""
    chosen = [row for row in fingers if row["type"] == "pmos" and pin.upper() in row["nets"]]
    if not chosen:
        raise Failure(f"{full}: output {pin} has no pull-up finger, since no pmos finger has its drain or source on net {pin}")
    missing = [row["finger"] for row in chosen if row["finger"] not in derates]
    if missing:
        raise Failure(f"{derates_path} has no derate for pull-up finger {', '.join(missing)} of output {pin}")
    width = sum(row["w_um"] for row in chosen)
    d = sum(row["w_um"] * derates[row["finger"]] for row in chosen) / width
    return [row["finger"] for row in chosen], d
