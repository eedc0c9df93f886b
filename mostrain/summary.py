import json
import math
import statistics
from pathlib import Path

from mostrain import files, grid, logic
from mostrain.characterise import CHECK_FIELDS
from mostrain import kit as kits
from mostrain.errors import Failure
from mostrain.states import CLEAR, DISABLE, EDGES, ENABLE, RISING_EDGE

HOOK = "nominal"
HOOKED = ("mulu0", "delvto", "idmult")
KIT_CORNERS = ("tt_025", "tt_100")
KINDS = {"combinational": "", ENABLE: " enable", DISABLE: " disable", RISING_EDGE: " rising_edge", CLEAR: " clear"}
CONSTRAINT = "_constraint"


def job(build, library, corner, full, hook=HOOK):
    """A job's figures for one variant, with its largest check and the largest difference between a check and its estimate,
    as shares of the bound."""
    path = Path(build, "tables", library, hook, corner, f"{full}.json")
    bound = kits.arc_bound(library)
    try:
        found = json.loads(path.read_text())
        figures = {key: found[key] for key in ("transients", "entries", "transients_per_entry", "seconds", "model_load_seconds", "spent",
                                               "loose", "misses", "grids", "arcs")}
        checks = [dict(zip(CHECK_FIELDS, row)) for row in found["checks"]]
        measured = [math.copysign(grid.share(one["direct"] - one["interpolated"], one["direct"], bound), one["direct"] - one["interpolated"])
                    for one in checks]
        kept = kept_states(found["arcs"], path)
    except FileNotFoundError:
        raise Failure(f"table file {path} is missing") from None
    except (ValueError, KeyError, TypeError) as error:
        raise Failure(f"table file {path} cannot be read ({error})") from None
    if not checks:
        raise Failure(f"table file {path} records no check")
    return figures | {"checks": len(checks), "largest_check": max(map(abs, measured)), "kept": kept,
                      "off_estimate": max(abs(value - one["estimated"]) for value, one in zip(measured, checks))}


def kept_states(arcs, path):
    """The side states that each arc with more than one keeps, for each output edge that the arc makes. A clear makes
    only the edge toward its cleared level."""
    found = []
    for arc in arcs:
        if len(arc["states"]) < 2:
            continue
        edges = list(arc["index"])
        if not edges or any(edge not in EDGES for edge in edges):
            raise Failure(f"table file {path}: an arc from {arc['related_pin']} names the output edges "
                          f"{', '.join(map(str, edges)) or 'none'}, not rise or fall")
        found += [f"{arc['related_pin']}{KINDS[arc['timing_type']]} {edge} {', '.join(arc[f'kept_{edge}'])}" for edge in edges]
    return found


def kit_medians(build, library, corner):
    """The median error against the kit's tables of each cell's delays and slews, from signoff's reference table of the
    full configuration. Constraint rows are left to constraint_errors."""
    path = Path(build, "signoff", library, "models", f"reference.{corner}.csv")
    errors = {}
    for row in files.table(path, "reference table", ("cell", "table"), ("own_ps", "kit_ps")):
        if row["table"].endswith(CONSTRAINT):
            continue
        if row["kit_ps"] == 0:
            raise Failure(f"{path}: a kit figure of zero gives no relative error")
        errors.setdefault(row["cell"], []).append(abs(row["own_ps"] - row["kit_ps"]) / abs(row["kit_ps"]) * 100)
    return {cell: statistics.median(values) for cell, values in errors.items()}


def constraint_errors(build, library, corner):
    """Each cell's constraint entries against the kit's tables, from the same reference table, in picoseconds, since a
    constraint near zero gives no useful relative error: the median and the largest difference, and the entry of the
    largest."""
    path = Path(build, "signoff", library, "models", f"reference.{corner}.csv")
    found = {}
    for row in files.table(path, "reference table", ("cell", "arc", "timing_type", "table", "index"), ("own_ps", "kit_ps")):
        if row["table"].endswith(CONSTRAINT):
            where = f"{row['arc']} {row['timing_type']} {row['table']} {row['index']}"
            found.setdefault(row["cell"], []).append((row["own_ps"] - row["kit_ps"], where))
    result = {}
    for cell, differences in found.items():
        largest = max(range(len(differences)), key=lambda at: (abs(differences[at][0]), -at))
        result[cell] = {"entries": len(differences), "median_ps": statistics.median(abs(value) for value, _ in differences),
                        "largest_ps": differences[largest][0], "where": differences[largest][1]}
    return result


def constraint_median(build, library, corner):
    """signoff's own median relative error of the library's constraints against the kit's at a corner, in percent."""
    path = Path(build, "signoff", library, "report.json")
    try:
        return float(json.loads(path.read_text())["figures"][f"kit_median_error_{corner}_constraints_pct"])
    except FileNotFoundError:
        raise Failure(f"sign-off report {path} is missing; run signoff run signoff/{library}.toml first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise Failure(f"sign-off report {path} holds no constraint median at {corner} ({error})") from None


def disable_errors(kit, library, corner, build, cell):
    """The disable tables of a cell in the nominal written library at a corner against the kit's."""
    from mostrain import liberty

    own_path = liberty.target(build, library, HOOK, kits.corners(library.name)[corner])
    return compared_disables(own_path, library.liberty_path(library.shipped[corner]), kit.cell(cell), library.full(cell))


def compared_disables(own_path, kit_path, spec, full):
    """Each disable table of a written library against a shipped library's at the shipped index values, per output
    edge: the median difference in ps and in per cent, and the largest difference with its entry. Both are flat in
    load, so the shipped load index, which holds the output's own capacitance, is read as it stands."""
    from mostrain import disable

    _, own_library, own_cell = disable.written(own_path, full)
    kit_library, kit_cell = disable.shipped_cell(kit_path, full)
    found = []
    for output, off in spec.three_state.items():
        for related in sorted(logic.Expression(off).names()):
            own = disable.read_group(own_library, own_cell, f"{own_path} {full}", output, related)
            shipped = disable.read_group(kit_library, kit_cell, f"{kit_path} {full}", output, related)
            for edge in EDGES:
                slews, loads, values = shipped[edge]
                differences = []
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        if values[i][j] == 0:
                            raise Failure(f"{kit_path} {full}: a kit disable figure of zero gives no relative error")
                        difference = grid.interpolate(*own[edge], slew, load) - values[i][j]
                        differences.append((difference, difference / abs(values[i][j]) * 100, f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"))
                largest = max(range(len(differences)), key=lambda at: (abs(differences[at][0]), -at))
                found.append({"arc": f"{related} to {output} {edge}", "entries": len(differences),
                              "median_ps": statistics.median(abs(one[0]) for one in differences) * 1e12,
                              "median_pct": statistics.median(abs(one[1]) for one in differences),
                              "largest_ps": differences[largest][0] * 1e12, "where": differences[largest][2]})
    return found


def arc_errors(build, library):
    """The largest arc error of each cell over signoff's arc items, in percent and ps, with the item that gave it.

    signoff runs every side state that the arc allows. A delay is judged against the slowest state's, and any other
    figure against the range of the states' figures, so its error is its distance from that range."""
    path = Path(build, "signoff", library, "report.json")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except FileNotFoundError:
        raise Failure(f"sign-off report {path} is missing; run signoff run signoff/{library}.toml first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise Failure(f"sign-off report {path} holds no arcs check ({error})") from None
    worst = {}
    for item in items:
        if "table_ps" not in item:
            continue
        try:
            cell, corner, kind = item["name"].split("/")[:3]
            table, simulated = float(item["table_ps"]), [float(value) for value in item["ngspice_ps"]]
            nearest = max(simulated) if kind == "delay" else min(max(table, min(simulated)), max(simulated))
        except (KeyError, TypeError, ValueError) as error:
            raise Failure(f"{path}: arc item {item.get('name')!r} cannot be read ({error})") from None
        error = (abs(table - nearest) / abs(nearest) * 100 if nearest else float("inf"), abs(table - nearest), item["name"])
        worst[cell] = max(worst.get(cell, error), error)
    return worst


def rows(kit, libraries, cells, build, hooked=None):
    """One row per characterised cell, with its nominal jobs and, for a cell that hooked names, the jobs of each hook."""
    found = []
    for library in libraries:
        corners = kits.corners(library.name)
        medians = {corner: kit_medians(build, library.name, corner) for corner in KIT_CORNERS if corner in library.shipped}
        errors = arc_errors(build, library.name)
        for cell in cells.get(library.name, ()):
            full = library.full(cell)
            jobs = {corner: job(build, library.name, corner, full) for corner in corners}
            if full not in errors:
                raise Failure(f"the sign-off report of {library.name} judges no arc of {full}")
            for corner, median in medians.items():
                if full not in median:
                    raise Failure(f"the reference table of {library.name} at {corner} holds no entry of {full}")
            hooks = {(hook, corner): job(build, library.name, corner, full, hook)
                     for hook in HOOKED if cell in (hooked or {}).get(library.name, ()) for corner in corners}
            row = {"library": library.name, "cell": cell, "jobs": jobs, "hooks": hooks, "error": errors[full],
                   "medians": {corner: median[full] for corner, median in medians.items()}}
            if kit.cell(cell).ff:
                row["constraints"] = {}
                for corner in medians:
                    found_errors = constraint_errors(build, library.name, corner)
                    if full not in found_errors:
                        raise Failure(f"the reference table of {library.name} at {corner} holds no constraint of {full}")
                    row["constraints"][corner] = found_errors[full] | {"library_pct": constraint_median(build, library.name, corner)}
            if kit.cell(cell).three_state:
                row["disable"] = {corner: disable_errors(kit, library, corner, build, cell) for corner in medians}
            found.append(row)
    return found


def markdown(found, run):
    lines = ["# Gate cells", "",
             f"Written by `mostrain summary`{run} from the tables under build/ and the sign-off reports of `signoff/hd.toml` and `signoff/hdll.toml` there.",
             "The kit median is the median relative error of the cell's delay and slew entries against the kit's own tables, "
             "from `signoff`'s reference table. The largest arc error is the largest relative difference between a table figure "
             "and `signoff`'s own ngspice runs over every arc item of the four corners: a delay against the slowest side state "
             "that `signoff` ran, a slew against the range of the side states' slews.", "",
             "| library | cell | kit median tt_025 % | kit median tt_100 % | largest arc error | transients per entry | job time |",
             "|---|---|---:|---:|---|---:|---:|"]
    for row in found:
        percent, seconds, item = row["error"]
        ratios = [one["transients_per_entry"] for one in row["jobs"].values()]
        time = sum(one["seconds"] + one["model_load_seconds"] for one in row["jobs"].values())
        medians = [f"{row['medians'][corner]:.2f}" if corner in row["medians"] else "no kit table" for corner in KIT_CORNERS]
        lines.append(f"| {row['library']} | {row['cell']} | {' | '.join(medians)} | {percent:.2f} % ({seconds:.2f} ps, {item}) | "
                     f"{min(ratios):.2f} to {max(ratios):.2f} | {time:.0f} s |")
    constrained = [row for row in found if row.get("constraints")]
    if constrained:
        lines += ["", "Constraints against the kit's tables, from the same reference table. `signoff`'s median is its own relative figure "
                      "over the library's constraints at that corner. The differences are the table less the kit's, in ps, since a "
                      "constraint near zero gives no useful relative error.", "",
                  "| library | cell | corner | entries | signoff's median % | median difference | largest difference | at |",
                  "|---|---|---|---:|---:|---:|---:|---|"]
        for row in constrained:
            for corner, one in row["constraints"].items():
                lines.append(f"| {row['library']} | {row['cell']} | {corner} | {one['entries']} | {one['library_pct']:.2f} | "
                             f"{one['median_ps']:.1f} ps | {one['largest_ps']:+.1f} ps | {one['where']} |")
    disabled = [row for row in found if row.get("disable")]
    if disabled:
        lines += ["", "Disable tables against the kit's, which `signoff`'s reference table leaves out. Each nominal written table is "
                      "read at the kit's index values and compared with the kit's figure there. Both tables are flat in load, so the kit's "
                      "load index, which holds the output's own capacitance, is read as it stands. The largest difference is the table "
                      "less the kit's.", "",
                  "| library | cell | corner | arc | entries | median difference | median difference % | largest difference | at |",
                  "|---|---|---|---|---:|---:|---:|---:|---|"]
        for row in disabled:
            for corner, arcs in row["disable"].items():
                for one in arcs:
                    lines.append(f"| {row['library']} | {row['cell']} | {corner} | {one['arc']} | {one['entries']} | {one['median_ps']:.1f} ps | "
                                 f"{one['median_pct']:.1f} | {one['largest_ps']:+.1f} ps | {one['where']} |")
    lines += ["", "A job is one corner of a cell, whose session loads the models. The time of a cell is the sum of its four jobs with their loads.", "",
              "The checks are the centres and edge middles that the grid ran, judged on the written table. The largest check is the largest "
              "miss as a share of the arc bound, and off estimate is the largest difference between a check and the miss that second "
              "differences estimated for it, in the same share.", "",
              "| library | cell | corner | grid | transients | entries | per entry | screening | centres | edges | centres estimated | seconds | checks | largest check | off estimate | kept side states |",
              "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for row in found:
        for corner, one in row["jobs"].items():
            grid = ", ".join(f"{axes['related_pin']} {axes['edge']} {len(axes['slews'])} x {len(axes['loads'])}" for axes in one["grids"])
            kept = "; ".join(one["kept"])
            spent = one["spent"]
            lines.append(f"| {row['library']} | {row['cell']} | {corner} | {grid} | {one['transients']} | {one['entries']} | "
                         f"{one['transients_per_entry']:.2f} | {spent.get('screening', 0)} | {spent.get('centres', 0)} | {spent.get('edges', 0)} | "
                         f"{sum(axes.get('estimated_centres', 0) for axes in one['grids'])} | "
                         f"{one['seconds']:.1f} | {one['checks']} | {one['largest_check']:.2f} | {one['off_estimate']:.2f} | {kept or 'one state per group'} |")
    hooked = [(row, key, one) for row in found for key, one in row.get("hooks", {}).items()]
    if hooked:
        lines += ["", "The hooks run in the jobs of nominal, on its points, and each judges its own tables at the same checks.", "",
                  "| library | cell | hook | corner | checks | largest check | off estimate |", "|---|---|---|---|---:|---:|---:|"]
        for row, (hook, corner), one in hooked:
            lines.append(f"| {row['library']} | {row['cell']} | {hook} | {corner} | {one['checks']} | {one['largest_check']:.2f} | "
                         f"{one['off_estimate']:.2f} |")
    return "\n".join(lines) + "\n"


def run(kit, libraries, cells, build, hooked=None):
    text = markdown(rows(kit, libraries, cells, build, hooked), files.revision())
    path = Path(build, "report", "cells.md")
    files.replace(path, text)
    print(text, end="", flush=True)
    return path
