import json
import math
import statistics
from pathlib import Path

from mostrain import files
from mostrain import kit as kits
from mostrain.errors import Failure

HOOKED = ("mulu0", "delvto", "idmult")
SHORTEST_DELAY = 2e-12
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}


def tables(build, library, hook, corner, full):
    path = Path(build, "tables", library, hook, corner, f"{full}.json")
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise Failure(f"table file {path} is missing") from None
    except ValueError as error:
        raise Failure(f"table file {path} is no JSON: {error}") from None


def arc_tables(found, path_hint):
    try:
        return {(arc["related_pin"], arc["pin"]): arc for arc in found["arcs"]}, found["outputs"]
    except (KeyError, TypeError) as error:
        raise Failure(f"{path_hint} holds no arcs ({error})") from None


def derates(nominal, hooked, where):
    """The hooked over nominal delay, less one, at every entry of one table whose nominal delay is at least 2 ps.

    Returns the changes and the change at the entry of the smallest slew and the largest load."""
    if len(nominal) != len(hooked) or any(len(one) != len(other) for one, other in zip(nominal, hooked)):
        raise Failure(f"{where}: the hooked table differs in shape from the nominal one")
    changes = []
    for nominal_row, hooked_row in zip(nominal, hooked):
        for plain, derated in zip(nominal_row, hooked_row):
            if not (math.isfinite(plain) and math.isfinite(derated)):
                raise Failure(f"{where}: a delay is no finite number")
            if plain >= SHORTEST_DELAY:
                changes.append(derated / plain - 1)
    if not changes:
        raise Failure(f"{where}: no entry has a nominal delay of 2 ps or more")
    entry = nominal[0][-1]
    return changes, (hooked[0][-1] / entry - 1) if entry >= SHORTEST_DELAY else None


def rows(kit, libraries, cells, build, hooks=HOOKED):
    found = []
    for library in libraries:
        for cell in cells:
            full = library.full(cell)
            for corner in kits.corners(library.name):
                nominal, nominal_axes = arc_tables(tables(build, library.name, "nominal", corner, full), f"{full} nominal {corner}")
                for hook in hooks:
                    hooked, hooked_axes = arc_tables(tables(build, library.name, hook, corner, full), f"{full} {hook} {corner}")
                    for key, arc in nominal.items():
                        if key not in hooked:
                            raise Failure(f"{full} {hook} {corner} has no arc {key[0]} to {key[1]}")
                        if hooked_axes[key[1]]["slews"] != nominal_axes[key[1]]["slews"] or hooked_axes[key[1]]["loads"] != nominal_axes[key[1]]["loads"]:
                            raise Failure(f"{full} {hook} {corner}: index values differ from the nominal table")
                        for edge, name in EDGES.items():
                            changes, entry = derates(arc[name], hooked[key][name], f"{full} {hook} {corner} {key[0]} to {key[1]} {edge}")
                            found.append({"library": library.name, "cell": cell, "hook": hook, "corner": corner,
                                          "arc": f"{key[0]} to {key[1]}", "edge": edge, "median": statistics.median(changes),
                                          "least": min(changes), "greatest": max(changes), "entry": entry, "entries": len(changes)})
    return found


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


def audited(libraries, build, hooks=HOOKED):
    """The audit's judged entries and its slow-input study entries, as Markdown lines."""
    lines = ["", "Derate audit at 25 C (`mostrain audit`). The judged entry is the smallest slew into the largest load. "
             "The slow-input entries take the largest slew and gate nothing.", "",
             "| library | hook | cell | arc | edge | d | judged % | expected % | verdict | slew, lightest load % | slew, heaviest load % |",
             "|---|---|---|---|---|---:|---:|---:|---|---:|---:|"]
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
                judged = "" if result["change"] is None else f"{result['change'] * 100:+.2f}"
                expected = "" if result["expected"] is None else f"{result['expected'] * 100:+.2f}"
                study = ["under 2 ps" if entry["change"] is None else f"{entry['change'] * 100:+.2f}" for entry in result["study"]]
                lines.append(f"| {library.name} | {hook} | {result['cell']} | {result['related_pin']} to {result['pin']} | "
                             f"{result['edge']} | {result['d']:.4f} | {judged} | {expected} | {result['verdict']} | {' | '.join(study)} |")
    return lines


def run(kit, libraries, cells, build, hooks=HOOKED):
    found = rows(kit, libraries, cells, build, hooks)
    text = markdown(found, f"the build{files.revision()}") + "\n".join(audited(libraries, build, hooks)) + "\n"
    path = Path(build, "report", "hooks.md")
    files.replace(path, text)
    files.replace(path.with_suffix(".json"), json.dumps(found, indent=1) + "\n")
    print(text, end="", flush=True)
    return path
