import concurrent.futures
import dataclasses
import itertools
import json
import math
import shutil
from pathlib import Path

from mostrain import audit, calibrate, characterise, conventions, derate, extract, files, hook, join, layout, spice, states
from mostrain import kit as kits
from mostrain.errors import Failure

FOLDER = files.ROOT / "tests" / "cases" / "labelled"
LIMIT_UM = 0.005
BOX = ("x0_um", "y0_um", "x1_um", "y1_um")
QUANTITIES = ("w_um", "l_um", "lod_left_um", "lod_right_um", "well_um")
ARC_KEYS = ("pin", "related_pin", "timing_sense", "edge", "when")
SENSES = ("positive_unate", "negative_unate")
ARC_LIMIT = 0.004
CORNER = "tt_025"


@dataclasses.dataclass(frozen=True)
class Labels:
    path: Path
    library: str
    cell: str
    asymmetric: str
    fingers: tuple
    arcs: tuple


def load(path):
    """A labelled-finger file. `asymmetric` is empty where the file names no asymmetric finger, and `arcs` then is too;
    an asymmetric finger comes with the arcs that it drives alone."""
    path = Path(path)
    table = files.toml(path, "labelled file")
    try:
        library, cell, method = (text(table[key], key) for key in ("library", "cell", "method"))
        asymmetric = text(table["asymmetric"], "asymmetric") if "asymmetric" in table else ""
        fingers = tuple(finger(entry) for entry in table["finger"])
        arcs = tuple(arc(entry) for entry in table.get("arc", []))
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"labelled file {path} lacks or misstates {error}") from None

    names = [entry["name"] for entry in fingers]
    if not fingers:
        raise Failure(f"labelled file {path} labels no finger")
    if len(set(names)) != len(names):
        raise Failure(f"labelled file {path} names a finger twice")
    if asymmetric:
        if asymmetric not in names:
            raise Failure(f"labelled file {path} names {asymmetric} as asymmetric but labels no such finger")
        chosen = fingers[names.index(asymmetric)]
        if abs(chosen["lod_left_um"] - chosen["lod_right_um"]) <= LIMIT_UM:
            raise Failure(f"labelled file {path} names {asymmetric} as asymmetric, but its LOD left and right are equal")
        if not arcs:
            raise Failure(f"labelled file {path} names {asymmetric} as asymmetric but lists no arc that it drives alone")
    elif arcs:
        raise Failure(f"labelled file {path} lists arcs but names no asymmetric finger that drives them")
    keys = [arc_key(entry) for entry in arcs]
    if len(set(keys)) != len(keys):
        raise Failure(f"labelled file {path} lists an arc twice")
    return Labels(path, library, cell, asymmetric, fingers, arcs)


def text(value, key):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{key} (not a text)")
    return value


def finger(entry):
    name = text(entry["name"], "name")
    if entry["type"] not in layout.TYPES:
        raise ValueError(f"type of {name} (not nmos or pmos)")
    gate = entry["gate_um"]
    if not isinstance(gate, list) or len(gate) != 4 or not all(number(value) for value in gate):
        raise ValueError(f"gate_um of {name} (not four numbers)")
    if not (gate[0] < gate[2] and gate[1] < gate[3]):
        raise ValueError(f"gate_um of {name} (not x0, y0, x1, y1 with x0 < x1 and y0 < y1)")
    row = {"name": name, "type": entry["type"], **dict(zip(BOX, (float(value) for value in gate)))}
    for quantity in QUANTITIES:
        if not number(entry[quantity]):
            raise ValueError(f"{quantity} of {name} (not a number)")
        row[quantity] = float(entry[quantity])
    return row


def arc(entry):
    found = {key: entry[key] for key in ARC_KEYS}
    for key in ("pin", "related_pin", "timing_sense", "edge"):
        text(found[key], f"{key} of an arc")
    if not isinstance(found["when"], str):
        raise ValueError("when of an arc (not a text)")
    if found["timing_sense"] not in SENSES:
        raise ValueError(f"timing_sense of arc {found['related_pin']} to {found['pin']} (not {' or '.join(SENSES)})")
    if found["edge"] not in states.EDGES:
        raise ValueError(f"edge of arc {found['related_pin']} to {found['pin']} (not {' or '.join(states.EDGES)})")
    return found


def arc_key(entry):
    return tuple(entry[key] for key in ARC_KEYS[:4])


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def compare(labels, measured):
    """Each labelled finger against the measured finger with the same gate box, within 5 nm. Raises one Failure naming every difference."""
    problems = []
    largest = 0.0
    for label in labels.fingers:
        where = f"{label['name']} at ({', '.join(f'{label[key]:.4f}' for key in BOX)}) um"
        matches = [row for row in measured if all(abs(row[key] - label[key]) <= LIMIT_UM for key in BOX)]
        if len(matches) != 1:
            problems.append(f"{where} matches {len(matches)} measured fingers, not one")
            continue
        row = matches[0]
        if row["type"] != label["type"]:
            problems.append(f"{where} is measured {row['type']} but labelled {label['type']}")
        for quantity in QUANTITIES:
            difference = abs(row[quantity] - label[quantity])
            largest = max(largest, difference)
            if difference > LIMIT_UM:
                problems.append(f"{where} {quantity} is measured {row[quantity]:.4f} but labelled {label[quantity]:.4f}")
    if problems:
        raise Failure(f"labelled fingers of {labels.library} {labels.cell} ({labels.path}): " + "; ".join(problems))
    return f"{len(labels.fingers)} labelled fingers agree within {LIMIT_UM * 1000:g} nm (largest difference {largest * 1000:.2f} nm)"


def check(kit, path, build):
    """Compare a labelled-finger file with the finger table that the measure step wrote under build."""
    labels = load(path)
    library = kit.library(labels.library)
    kit.cell(labels.cell)
    return compare(labels, layout.read_fingers(layout.target(build, library, labels.cell)))


def entries(slews, loads):
    """The (slew, load) indices that the arc check re-simulates: every load of the fastest slew, and the middle slew at the heaviest load."""
    return list(dict.fromkeys([(0, at) for at in range(len(loads))] + [(len(slews) // 2, len(loads) - 1)]))


def judge(compared):
    """(verdict, largest, reason) of one arc from its compared entries, each with its table and re-simulated delay.

    The largest is the entry whose delay differs most from the table's, the first of equal ones."""
    if not compared:
        return "fail", None, "no entry was compared"
    for entry in compared:
        if not (math.isfinite(entry["table"]) and entry["table"] > 0):
            return "fail", None, (f"cannot be judged, the table's delay at {where(entry)} is {entry['table'] * 1e12:.4g} ps, "
                                  f"not a positive time")
        entry["difference"] = entry["simulated"] / entry["table"] - 1
    largest = max(range(len(compared)), key=lambda at: (abs(compared[at]["difference"]), -at))
    entry = compared[largest]
    verdict = "pass" if abs(entry["difference"]) <= ARC_LIMIT else "fail"
    return verdict, largest, (f"largest difference {entry['difference'] * 100:+.3f} % at {where(entry)} "
                              f"(table {entry['table'] * 1e12:.3f} ps, re-simulated {entry['simulated'] * 1e12:.3f} ps) "
                              f"against {ARC_LIMIT * 100:g} %")


def where(entry):
    return f"slew {entry['slew'] * 1e9:.4g} ns and load {entry['load'] * 1e12:.4g} pF"


def line(result):
    return (f"labelled arc {result['library']} {result['hook']} {result['cell']} {result['related_pin']} to {result['pin']} "
            f"{result['timing_sense']} {result['edge']}: {result['verdict']}, {result['reason']}")


def read_table(path, full, hook_name):
    """The arcs of a table file."""
    found = audit.opened(path, full, hook_name)
    try:
        arcs = list(found["arcs"])
    except (KeyError, TypeError) as error:
        raise Failure(f"table file {path} lacks or misstates {error}") from None
    return {"arcs": arcs}


def locate(table, labelled, path):
    """The table's delays of one labelled arc at the compared entries, each checked to come from the labelled side state."""
    name = f"arc {labelled['related_pin']} to {labelled['pin']} {labelled['timing_sense']}"
    wanted = tuple(labelled[field] for field in ARC_KEYS[:3])
    matches = [one for one in table["arcs"] if isinstance(one, dict) and tuple(one.get(field) for field in ARC_KEYS[:3]) == wanted]
    if len(matches) != 1:
        raise Failure(f"table file {path} holds {name} {len(matches)} times, not once")
    found = matches[0]
    axes = audit.index(found, labelled["edge"], f"table file {path}: {name}")
    delays, chosen = f"cell_{labelled['edge']}", f"cell_{labelled['edge']}_state"
    try:
        if labelled["when"] not in found["states"]:
            raise Failure(f"table file {path}: {name} has no side state {labelled['when']!r} (it has {', '.join(found['states'])})")
        state = found["states"].index(labelled["when"])
        for key in (delays, chosen):
            rows = found[key]
            if not isinstance(rows, list) or len(rows) != len(axes["slews"]) or any(
                    not isinstance(row, list) or len(row) != len(axes["loads"]) for row in rows):
                raise Failure(f"table file {path}: {key} of {name} is not {len(axes['slews'])} slews by {len(axes['loads'])} loads")
        compared = []
        for slew, load in entries(axes["slews"], axes["loads"]):
            delay = found[delays][slew][load]
            if type(delay) not in (int, float):
                raise Failure(f"table file {path}: {delays} of {name} holds {delay!r}, which is no number")
            if found[chosen][slew][load] != state:
                raise Failure(f"table file {path}: {delays} of {name} at slew {axes['slews'][slew] * 1e9:.4g} ns and load "
                              f"{axes['loads'][load] * 1e12:.4g} pF comes from side state {found[chosen][slew][load]!r}, "
                              f"not {labelled['when']!r}")
            compared.append({"slew": axes["slews"][slew], "load": axes["loads"][load], "table": float(delay)})
    except (KeyError, IndexError, TypeError) as error:
        raise Failure(f"table file {path}: {name} lacks or misstates {error}") from None
    return compared


def derates(labels, build, library):
    """{device: derate} of every labelled finger whose derate is not 1, from its labelled distances and the committed model.

    Each labelled finger is found in the measured finger table by its gate box, and every measured finger must carry a label."""
    full = library.full(labels.cell)
    build = Path(build)
    model = derate.load()
    measured = layout.read_fingers(layout.target(build, library, labels.cell))
    joined_path = build / "joined" / library.name / f"{full}.csv"
    joined = join.read(joined_path)
    found, labelled = {}, set()
    for label in labels.fingers:
        matches = [row for row in measured if all(abs(row[key] - label[key]) <= LIMIT_UM for key in BOX)]
        if len(matches) != 1:
            raise Failure(f"labelled finger {label['name']} of {full} matches {len(matches)} fingers of the finger table, not one")
        name = matches[0]["finger"]
        labelled.add(name)
        if name not in joined:
            raise Failure(f"{joined_path} has no device for finger {name}, labelled {label['name']}")
        row = derate.finger({**label, "finger": label["name"]}, model)
        if not (math.isfinite(row["derate"]) and 0 < row["derate"] <= 1):
            raise Failure(f"labelled finger {label['name']} of {full} has derate {row['derate']:.8g}, not above 0 and at most 1")
        if row["derate"] != 1:
            found[joined[name]["device"]] = row["derate"]
    unlabelled = [row["finger"] for row in measured if row["finger"] not in labelled]
    if unlabelled:
        raise Failure(f"{labels.path} labels no finger of {full} at the gate of {', '.join(unlabelled)}, "
                      f"so its hooked netlist cannot be built from labels alone")
    return found


def netlist(labels, library, hook_name, build, folder):
    """Write the cell's netlist hooked from the labelled derates into folder and return its path.

    mulu0 and the added delvto are searched here in an ngspice session of the check's own, as the calibrate step searches them."""
    full = library.full(labels.cell)
    build = Path(build)
    factors = derates(labels, build, library)
    source = build / "extracted" / library.name / f"{full}.spice"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise Failure(f"{source} is missing; run mostrain extract first") from None
    found = hook.instances(text, full, source)
    missing = [device for device in factors if device not in found]
    if missing:
        raise Failure(f"{source} has no device {', '.join(missing)}")

    values = dict(factors)
    if hook_name in hook.PARAMETERS and factors:
        table = build / "extracted" / library.name / f"{full}.devices.csv"
        extracted = {row["device"]: row for row in extract.read_devices(table)}
        for device in factors:
            if device not in extracted:
                raise Failure(f"{table} has no device {device}")
        points = {device: (extracted[device]["model"], extracted[device]["w_um"], extracted[device]["l_um"], factor)
                  for device, factor in factors.items()}
        unique = sorted(set(points.values()))
        with spice.Session(folder / "calibrate", calibrate.deck(build, unique)) as session:
            session.send("set numdgt=15")
            searched = dict(zip(unique, calibrate.search(session, unique)))
        values = {device: searched[point][hook.PARAMETERS[hook_name]] for device, point in points.items()}

    path = folder / f"{full}.spice"
    hook.write(path, f"* {full} hooked by mostrain labelled ({hook_name}) from {labels.path}; written from {source}",
               text, found, hook_name, values)
    return path


def resimulate(kit, labels, hook_name, build, results):
    """Re-simulate the labelled arcs at the compared entries of the hooked table and judge each result in place.

    An arc that cannot be found in the table gets its reason here; a Failure raised stops every arc still open."""
    if hook_name not in hook.HOOKS[1:]:
        raise Failure(f"{hook_name} is no hook ({', '.join(hook.HOOKS[1:])})")
    library = kit.library(labels.library)
    spec = kit.cell(labels.cell)
    build = Path(build)
    known = kits.corners(library.name)
    if CORNER not in known:
        raise Failure(f"library {library.name} has no corner {CORNER}")
    corner = known[CORNER]
    full = library.full(labels.cell)
    path = characterise.table_path(build, library, hook_name, corner, labels.cell)
    table = read_table(path, full, hook_name)
    located = []
    for result in results:
        try:
            located.append((result, locate(table, result, path)))
        except Failure as error:
            result["reason"] = str(error)
    if not located:
        return

    folder = build / "work" / "labelled" / library.name / hook_name
    shutil.rmtree(folder, ignore_errors=True)
    hooked = netlist(labels, library, hook_name, build, folder)
    includes = (build / "devices" / "hooks.spice",)
    if not includes[0].is_file():
        raise Failure(f"{includes[0]} is missing; run mostrain devices first")
    ports = characterise.subckt_ports(hooked, full)
    deck = characterise.cell_deck(library, spec, hook_name, corner, hooked, ports, includes)
    with spice.Session(folder / "characterise", deck) as session:
        job = characterise.Job(session, spec, conventions.read(library), corner, kit.grid, kits.arc_bound(library.name))
        chosen = []
        for result, compared in located:
            matches = [one for one in job.sensitisations if (one.output, one.pin, one.sense, one.when)
                       == (result["pin"], result["related_pin"], result["timing_sense"], result["when"])]
            if len(matches) != 1:
                result["reason"] = (f"{spec.name} has no arc {result['related_pin']} to {result['pin']} {result['timing_sense']} "
                                    f"with side state {result['when']!r}")
                continue
            chosen.append((result, matches[0], compared))
        job.simulate([(sensitisation, result["edge"], entry["slew"], entry["load"])
                      for result, sensitisation, compared in chosen for entry in compared], "labelled")
        for result, sensitisation, compared in chosen:
            for entry in compared:
                entry["simulated"] = job.value(sensitisation, result["edge"], "delay", entry["slew"], entry["load"])
            result["entries"] = compared
            result["verdict"], result["largest"], result["reason"] = judge(compared)


def arcs(kit, labels, hook_name, build):
    """One result for each labelled arc under one hook, failed with its reason where the check cannot run."""
    results = [{"file": str(labels.path), "library": labels.library, "hook": hook_name, "cell": labels.cell, "corner": CORNER, **one,
                "verdict": "fail", "reason": None, "largest": None, "entries": []} for one in labels.arcs]
    try:
        resimulate(kit, labels, hook_name, build, results)
    except Failure as error:
        for result in results:
            if result["reason"] is None:
                result["reason"] = str(error)
    return results


def run(kit, libraries, hooks, build, folder=FOLDER, jobs=1):
    """Compare every labelled file of the given libraries with the measurement, and re-simulate its arcs under each hook.

    The hooks of one file run side by side, up to jobs at a time. Prints a line for each file and each arc, writes
    build/labelled/LIB/HOOK.json for each hook, and raises one Failure after every part has run and printed."""
    names = [library.name for library in libraries]
    paths = sorted(Path(folder).glob("*.toml"))
    records = {(name, hook_name): {"library": name, "hook": hook_name, "corner": CORNER, "limit": ARC_LIMIT, "distances": [], "arcs": []}
               for name in names for hook_name in hooks}
    unread, disagree, compared, results, covered = [], [], 0, [], set()
    for path in paths:
        try:
            labels = load(path)
        except Failure as error:
            print(f"labelled {path.name}: fail, {error}", flush=True)
            unread.append(path.name)
            continue
        if labels.library not in names:
            continue
        covered.add(labels.library)
        compared += 1
        try:
            verdict, reason = "pass", check(kit, path, build)
        except Failure as error:
            verdict, reason = "fail", str(error)
            disagree.append(f"{labels.library} {labels.cell}")
        print(f"labelled fingers {labels.library} {labels.cell}: {verdict}, {reason}", flush=True)
        with concurrent.futures.ProcessPoolExecutor(max(1, min(jobs, len(hooks)))) as pool:
            found = list(pool.map(arcs, itertools.repeat(kit), itertools.repeat(labels), hooks, itertools.repeat(build)))
        for hook_name, hooked in zip(hooks, found):
            records[labels.library, hook_name]["distances"].append(
                {"file": str(path), "cell": labels.cell, "verdict": verdict, "reason": reason})
            for result in hooked:
                print(line(result), flush=True)
                records[labels.library, hook_name]["arcs"].append(result)
                results.append(result)

    uncovered = [name for name in names if name not in covered]
    for name in uncovered:
        print(f"labelled {name}: fail, no labelled file in {folder} names library {name}", flush=True)
    if not hooks:
        print("labelled: no hook other than nominal was asked for, so no arc is re-simulated", flush=True)
    for name in names:
        if name in covered and hooks and not any(record["arcs"] for (library, _), record in records.items() if library == name):
            print(f"labelled {name}: no labelled file of {name} names an asymmetric finger, so no arc is re-simulated", flush=True)
    for (name, hook_name), record in records.items():
        files.replace(Path(build, "labelled", name, f"{hook_name}.json"), json.dumps(record, indent=1) + "\n")

    failed = [result for result in results if result["verdict"] != "pass"]
    faults = []
    if unread:
        faults.append(f"{len(unread)} labelled files cannot be read (first {unread[0]})")
    if uncovered:
        faults.append(f"no labelled file names {' or '.join(uncovered)}")
    if disagree:
        faults.append(f"{len(disagree)} of {compared} labelled files disagree with the measurement (first {disagree[0]})")
    if failed:
        first = failed[0]
        faults.append(f"{len(failed)} of {len(results)} labelled arcs failed (first {first['library']} {first['hook']} {first['cell']} "
                      f"{first['related_pin']} to {first['pin']} {first['timing_sense']} {first['edge']})")
    if faults:
        raise Failure("labelled check: " + " and ".join(faults))
    return results
