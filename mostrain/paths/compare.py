import math

from mostrain.errors import Failure
from mostrain.paths.sdf import ROUNDING

# accuracy gates of the path level (the architecture's table of checks the project writes)
PATH_BOUND = 0.10
STAGE_SHARE = 0.05
STAGE_FLOOR = 2e-12


def measured(values, name, where):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise Failure(f"{where}: ngspice gave no {name}; the edge did not arrive within the run")
    return value


def delay(values, prefix, where):
    return measured(values, f"{prefix}_out", where) - measured(values, f"{prefix}_in", where)


def path_error(opensta, ngspice):
    """ngspice's path delay against OpenSTA's, as a share of OpenSTA's."""
    if not opensta > 0:
        raise Failure(f"OpenSTA's path delay {opensta:.6g} s is not positive")
    return (ngspice - opensta) / opensta


def path_passes(error):
    return abs(error) <= PATH_BOUND


def stage_bound(dcalc):
    return max(STAGE_SHARE * abs(dcalc), STAGE_FLOOR)


def stage_passes(dcalc, alone):
    return abs(alone - dcalc) <= stage_bound(dcalc)


def result(path, values, meta, kit=None, where=""):
    """The figures of one path from its ngspice values: the whole path, each stage in the path and each stage alone."""
    ngspice = measured(values, "path_end", where) - measured(values, "path_start", where)
    error = path_error(path.delay, ngspice)
    stages = []
    for number, (stage, entry) in enumerate(zip(path.stages, meta["kept"]), 1):
        dcalc = stage.dcalc["delay"]
        alone = delay(values, f"a{number}", where)
        one = {"instance": stage.instance, "cell": stage.cell, "arc": f"{stage.input} {stage.input_edge} to {stage.output} {stage.output_edge}",
               "slew": stage.dcalc["slew"], "load": stage.dcalc["load"], "state": entry["state"], "dcalc": dcalc,
               "in_path": delay(values, f"s{number}", where), "alone": alone, "alone_passes": stage_passes(dcalc, alone)}
        stages.append(one)
    return {"startpoint": path.startpoint, "endpoint": path.endpoint, "edge": path.points[-1].edge, "opensta": path.delay,
            "ngspice": ngspice, "error": error, "passes": path_passes(error), "kit": kit, "stages": stages}


def worst_path(results):
    """The path whose ngspice delay lies furthest from OpenSTA's."""
    if not results:
        raise Failure("no path was timed")
    return max(results, key=lambda one: abs(one["error"]))


def worst_stage(results):
    """The stage alone that lies furthest from report_dcalc, as a share of its bound."""
    stages = [stage for one in results for stage in one["stages"]]
    if not stages:
        raise Failure("no stage was timed")
    return max(stages, key=lambda stage: abs(stage["alone"] - stage["dcalc"]) / stage_bound(stage["dcalc"]))


def failures(results):
    """One line for every path and stage alone that misses its bound."""
    found = []
    for one in results:
        if not one["passes"]:
            found.append(f"path {one['startpoint']} to {one['endpoint']}: ngspice {one['ngspice'] * 1e12:.1f} ps against OpenSTA "
                         f"{one['opensta'] * 1e12:.1f} ps, {100 * one['error']:+.2f} % past {100 * PATH_BOUND:g} %")
        for stage in one["stages"]:
            if not stage["alone_passes"]:
                found.append(f"stage {stage['instance']} {stage['cell']} {stage['arc']} alone: {stage['alone'] * 1e12:.2f} ps against "
                             f"report_dcalc {stage['dcalc'] * 1e12:.2f} ps, past {stage_bound(stage['dcalc']) * 1e12:.2f} ps")
    return found


def picoseconds(value):
    return "" if value is None else f"{value * 1e12:.1f}"


def moved_rows(read_back):
    """The paths whose arrival or check moved on reading the SDF by more than its rounding."""
    return [row for row in read_back["paths"] + read_back["holds"]
            if any(cause["cause"] != ROUNDING for cause in row["causes"]) or row["check"] and row["check"]["cause"]]


def report(summary):
    """The path report: a line per library and design, then each library's paths, stages alone and SDF comparison."""
    lines = ["# Paths", "", f"Written by `mostrain paths`{summary['revision']}. Each nominal library holds the worst "
             f"{summary['paths_per_design']} paths to distinct endpoints of each design that it can hold. A whole path passes "
             f"within {100 * PATH_BOUND:g} % of OpenSTA's delay and a stage alone within {100 * STAGE_SHARE:g} % or "
             f"{STAGE_FLOOR * 1e12:g} ps of `report_dcalc`. A three-state stage alone runs at OpenSTA's load less its own "
             "capacitance with the driver off, the load outside the cell. Delays are in ps.", "",
             "| library | corner | design | paths | worst path | worst stage alone | seconds |",
             "|---|---|---|---|---|---|---|"]
    for one in summary["results"]:
        worst = worst_path(one["paths"])
        stage = worst_stage(one["paths"])
        lines.append(f"| {one['library']} | {one['corner']} | {one['design']} | {len(one['paths'])} | "
                     f"{100 * worst['error']:+.2f} % | {(stage['alone'] - stage['dcalc']) * 1e12:+.2f} ps "
                     f"({stage['cell'].split('__')[-1]} {stage['arc']}) | {sum(path['seconds'] for path in one['paths']):.0f} |")
    if summary.get("hooked"):
        lines += ["", "The hooked libraries are mapped and their SDF is read back, and their paths are not timed in this release.", "",
                  "| library | hook | corner | design | arrivals moved on reading | hand check of one IOPATH |", "|---|---|---|---|---|---|"]
        for one in summary["hooked"]:
            moved = moved_rows(one["sdf"])
            hand = one["sdf"]["hand"]
            lines.append(f"| {one['library']} | {one['hook']} | {one['corner']} | {one['design']} | {len(moved)} | "
                         f"{hand['instance']} {hand['arc']} {hand['edge']} {hand['sdf'] * 1e12:.3f} ps against {hand['dcalc'] * 1e12:.3f} ps |")
    for one in summary["results"]:
        lines += ["", f"## {one['library']} {one['corner']} {one['design']}", "",
                  "| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |", "|---|---|---|---|---|---|---|"]
        for path in one["paths"]:
            lines.append(f"| {path['startpoint']} | {path['endpoint']} | {path['edge']} | {picoseconds(path['opensta'])} | "
                         f"{picoseconds(path['ngspice'])} | {100 * path['error']:+.2f} % | {picoseconds(path['kit']) or 'none'} |")
        lines += ["", "| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |", "|---|---|---|---|---|---|---|---|---|"]
        seen = set()
        for path in one["paths"]:
            for stage in path["stages"]:
                key = (stage["instance"], stage["arc"])
                if key in seen:
                    continue
                seen.add(key)
                alone = picoseconds(stage["alone"])
                lines.append(f"| {stage['instance']} | {stage['cell'].split('__')[-1]} | {stage['arc']} | {stage['state'] or 'none'} | "
                             f"{picoseconds(stage['slew'])} | {stage['load'] * 1e15:.2f} | {picoseconds(stage['dcalc'])} | {alone} | "
                             f"{picoseconds(stage['in_path'])} |")
        sdf = one.get("sdf")
        if sdf:
            hand = sdf["hand"]
            lines += ["", f"SDF read back: the IOPATH of {hand['instance']} {hand['arc']} {hand['edge']} is {hand['sdf'] * 1e12:.3f} ps "
                          f"against {hand['dcalc'] * 1e12:.3f} ps from `report_dcalc`."]
            moved = moved_rows(sdf)
            if moved:
                lines += ["", "| kind | startpoint | endpoint | edge | before | after | cause |", "|---|---|---|---|---|---|---|"]
                for row in moved:
                    causes = "; ".join(sorted({cause["cause"] + (f" ({cause['cell'].split('__')[-1]} {cause['arc']})" if "arc" in cause else "")
                                              for cause in row["causes"] if cause["cause"] != ROUNDING}))
                    if row["check"] and row["check"]["cause"]:
                        check = row["check"]
                        causes = "; ".join(filter(None, [causes, f"{check['kind']} {picoseconds(check['before'])} to "
                                                                  f"{picoseconds(check['after'])}, {check['cause']}"]))
                    lines.append(f"| {row['type']} | {row['startpoint']} | {row['endpoint']} | {row['edge']} | {picoseconds(row['before'])} | "
                                 f"{picoseconds(row['after'])} | {causes} |")
            else:
                lines.append("No worst arrival moved on reading.")
    return lines
