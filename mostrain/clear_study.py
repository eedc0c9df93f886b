import argparse
import concurrent.futures
import json
from pathlib import Path

from mostrain import characterise, conventions, files, grid, sequential, spice, states
from mostrain import kit as kits

CELL = "dfrtp_1"


def compared(library_name, corner_name, build, folder):
    """Every state of the clear arc at every entry of the nominal clear table, against the state that the table keeps:
    the delay's excess as a share of the arc bound and the transition's difference in per cent."""
    kit = kits.load()
    library = kit.library(library_name)
    corner = kits.corners(library_name)[corner_name]
    spec = kit.cell(CELL)
    bound = kits.arc_bound(library_name)
    path = characterise.table_path(build, library, "nominal", corner, CELL)
    tables = json.loads(path.read_text())
    (arc,) = [arc for arc in tables["arcs"] if arc["timing_type"] == states.CLEAR]
    (kept,) = arc["kept_fall"]
    slews, loads = arc["index"]["fall"]["slews"], arc["index"]["fall"]["loads"]
    netlist, ports, deck = characterise.variant_deck(library, spec, "nominal", corner, build)
    nets = characterise.internal_nets(netlist, library.full(CELL), ports)
    with spice.Session(Path(folder, library_name, corner_name), deck) as session:
        job = characterise.Job(session, spec, conventions.read(library), corner, kit.grid, bound, nets=nets)
        job.stored = sequential.Stored(job).prepare()
        members = [member for member in job.sensitisations if member.kind == states.CLEAR]
        job.simulate([(member, "fall", slew, load) for member in members for slew in slews for load in loads], "clear study")
        (chosen,) = [member for member in members if member.when == kept]
        found = []
        for member in members:
            if member is chosen:
                continue
            entries = []
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    delay, table = (job.value(member, "fall", "delay", slew, load), job.value(chosen, "fall", "delay", slew, load))
                    transition = job.value(member, "fall", "transition", slew, load)
                    kept_transition = job.value(chosen, "fall", "transition", slew, load)
                    entries.append({"slew": slew, "load": load, "delay": delay, "kept_delay": table,
                                    "excess": (delay - table) / max(bound[0] / 100 * abs(table), bound[1]),
                                    "transition": transition, "kept_transition": kept_transition,
                                    "transition_pct": (transition - kept_transition) / kept_transition * 100,
                                    "transition_share": grid.share(transition - kept_transition, kept_transition, bound),
                                    "written": arc["cell_fall"][i][j]})
            found.append({"state": member.when, "entries": entries})
    return {"library": library_name, "corner": corner_name, "kept": kept, "states": found,
            "slews": slews, "loads": loads, "written_off": max(abs(one["written"] - one["kept_delay"]) for one in found[0]["entries"])}


def largest(entries, key, sign=0):
    """The entry whose figure is largest in size, or most positive or most negative for a sign of 1 or -1."""
    return max(entries, key=lambda one: ((one[key] * sign) if sign else abs(one[key]), one["slew"], one["load"]))


def where(entry):
    return f"slew {entry['slew'] * 1e12:.4g} ps, load {entry['load'] * 1e15:.4g} fF"


def report(results, path):
    lines = [f"# The clear arc of {CELL} with the clock high", "",
             f"Written by `python -m mostrain.clear_study`{files.revision()} from the nominal tables of the build. Generated; do not edit.", "",
             "The clear table keeps one side state, the first of the screen, and a job fails when another is slower by more than "
             "half the arc bound at a screening point. The study runs every side state at every entry of the written table and "
             "compares it with the kept state. The excess is the delay's difference as a share of the arc bound, positive where "
             "the state is slower. The transition difference is in per cent of the kept state's transition and as a share of the "
             "arc bound.", "",
             "| library | corner | kept | state | most slower | at | most faster | at | largest transition difference | share of the bound | at |",
             "|---|---|---|---|---:|---|---:|---|---:|---:|---|"]
    for result in results:
        for state in result["states"]:
            slower, faster = largest(state["entries"], "excess", 1), largest(state["entries"], "excess", -1)
            moved = largest(state["entries"], "transition_pct")
            lines.append(f"| {result['library']} | {result['corner']} | {result['kept']} | {state['state']} | {slower['excess']:+.3f} | "
                         f"{where(slower)} | {faster['excess']:+.3f} | {where(faster)} | {moved['transition_pct']:+.2f} % | "
                         f"{moved['transition_share']:.2f} | {where(moved)} |")
    worst = max(abs(result["written_off"]) for result in results)
    lines += ["", f"The kept state's runs here lie within {worst * 1e12:.3f} ps of the written table at every entry.", ""]
    files.replace(path, "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mostrain.clear_study")
    parser.add_argument("--library", action="append")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--output", default=Path("reports", "clear_clock_high.md"), type=Path)
    arguments = parser.parse_args(argv)
    work = [(library, corner) for library in (arguments.library or ("hd", "hdll"))
            for corner in (arguments.corner or kits.corners(library))]
    folder = Path(arguments.build, "work", "clear_study")
    with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
        results = list(pool.map(compared, *zip(*[(library, corner, arguments.build, folder) for library, corner in work])))
    files.replace(folder / "compared.json", json.dumps(results, indent=1) + "\n")
    report(results, arguments.output)


if __name__ == "__main__":
    main()
