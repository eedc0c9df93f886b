import json
import math
import statistics
from pathlib import Path

from mostrain import files
from mostrain import kit as kits
from mostrain.errors import Failure
from mostrain.states import DISABLE

HOOKED = ("mulu0", "delvto", "idmult")
SHORTEST_DELAY = 2e-12
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
REFERENCE = "tt_025"


def tables(build, library, hook, corner, full):
    path = Path(build, "tables", library, hook, corner, f"{full}.json")
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise Failure(f"table file {path} is missing") from None
    except ValueError as error:
        raise Failure(f"table file {path} is no JSON: {error}") from None


def arc_name(key):
    related_pin, pin, sense = key
    return f"{related_pin} to {pin} {sense}"


def keyed(arcs, where):
    """The arcs of one table by (related_pin, pin, timing_sense), since xnor2_1 and mux2i_1 carry both senses on one pin pair.

    A three-state disable is left out. Its delay is mostly the time constant of the pull resistor with the output's
    capacitance, which no hook moves (doc/method.rst, Three-state outputs)."""
    found = {}
    try:
        for arc in arcs:
            if arc["timing_type"] == DISABLE:
                continue
            key = (arc["related_pin"], arc["pin"], arc["timing_sense"])
            if key in found:
                raise Failure(f"{where} holds the arc {arc_name(key)} twice")
            found[key] = arc
    except (KeyError, TypeError) as error:
        raise Failure(f"{where} holds no arcs ({error})") from None
    return found


def arc_tables(found, where):
    try:
        return keyed(found["arcs"], where)
    except (KeyError, TypeError) as error:
        raise Failure(f"{where} holds no arcs ({error})") from None


def paired(nominal, hooked, where):
    """Fail unless the nominal and the hooked side hold the same arcs."""
    if missing := sorted(nominal.keys() ^ hooked.keys()):
        side = "hooked" if missing[0] in nominal else "nominal"
        raise Failure(f"{where}: the {side} side has no arc {arc_name(missing[0])}")


def arc_edges(arc, where):
    """The output edges that an arc of a table makes, in the order rise, fall, from the edges of its index values. A
    clear makes only the edge toward its cleared level."""
    try:
        named = list(arc["index"])
    except (KeyError, TypeError) as error:
        raise Failure(f"{where}: no index values ({error})") from None
    if not named:
        raise Failure(f"{where}: the index values name no output edge")
    others = [str(edge) for edge in named if edge not in EDGES]
    if others:
        raise Failure(f"{where}: the index values name the output edge {others[0]!r}, which is neither rise nor fall")
    return [edge for edge in EDGES if edge in named]


def paired_edges(nominal, hooked, where):
    """The output edges of an arc, which its nominal and hooked tables must share."""
    found, hooked_edges = arc_edges(nominal, where), arc_edges(hooked, where)
    if hooked_edges != found:
        raise Failure(f"{where}: the hooked table makes the output edges {' and '.join(hooked_edges)}, "
                      f"the nominal one {' and '.join(found)}")
    return found


def index_values(nominal, hooked, edge, where):
    """The (slews, loads) of one arc's tables of one output edge, which the nominal and hooked tables share."""
    try:
        found = [(arc["index"][edge]["slews"], arc["index"][edge]["loads"]) for arc in (nominal, hooked)]
    except (KeyError, TypeError) as error:
        raise Failure(f"{where}: no index values of the {edge} tables ({error})") from None
    if found[0] != found[1]:
        raise Failure(f"{where}: index values differ from the nominal table")
    return found[0]


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def changes(nominal, hooked, where, axes=None):
    """The hooked over nominal delay, less one, at every entry of one table, and None where the nominal delay is under 2 ps."""
    for table in (nominal, hooked):
        if not isinstance(table, list) or not all(isinstance(row, list) for row in table):
            raise Failure(f"{where}: a delay table is missing or no list of rows")
    if [len(row) for row in nominal] != [len(row) for row in hooked]:
        raise Failure(f"{where}: the hooked table differs in shape from the nominal one")
    if axes and [len(row) for row in nominal] != [len(axes[1])] * len(axes[0]):
        raise Failure(f"{where}: the table does not span its {len(axes[0])} slews and {len(axes[1])} loads")
    found = []
    for nominal_row, hooked_row in zip(nominal, hooked):
        if not all(finite(value) for value in nominal_row + hooked_row):
            raise Failure(f"{where}: a delay is no finite number")
        found.append([derated / plain - 1 if plain >= SHORTEST_DELAY else None for plain, derated in zip(nominal_row, hooked_row)])
    return found


def derates(nominal, hooked, where, axes=None):
    """The changes of one table at every entry whose nominal delay is at least 2 ps.

    Returns the changes and the change at the entry of the smallest slew and the largest load."""
    table = changes(nominal, hooked, where, axes)
    found = [change for row in table for change in row if change is not None]
    if not found:
        raise Failure(f"{where}: no entry has a nominal delay of 2 ps or more")
    return found, table[0][-1]


def rows(kit, libraries, cells, build, hooks=HOOKED):
    found = []
    for library in libraries:
        for cell in cells.get(library.name, ()):
            full = library.full(cell)
            for corner in kits.corners(library.name):
                nominal = arc_tables(tables(build, library.name, "nominal", corner, full), f"{full} nominal {corner}")
                for hook in hooks:
                    where = f"{full} {hook} {corner}"
                    hooked = arc_tables(tables(build, library.name, hook, corner, full), where)
                    paired(nominal, hooked, where)
                    for key, arc in nominal.items():
                        for edge in paired_edges(arc, hooked[key], f"{where} {arc_name(key)}"):
                            name = EDGES[edge]
                            axes = index_values(arc, hooked[key], edge, f"{where} {arc_name(key)}")
                            changed, entry = derates(arc.get(name), hooked[key].get(name), f"{where} {arc_name(key)} {edge}", axes)
                            found.append({"library": library.name, "cell": cell, "hook": hook, "corner": corner,
                                          "arc": arc_name(key), "edge": edge, "median": statistics.median(changed),
                                          "least": min(changed), "greatest": max(changed), "entry": entry, "entries": len(changed),
                                          "changes": changed})
    return found


def totals(found):
    """One row per library, cell, hook and corner: the median, least and greatest change over every entry of every arc,
    rise and fall apart."""
    grouped = {}
    for row in found:
        grouped.setdefault(tuple(row[key] for key in ("library", "cell", "hook", "corner")), {}).setdefault(row["edge"], []).extend(row["changes"])
    rows = []
    for key, edges in grouped.items():
        row = dict(zip(("library", "cell", "hook", "corner"), key))
        for edge in EDGES:
            if edge not in edges:
                raise Failure(f"{' '.join(key)}: no {edge} entry of 2 ps or more")
            row |= {f"{edge}_median": statistics.median(edges[edge]), f"{edge}_least": min(edges[edge]),
                    f"{edge}_greatest": max(edges[edge]), f"{edge}_entries": len(edges[edge])}
        rows.append(row)
    return rows


def totals_markdown(rows, run):
    lines = ["# Delay derate by hook", "", "Delay change of each hook against nominal, hooked over nominal less one, at every table entry of every "
             "arc whose nominal delay is 2 ps or more. Nominal and the hook share their index values, so every change is the ratio of two "
             f"runs at the same point. Written by `mostrain report` from the tables of {run}; the figures per arc are in "
             "build/report/arcs.md.", "",
             "| library | cell | hook | corner | rise median % | rise least % | rise greatest % | fall median % | fall least % | fall greatest % | entries |",
             "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        figures = " | ".join(f"{row[f'{edge}_{name}'] * 100:+.2f}" for edge in EDGES for name in ("median", "least", "greatest"))
        lines.append(f"| {row['library']} | {row['cell']} | {row['hook']} | {row['corner']} | {figures} | "
                     f"{row['rise_entries'] + row['fall_entries']} |")
    return "\n".join(lines) + "\n"


def labelled(libraries, build, hooks=HOOKED):
    """The labelled-arc check's results, as Markdown lines; a library with no labelled arc has no file and gives no line."""
    lines = ["", "Labelled-arc check at 25 C (`mostrain labelled`): the arcs that the labelled asymmetric finger drives alone, "
             "re-simulated with hooks built from the labelled distances, against the hooked table.", "",
             "| library | hook | cell | arc | edge | entries | verdict | largest difference |", "|---|---|---|---|---|---:|---|---|"]
    for library in libraries:
        for hook in hooks:
            path = Path(build, "labelled", library.name, f"{hook}.json")
            if not path.is_file():
                continue
            try:
                arcs = json.loads(path.read_text())["arcs"]
                for arc in arcs:
                    lines.append(f"| {library.name} | {hook} | {arc['cell']} | {arc['related_pin']} to {arc['pin']} {arc['timing_sense']} | "
                                 f"{arc['edge']} | {len(arc['entries'])} | {arc['verdict']} | {arc['reason']} |")
            except (ValueError, KeyError, TypeError) as error:
                raise Failure(f"labelled file {path} cannot be read ({error})") from None
    return lines


def markdown(found, run):
    lines = ["# Delay change by hook", "", f"Delay change of each hook against nominal, hooked over nominal less one, at every table entry whose nominal delay "
             f"is 2 ps or more. The entry column is the smallest slew into the largest load, where the output stage sets the delay. "
             f"Written by `mostrain report` from the tables of {run}.", "",
             "| library | cell | arc | edge | hook | corner | median % | least % | greatest % | entry % |",
             "|---|---|---|---|---|---|---:|---:|---:|---:|"]
    for row in found:
        entry = "" if row["entry"] is None else f"{row['entry'] * 100:+.2f}"
        lines.append(f"| {row['library']} | {row['cell']} | {row['arc']} | {row['edge']} | {row['hook']} | {row['corner']} | "
                     f"{row['median'] * 100:+.2f} | {row['least'] * 100:+.2f} | {row['greatest'] * 100:+.2f} | {entry} |")
    return "\n".join(lines) + "\n"


def drift_block(found, where):
    """The points and the arcs of one table's drift study."""
    try:
        block = found["drift"]
        points, arcs = (block["slews"], block["loads"]), keyed(block["arcs"], f"{where} drift study")
    except (KeyError, TypeError) as error:
        raise Failure(f"{where} holds no drift study ({error})") from None
    if not all(isinstance(axis, list) and axis and all(finite(value) for value in axis) for axis in points):
        raise Failure(f"{where}: the drift points are no lists of finite numbers")
    return points, arcs


def drift_edges(found, arcs, where):
    """The output edges of each arc of a drift study, which are those of the same arc in the table. A drift arc must hold
    the delays of those edges alone."""
    tables = arc_tables(found, where)
    edges = {}
    for key, arc in arcs.items():
        if key not in tables:
            raise Failure(f"{where}: the drift study has the arc {arc_name(key)}, which the tables lack")
        edges[key] = arc_edges(tables[key], f"{where} {arc_name(key)}")
        stray = [edge for edge in EDGES if edge not in edges[key] and EDGES[edge] in arc]
        if stray:
            raise Failure(f"{where} drift study {arc_name(key)}: a {stray[0]} delay, which the arc's tables do not make")
    return edges


def kept_states(arc, name, points, where):
    """The index of the side state that gave each entry, as a table over the drift points."""
    table = arc.get(f"{name}_state")
    spans = isinstance(table, list) and [len(row) if isinstance(row, list) else None for row in table] == [len(points[1])] * len(points[0])
    if not spans:
        raise Failure(f"{where}: the {name}_state table is missing or does not span the drift points")
    if not all(isinstance(state, int) and not isinstance(state, bool) and state >= 0 for row in table for state in row):
        raise Failure(f"{where}: a kept state is no index")
    return table


def summary(points, where):
    """Median, least and greatest derate of each edge, with the median size of the drifts and the drift largest in size."""
    found = {}
    for edge in EDGES:
        mine = [point for point in points if point["edge"] == edge]
        changed = [point["derate"] for point in mine if point["derate"] is not None]
        drifted = [point["drift"] for point in mine if point["drift"] is not None]
        if not changed or not drifted:
            raise Failure(f"{where} {edge}: no drift point has a nominal delay of 2 ps or more both here and at {REFERENCE}")
        found[edge] = {"median": statistics.median(changed), "least": min(changed), "greatest": max(changed),
                       "drift_median": statistics.median(abs(drift) for drift in drifted), "largest_drift": max(drifted, key=abs),
                       "points": len(mine), "under_2ps": len(mine) - len(changed), "no_drift": len(mine) - len(drifted)}
    return found


def drifts(kit, libraries, cells, build, hooks=HOOKED):
    """The drift study's rows, one per library, cell, hook and corner, and every point behind them."""
    found, every = [], []
    for library in libraries:
        corners = list(kits.corners(library.name))
        if REFERENCE not in corners:
            raise Failure(f"{library.name} has no corner {REFERENCE}, from which the drift is taken")
        for cell in cells.get(library.name, ()):
            full = library.full(cell)
            blocks, made = {}, {}
            for corner in corners:
                for hook in ("nominal", *hooks):
                    where = f"{full} {hook} {corner}"
                    written = tables(build, library.name, hook, corner, full)
                    blocks[hook, corner] = drift_block(written, where)
                    made[hook, corner] = drift_edges(written, blocks[hook, corner][1], where)

            # same points, arcs and edges everywhere
            points, arcs = blocks["nominal", REFERENCE]
            edges = made["nominal", REFERENCE]
            for (hook, corner), (other, found_arcs) in blocks.items():
                if other != points:
                    raise Failure(f"{full} {hook} {corner}: the drift points differ from those of nominal at {REFERENCE}")
                paired(arcs, found_arcs, f"{full} {hook} {corner} drift study")
                for key in arcs:
                    if made[hook, corner][key] != edges[key]:
                        raise Failure(f"{full} {hook} {corner} drift study {arc_name(key)}: the output edges "
                                      f"{' and '.join(made[hook, corner][key])} differ from those of nominal at {REFERENCE}")

            # derate at every point
            derate, states = {}, {}
            for (hook, corner), (_, found_arcs) in blocks.items():
                for key in arcs:
                    for edge in edges[key]:
                        name = EDGES[edge]
                        where = f"{full} {hook} {corner} drift study {arc_name(key)} {edge}"
                        states[hook, corner, key, edge] = kept_states(found_arcs[key], name, points, where)
                        if hook != "nominal":
                            derate[hook, corner, key, edge] = changes(blocks["nominal", corner][1][key].get(name),
                                                                      found_arcs[key].get(name), where, points)

            # drift from the reference corner
            for hook in hooks:
                for corner in corners:
                    mine = []
                    for key in arcs:
                        for edge in edges[key]:
                            name = EDGES[edge]
                            here, there = derate[hook, corner, key, edge], derate[hook, REFERENCE, key, edge]
                            nominal, hooked = blocks["nominal", corner][1][key][name], blocks[hook, corner][1][key][name]
                            kept = states["nominal", corner, key, edge], states[hook, corner, key, edge]
                            for row, slew in enumerate(points[0]):
                                for column, load in enumerate(points[1]):
                                    change, reference = here[row][column], there[row][column]
                                    mine.append({"library": library.name, "cell": cell, "hook": hook, "corner": corner,
                                                 "arc": arc_name(key), "edge": edge, "slew": slew, "load": load,
                                                 "nominal": nominal[row][column], "hooked": hooked[row][column],
                                                 "nominal_state": kept[0][row][column], "hooked_state": kept[1][row][column],
                                                 "derate": change, "drift": None if change is None or reference is None else change - reference})
                    found.append({"library": library.name, "cell": cell, "hook": hook, "corner": corner, "slews": points[0],
                                  "loads": points[1], **summary(mine, f"{full} {hook} {corner}")})
                    every += mine
    return found, every


def listed(values):
    words = [f"{value:g}" for value in values]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def drift_markdown(found, run):
    sets = {(tuple(row["slews"]), tuple(row["loads"])) for row in found}
    if len(sets) == 1:
        slews, loads = sets.pop()
        points = (f"each of the slews {listed(slew * 1e9 for slew in slews)} ns into each of the loads "
                  f"{listed(load * 1e15 for load in loads)} fF")
    else:
        points = "points that differ between cells and are listed in drift.json"
    lines = ["# Delay derate drift with temperature", "",
             f"Delay derate of each hook against nominal, hooked over nominal less one, on the fixed points of the drift study. "
             f"Every corner runs the same points directly, {points}. The drift of a derate is its value at the corner less its value "
             f"at {REFERENCE} on the same arc, edge and point, so drifts are differences of percentages. Median, least and greatest are taken over "
             f"every arc and point of one edge. The drift median is the median size of the drifts, and the largest drift is the "
             f"one largest in size, with its sign. A point whose nominal delay is under 2 ps gives no derate, and a point without a "
             f"derate at the corner or at {REFERENCE} gives no drift. The last two columns count these points over both edges. "
             f"Written by `mostrain report` from the tables of {run}.", "",
             "| library | cell | hook | corner | rise median % | rise least % | rise greatest % | rise drift median % "
             "| rise largest drift % | fall median % | fall least % | fall greatest % | fall drift median % | fall largest drift % "
             "| under 2 ps | no drift |",
             "|---|---|---|---|" + "---:|" * 12]
    for row in found:
        figures = []
        for edge in EDGES:
            figures += [f"{row[edge][key] * 100:+.2f}" for key in ("median", "least", "greatest")]
            figures += [f"{row[edge]['drift_median'] * 100:.2f}", f"{row[edge]['largest_drift'] * 100:+.2f}"]
        counts = [str(sum(row[edge][key] for edge in EDGES)) for key in ("under_2ps", "no_drift")]
        lines.append(f"| {row['library']} | {row['cell']} | {row['hook']} | {row['corner']} | {' | '.join(figures + counts)} |")
    return "\n".join(lines) + "\n"


def audited(libraries, build, hooks=HOOKED):
    """The audit's judged entries and its slow-input study entries, as Markdown lines."""
    lines = ["", "Derate audit at 25 C (`mostrain audit`). The judged entry is the smallest slew into the largest load. "
             "The slow-input entries take the largest slew and gate nothing.", "",
             "| library | hook | cell | arc | edge | d | inner net | inner shift ps | judged % | expected % | verdict "
             "| slew, lightest load % | slew, heaviest load % |",
             "|---|---|---|---|---|---:|---|---:|---:|---:|---|---:|---:|"]
    for library in libraries:
        for hook in hooks:
            path = Path(build, "audit", library.name, f"{hook}.json")
            try:
                results = json.loads(path.read_text())["results"]
            except FileNotFoundError:
                raise Failure(f"audit file {path} is missing; run mostrain audit first") from None
            except (ValueError, KeyError, TypeError) as error:
                raise Failure(f"audit file {path} cannot be read ({error})") from None
            for result in results:
                d = "" if result["d"] is None else f"{result['d']:.4f}"
                inner = result["inner"] or {"net": "", "shift": None}
                shift = "" if inner["shift"] is None else f"{inner['shift'] * 1e12:+.1f}"
                judged = "" if result["change"] is None else f"{result['change'] * 100:+.2f}"
                expected = "" if result["expected"] is None else f"{result['expected'] * 100:+.2f}"
                study = ["under 2 ps" if entry["change"] is None else f"{entry['change'] * 100:+.2f}" for entry in result["study"]]
                lines.append(f"| {library.name} | {hook} | {result['cell']} | "
                             f"{result['related_pin']} to {result['pin']} {result['timing_sense']} | {result['edge']} | {d} | "
                             f"{inner['net']} | {shift} | {judged} | {expected} | {result['verdict']} | {' | '.join(study)} |")
    return lines


def run(kit, libraries, cells, build, hooks=HOOKED):
    made = f"the build{files.revision()}"
    found = rows(kit, libraries, cells, build, hooks)
    summed = totals(found)
    for row in found:
        del row["changes"]
    text = totals_markdown(summed, made) + "\n".join(audited(libraries, build, hooks) + labelled(libraries, build, hooks)) + "\n"
    drifted, points = drifts(kit, libraries, cells, build, hooks)
    drift_text = drift_markdown(drifted, made)

    path = Path(build, "report", "hooks.md")
    files.replace(path, text)
    files.replace(path.with_suffix(".json"), json.dumps({"totals": summed, "arcs": found}, indent=1) + "\n")
    files.replace(path.with_name("arcs.md"), markdown(found, made))
    drift_path = path.with_name("drift.md")
    files.replace(drift_path, drift_text)
    files.replace(drift_path.with_suffix(".json"), json.dumps({"rows": drifted, "points": points}, indent=1) + "\n")
    print(text + "\n" + drift_text, end="", flush=True)
    return path
