import fnmatch
import json
import math
from pathlib import Path

from mostrain import extract, files, join, layout, pending, switching
from mostrain.errors import Failure
from mostrain.states import CLEAR, DISABLE, ENABLE, RISING_EDGE, register

CORNER = "tt_025"
REFERENCE = "nominal"
SHORTEST_DELAY = 2e-12
RISE_SHARE = 0.25
FALL_SHARE = 0.005
FALL_FLOOR = 0.5e-12
EDGES = ("rise", "fall")
LISTED = "mostrain:audit:"
UNATE = ("positive_unate", "negative_unate")
SENSES = {"combinational": UNATE, ENABLE: UNATE, RISING_EDGE: ("non_unate",)}
LEFT_OUT = (DISABLE, CLEAR)
LEVELS = {0: "low", 1: "high", None: "floating"}

# The output stage sets the delay at the fastest input slew and the heaviest
# load. The slow-input entries are kept as study figures and gate nothing.
JUDGED = (0, -1)
STUDIED = {"largest slew, smallest load": (-1, 0), "largest slew, largest load": (-1, -1)}


def audit(kit, library, cell, hook, build):
    """One result for each arc and output edge of a cell, its hooked delay against the nominal one at the audit corner."""
    if hook == REFERENCE:
        raise Failure(f"hook {REFERENCE} is the reference of the derate audit, not a hook")
    described = kit.cell(cell)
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
    for key, tables in hooked["arcs"].items():
        if key not in nominal["arcs"]:
            raise Failure(f"{hooked_path} has arc {arc_name(key)}, which {nominal_path} lacks")
        for edge in made(tables):
            if set(tables[f"inner_{edge}"]) != set(nominal["arcs"][key][f"inner_{edge}"]):
                raise Failure(f"{hooked_path} and {nominal_path} name different inner nets in inner_{edge} of arc {arc_name(key)}")
        for edge in made(tables):
            if tables[f"index_{edge}"] != nominal["arcs"][key][f"index_{edge}"]:
                raise Failure(f"{hooked_path} differs from {nominal_path} in the index values of arc {arc_name(key)} {edge}, "
                              f"and the audit compares entry with entry")

    # fingers and derates
    fingers = classed_fingers(build, library, full, described.inputs)
    derates_path = build / "derates" / library.name / f"{full}.csv"
    derates = read_derates(derates_path)
    unknown = [name for name in derates if name not in {row["finger"] for row in fingers}]
    if unknown:
        raise Failure(f"{derates_path} derates {', '.join(unknown)}, which the finger table of {full} lacks")

    results = []
    for key, before in nominal["arcs"].items():
        pin, related, sense = key
        after = hooked["arcs"][key]
        for edge in made(before):
            slews, loads = before[f"index_{edge}"]["slews"], before[f"index_{edge}"]["loads"]
            if None in (at(before[f"cell_{edge}"], JUDGED), at(after[f"cell_{edge}"], JUDGED)):
                raise Failure(f"{full} arc {arc_name(key)} {edge}: the judged entry was not run")
            states = {"nominal": before["states"][at(before[f"cell_{edge}_state"], JUDGED)],
                      "hooked": after["states"][at(after[f"cell_{edge}_state"], JUDGED)]}
            inputs = {name: side_levels(when, described.inputs, related, f"{full} arc {arc_name(key)}")
                      for name, when in states.items()}
            final = {**inputs["hooked"], related.upper(): related_level(before["timing_type"], sense, edge)}
            where = f"{full} arc {arc_name(key)} {edge} in state {states['hooked']!r}"
            if before["timing_type"] == RISING_EDGE:
                levels = stored_levels(fingers, final, described, pin, edge, where)
            else:
                levels = final_levels(fingers, final, pin, edge, where)

            d, used = None, []
            if edge == "rise":
                d, used = pull_up(fingers, levels, pin, set(final), derates, derates_path, full)
            driving = driving_gates(fingers, levels, pin, set(final), edge, full)

            delay = at(before[f"cell_{edge}"], JUDGED)
            inner = inner_stage(before[f"inner_{edge}"], after[f"inner_{edge}"], delay, driving)
            result = judge(edge, delay, at(after[f"cell_{edge}"], JUDGED), d, inner)
            if states["nominal"] != states["hooked"]:
                result["reason"] += f", nominal state {states['nominal']}, hooked state {states['hooked']}"
            study = [{"entry": entry, "slew": slews[place[0]], "load": loads[place[1]], "nominal": at(before[f"cell_{edge}"], place),
                      "hooked": at(after[f"cell_{edge}"], place),
                      "change": relative(at(before[f"cell_{edge}"], place), at(after[f"cell_{edge}"], place))}
                     for entry, place in STUDIED.items()]
            results.append({"library": library.name, "hook": hook, "corner": CORNER, "cell": cell, "pin": pin, "related_pin": related,
                            "timing_sense": sense, "edge": edge, "slew": slews[JUDGED[0]], "load": loads[JUDGED[1]],
                            "states": states, "d": d, "fingers": used, **result, "study": study})
    return results


def related_level(timing_type, sense, edge):
    """The level at which the related pin ends for an output edge. An enable's pin moves the same way for both edges,
    and so does a clock, which ends high after its rising edge."""
    if timing_type == RISING_EDGE:
        return 1
    if timing_type == ENABLE:
        return int(sense == "positive_unate")
    return int((sense == "positive_unate") == (edge == "rise"))


def entries(slews, loads):
    """The (slew, load) index pairs that the audit reads: the judged entry and the studied ones."""
    return list(dict.fromkeys((place[0] % len(slews), place[1] % len(loads)) for place in (JUDGED, *STUDIED.values())))


def line(result):
    return (f"audit {result['library']} {result['hook']} {result['cell']} {result['related_pin']} to {result['pin']} "
            f"{result['timing_sense']} {result['edge']}: {result['verdict']}, {result['reason']}")


def run(kit, libraries, cells, hooks, build, listed=None):
    """Audit every library, cell and hook, print a line for each arc edge and write build/audit/LIB/HOOK.json.

    Libraries are Library objects or their names, and cells maps each library's name to its cells. An arc edge that fails and is listed on the pending list under
    mostrain:audit:LIB/HOOK/CELL/RELATED/PIN/SENSE/EDGE (wildcards allowed) is printed as a listed miss. Every audit
    runs and prints before a Failure names the count of unlisted failed arc edges, of audits that could not run and of
    listed rows under which nothing failed among the cells audited.
    """
    if not (libraries and any(cells.values()) and hooks):
        raise Failure("derate audit: nothing to audit, since no library, cell or hook was given")
    if listed is None:
        listed = [(key.removeprefix(LISTED), reason) for key, reason in pending.rows() if key.startswith(LISTED)]
    results, unaudited, audits, audited = [], [], 0, []
    for library in libraries:
        library = kit.library(library) if isinstance(library, str) else library
        for hook in hooks:
            kept, left = [], []
            for cell in cells.get(library.name, ()):
                audits += 1
                try:
                    found = audit(kit, library, cell, hook, build)
                except Failure as error:
                    print(f"audit {library.name} {hook} {cell}: fail, {error}", flush=True)
                    left.append({"cell": cell, "reason": str(error)})
                    continue
                audited.append(f"{library.name}/{hook}/{cell}")
                for result in found:
                    if result["verdict"] != "pass" and any(fnmatch.fnmatchcase(item(result), pattern) for pattern, _ in listed):
                        result["verdict"] = "listed miss"
                    print(line(result), flush=True)
                kept += found
            record = {"library": library.name, "hook": hook, "corner": CORNER, "results": kept, "not_audited": left}
            files.replace(Path(build, "audit", library.name, f"{hook}.json"), json.dumps(record, indent=1) + "\n")
            results += kept
            unaudited += [f"{library.name} {hook} {entry['cell']}" for entry in left]

    failed = [result for result in results if result["verdict"] == "fail"]
    missed = [item(result) for result in results if result["verdict"] == "listed miss"]
    stale = [pattern for pattern, _ in listed
             if any(fnmatch.fnmatchcase(scope, "/".join(pattern.split("/")[:3])) for scope in audited)
             and not any(fnmatch.fnmatchcase(one, pattern) for one in missed)]
    faults = []
    if failed:
        first = failed[0]
        faults.append(f"{len(failed)} of {len(results)} arc edges failed (first {first['library']} {first['hook']} {first['cell']} "
                      f"{first['related_pin']} to {first['pin']} {first['timing_sense']} {first['edge']})")
    if unaudited:
        faults.append(f"{len(unaudited)} of {audits} cell audits could not run (first {unaudited[0]})")
    if stale:
        faults.append(f"nothing failed under the listed miss {LISTED}{stale[0]}, so its row must go"
                      + (f" (and {len(stale) - 1} more)" if len(stale) > 1 else ""))
    if faults:
        raise Failure("derate audit: " + " and ".join(faults))
    if missed:
        print(f"audit: {len(missed)} of {len(results)} arc edges are listed misses on the pending list", flush=True)
    return results


def item(result):
    return "/".join(str(result[key]) for key in ("library", "hook", "cell", "related_pin", "pin", "timing_sense", "edge"))


def inner_stage(nominal, hooked, delay, driving):
    """The inner net that crosses last before the output in the nominal run, at the judged entry, among those that gate
    a finger of the network that drives the output's edge, with its nominal and hooked times and the shift between
    them; None where no such net crosses before the output."""
    crossed = {net: at(table, JUDGED) for net, table in nominal.items()
               if net.upper() in driving and at(table, JUDGED) is not None and at(table, JUDGED) < delay}
    if not crossed:
        return None
    net = max(sorted(crossed), key=crossed.get)
    later = at(hooked[net], JUDGED)
    return {"net": net, "nominal": crossed[net], "hooked": later, "shift": None if later is None else later - crossed[net]}


def judge(edge, nominal, hooked, d, inner):
    """The judgement of one table entry. Change, expected and bound are fractions of the nominal delay, and the expected
    and stage delays are in seconds.

    The output stage is the part of the nominal delay after the inner net crossed, or the whole delay where no inner net
    crossed. A rise is expected to move by the inner net's shift and by 1/d - 1 of the output stage, a fall by the
    inner net's shift alone.
    """
    stage = nominal - (inner["nominal"] if inner else 0.0)
    found = {"nominal": nominal, "hooked": hooked, "inner": inner, "stage": stage, "expected_delay": None, "expected": None,
             "bound": None, "change": None}
    if inner and inner["hooked"] is None:
        return found | {"verdict": "fail", "reason": f"inner net {inner['net']} crossed at {inner['nominal'] * 1e12:.1f} ps "
                                                      f"in the nominal run but has no time in the hooked one"}
    delays = [("nominal", nominal), ("hooked", hooked)] + ([("output stage", stage)] if inner and edge == "rise" else [])
    for label, delay in delays:
        if delay < SHORTEST_DELAY:
            return found | {"verdict": "fail", "reason": f"cannot be judged, {label} delay {delay * 1e12:.3g} ps "
                                                          f"is under {SHORTEST_DELAY * 1e12:g} ps"}

    shift = inner["shift"] if inner else 0.0
    change = hooked / nominal - 1
    if edge == "rise":
        expected_delay = nominal + shift + (1 / d - 1) * stage
        expected = expected_delay / nominal - 1
        # Where no pull-up finger is derated and no inner net moved, the band closes, so the rise may not move at all.
        bound = abs(expected) * RISE_SHARE
        passed = abs(change - expected) <= bound
        if inner:
            reason = (f"{change * 100:+.2f} % against {expected * 100:+.2f} % within {bound * 100:.2f} %, "
                      f"from inner net {inner['net']} {shift * 1e12:+.1f} ps and 1/d - 1 = {(1 / d - 1) * 100:+.2f} % "
                      f"of the output stage's {stage * 1e12:.1f} ps")
        else:
            reason = f"{change * 100:+.2f} % against 1/d - 1 = {expected * 100:+.2f} % within {bound * 100:.2f} %"
    else:
        expected_delay = nominal + shift
        expected = expected_delay / nominal - 1
        allowed = max(FALL_SHARE * expected_delay, FALL_FLOOR)
        bound = allowed / nominal
        passed = abs(hooked - expected_delay) <= allowed
        reason = f"{change * 100:+.2f} % ({(hooked - nominal) * 1e12:.1f} ps) against "
        if inner:
            reason += f"{shift * 1e12:+.1f} ps from inner net {inner['net']} within "
        else:
            reason += "at most "
        reason += f"{FALL_SHARE * 100:g} % or {FALL_FLOOR * 1e12:g} ps"
    return found | {"expected_delay": expected_delay, "expected": expected, "bound": bound, "change": change,
                    "verdict": "pass" if passed else "fail", "reason": reason}


def at(table, place):
    slew, load = place
    return table[slew][load]


def made(tables):
    """The output edges of an arc as read_tables gives it, in the order rise, fall."""
    return tuple(edge for edge in EDGES if f"index_{edge}" in tables)


def relative(nominal, hooked):
    if nominal is None or hooked is None or nominal < SHORTEST_DELAY:
        return None
    return hooked / nominal - 1


def arc_name(key):
    pin, related, sense = key
    return f"{related} to {pin} {sense}"


def table_path(build, library, hook, full):
    return Path(build, "tables", library.name, hook, CORNER, f"{full}.json")


def opened(path, full, hook):
    """A table file of the audit corner that states the given cell and hook."""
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
    except (KeyError, TypeError, AttributeError) as error:
        raise Failure(f"table file {path} lacks or misstates {error}") from None
    return found


def index(arc, edge, where):
    """The index values of one arc's tables of one output edge."""
    try:
        axes = arc["index"][edge]
        return {axis: numbers(axes[axis], f"{where}: {axis} of {edge}") for axis in ("slews", "loads")}
    except (KeyError, TypeError) as error:
        raise Failure(f"{where} has no index values of its {edge} tables ({error})") from None


def read_tables(path, full, hook):
    """For each arc keyed by (pin, related_pin, timing_sense), its side states and its index values, cell, state and
    inner tables for each of its output edges. A table of some entries alone (a fault rebuild's) holds null at every
    other entry."""
    found = opened(path, full, hook)
    partial = bool(found.get("partial"))
    try:
        arcs = {}
        for arc in found["arcs"]:
            key = (arc["pin"], arc["related_pin"], arc["timing_sense"])
            if arc["timing_type"] not in (*SENSES, *LEFT_OUT):
                raise Failure(f"table file {path} has arc {arc_name(key)}, and the audit knows no timing type {arc['timing_type']!r}")
            # A disable lets its output go, so no pull-up sets its delay. A clear is left out because the design asks
            # for the audit of a flip-flop on its clock-to-output arc.
            if arc["timing_type"] in LEFT_OUT:
                continue
            name = arc_name(key)
            if key in arcs:
                raise Failure(f"table file {path} holds arc {name} twice")
            if arc["timing_sense"] not in SENSES[arc["timing_type"]]:
                raise Failure(f"table file {path} has arc {name}, and the audit knows no sense {arc['timing_sense']!r} "
                              f"of a {arc['timing_type']} arc")
            states = arc["states"]
            if not isinstance(states, list) or not states or not all(isinstance(state, str) for state in states):
                raise Failure(f"table file {path}: states of arc {name} is no list of when strings")
            tables = {"states": states, "timing_type": arc["timing_type"]}
            for edge in edges(arc, f"table file {path}: arc {name}"):
                axes = tables[f"index_{edge}"] = index(arc, edge, f"table file {path}: arc {name}")
                if f"inner_{edge}" not in arc:
                    raise Failure(f"table file {path} has no inner_{edge} for arc {name}, so its inner stages cannot be told")
                if not isinstance(arc[f"inner_{edge}"], dict):
                    raise Failure(f"table file {path}: inner_{edge} of arc {name} is no table per inner net")
                tables[f"cell_{edge}"] = grid(arc[f"cell_{edge}"], axes, f"{path}: cell_{edge} of arc {name}", partial)
                tables[f"cell_{edge}_state"] = indices(arc[f"cell_{edge}_state"], axes, len(states),
                                                       f"{path}: cell_{edge}_state of arc {name}", partial)
                tables[f"inner_{edge}"] = {net: grid(table, axes, f"{path}: inner_{edge} {net} of arc {name}", crossing=True)
                                           for net, table in arc[f"inner_{edge}"].items()}
            arcs[key] = tables
    except (KeyError, TypeError, AttributeError) as error:
        raise Failure(f"table file {path} lacks or misstates {error}") from None
    if not arcs:
        raise Failure(f"table file {path} holds no arc")
    return {"arcs": arcs}


def edges(arc, where):
    """The output edges of an arc, in the order rise, fall. Every arc that the audit judges makes both, so an index
    without either fails, and so does one that names another edge."""
    for edge in EDGES:
        index(arc, edge, where)
    others = sorted(str(edge) for edge in arc["index"] if edge not in EDGES)
    if others:
        raise Failure(f"{where} has index values of the output edge {others[0]!r}, which is neither rise nor fall")
    return tuple(edge for edge in EDGES if edge in arc["index"])


def numbers(values, where, crossing=False):
    """The values as floats. Where crossing is set, a null stands for a net that did not cross and is kept as None."""
    if not isinstance(values, list) or not values:
        raise Failure(f"{where} is no list of numbers")
    for value in values:
        if value is None and crossing:
            continue
        if type(value) not in (int, float) or not math.isfinite(value):
            raise Failure(f"{where} holds {'null' if value is None else repr(value)}, which is no finite number")
    return [None if value is None else float(value) for value in values]


def grid(table, axes, where, crossing=False):
    shape = (len(axes["slews"]), len(axes["loads"]))
    if not isinstance(table, list) or len(table) != shape[0] or any(not isinstance(row, list) or len(row) != shape[1] for row in table):
        raise Failure(f"{where} is not {shape[0]} slews by {shape[1]} loads")
    return [numbers(row, where, crossing) for row in table]


def indices(table, axes, count, where, partial=False):
    shape = (len(axes["slews"]), len(axes["loads"]))
    if not isinstance(table, list) or len(table) != shape[0] or any(not isinstance(row, list) or len(row) != shape[1] for row in table):
        raise Failure(f"{where} is not {shape[0]} slews by {shape[1]} loads")
    for row in table:
        for value in row:
            if value is None and partial:
                continue
            if type(value) is not int or not 0 <= value < count:
                raise Failure(f"{where} holds {value!r}, which names none of the arc's {count} states")
    return table


def side_levels(when, inputs, related, where):
    """The level of every input but the related pin in a state written by mostrain.logic.when, keyed by net."""
    levels = {}
    for term in when.split("&") if when else []:
        name = term[1:] if term.startswith("!") else term
        if name not in inputs or name == related or name.upper() in levels:
            raise Failure(f"{where}: state {when!r} names {name!r}, which is no side input or comes twice")
        levels[name.upper()] = 0 if term.startswith("!") else 1
    left = [name for name in inputs if name != related and name.upper() not in levels]
    if left:
        raise Failure(f"{where}: state {when!r} gives input {left[0]} no level")
    return levels


def classed_fingers(build, library, full, inputs):
    """Each finger with its class from the n-well, checked against its extracted device's model, its width and length,
    and its gate, drain and source nets."""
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
        for size in ("w_um", "l_um"):
            if not (math.isfinite(finger[size]) and finger[size] > 0):
                raise Failure(f"{fingers_path}: finger {name} has no positive {size}")
        found.append({"finger": name, "type": finger["type"], "w_um": finger["w_um"], "l_um": finger["l_um"],
                      **{terminal: joined[name][terminal].upper() for terminal in ("gate", "drain", "source")}})

    # every gate net needs a driver
    drivers = set(switching.SUPPLIES) | {name.upper() for name in inputs}
    drivers |= {row[terminal] for row in found for terminal in ("drain", "source")}
    for row in found:
        if row["gate"] not in drivers:
            raise Failure(f"{joined_path}: finger {row['finger']} has gate net {row['gate']!r}, "
                          f"which no input, supply or finger drives")
    return found


def final_levels(fingers, inputs, pin, edge, where, levels=None):
    """The level of every net at the end of an edge, where every gate net has a level and the output ends as the edge
    does. The levels are found from the inputs unless given."""
    if levels is None:
        try:
            levels = switching.settle(fingers, inputs)
        except Failure as error:
            raise Failure(f"{where}: {error}") from None
    floating = [row for row in fingers if levels[row["gate"]] is None]
    if floating:
        raise Failure(f"{where}: the gate net {floating[0]['gate']} of finger {floating[0]['finger']} has no level")
    ending = int(edge == "rise")
    if levels.get(pin.upper()) != ending:
        raise Failure(f"{where}: switch-level evaluation leaves {pin} {LEVELS[levels.get(pin.upper())]}, "
                      f"where the {edge} ends {LEVELS[ending]}")
    return levels


def stored_levels(fingers, inputs, cell, pin, edge, where):
    """The level of every net after a clock edge, where the flip-flop stores the level at which the output ends.

    The data pin must hold that level in the arc's state. The latches that hold it are left floating by the inputs, and
    switch-level evaluation gives them the one stable level that leaves the output as the edge ends."""
    data = register(cell).data
    ending = int(edge == "rise")
    if inputs.get(data.upper()) != ending:
        raise Failure(f"{where}: the state holds {data} {LEVELS[inputs.get(data.upper())]}, where the {edge} stores {LEVELS[ending]}")
    try:
        levels = switching.stored(fingers, inputs, pin.upper(), ending)
    except Failure as error:
        raise Failure(f"{where}: {error}") from None
    return final_levels(fingers, inputs, pin, edge, where, levels)


def read_derates(path):
    """Finger name to derate. The table's own type column is not read, since a finger's class comes from the finger table."""
    derates = {}
    for number, row in enumerate(files.table(path, "derate table", ("finger",), ("derate",), key="finger"), 2):
        if row["derate"] <= 0:
            raise Failure(f"{path} line {number} has derate {row['derate']}, which is no positive finite number")
        derates[row["finger"]] = row["derate"]
    return derates


def driving_gates(fingers, levels, pin, inputs, edge, full):
    """The gate nets of the fingers that drive the output's edge at the final levels: the pull-up for a rise, the
    pull-down for a fall. An inner net outside them does not lie on the edge's path."""
    try:
        found = switching.network(fingers, levels, pin.upper(), inputs, "pmos" if edge == "rise" else "nmos")
    except Failure as error:
        raise Failure(f"{full}: {error}") from None
    return {row["gate"].upper() for row in found}


def pull_up(fingers, levels, pin, inputs, derates, derates_path, full):
    """d of an output rise: the conductance of the pull-up network with each finger at W/L times its derate, over its
    conductance at W/L alone, and the fingers that carry its current."""
    try:
        network = switching.pull_up(fingers, levels, pin.upper(), inputs)
    except Failure as error:
        raise Failure(f"{full}: {error}") from None
    missing = [row["finger"] for row in network if row["finger"] not in derates]
    if missing:
        raise Failure(f"{derates_path} has no derate for pull-up finger {', '.join(missing)} of output {pin}")
    plain, used = switching.conductance(network, pin.upper())
    derated, _ = switching.conductance(network, pin.upper(), derates)
    return derated / plain, used
