import argparse
import concurrent.futures
import json
import time
from pathlib import Path

from mostrain import characterise, conventions, files, sequential, spice
from mostrain import kit as kits

# The settings of the constraint runs that the study compares: the largest time step and reltol. The reference is the
# finest, and a setting is fit when every answer lies within the bisection's last interval of the reference's.
REFERENCE = ("reference", 1e-12, 1e-6)
CANDIDATES = (("step 100 ps", 100e-12, 1e-5), ("step 20 ps", 20e-12, 1e-5), ("step 20 ps, reltol 1e-4", 20e-12, 1e-4),
              ("step 50 ps, reltol 1e-4", 50e-12, 1e-4))
CELL = "dfrtp_1"


def answers(library_name, corner_name, setting, build, folder):
    """The bisection answers at the corners of every constraint table of nominal dfrtp_1, and the seconds per run."""
    name, step, tolerance = setting
    kit = kits.load()
    library = kit.library(library_name)
    corner = kits.corners(library_name)[corner_name]
    spec = kit.cell(CELL)
    netlist, ports, deck = characterise.variant_deck(library, spec, "nominal", corner, build)
    nets = characterise.internal_nets(netlist, library.full(CELL), ports)
    began = time.monotonic()
    with spice.Session(Path(folder) / name.replace(" ", "_").replace(",", ""), deck) as session:
        job = characterise.Job(session, spec, conventions.read(library), corner, kit.grid, kits.arc_bound(library_name), nets=nets)
        job.stored = sequential.Stored(job).prepare()
        constraints = sequential.Constraints(job, kit.grid["lightest_pf"] * 1e-12, step, tolerance, corners=True)
        constraints.run()
    seconds = time.monotonic() - began
    slews = constraints.slews
    found = {"/".join(str(part) for part in (*key[1], slews.index(key[3]), 0 if key[4] is None else slews.index(key[4]), key[2])):
             bisection.passing for key, bisection in constraints.solved.items()}
    return {"setting": name, "step": step, "reltol": tolerance, "answers": found, "runs": constraints.runs,
            "seconds_per_run": seconds / constraints.runs}


def study(library_name, corner_name, build, folder, jobs):
    settings = (REFERENCE, *CANDIDATES)
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(answers, *zip(*[(library_name, corner_name, setting, build, folder) for setting in settings])))
    return results


def judged(results):
    """Each candidate's largest distance from the reference, and how many answers lie beyond the last interval."""
    reference = results[0]["answers"]
    interval = (sequential.BRACKET[1] - sequential.BRACKET[0]) / 2 ** sequential.HALVINGS
    rows = []
    for result in results[1:]:
        distances = {key: abs(value - reference[key]) for key, value in result["answers"].items()}
        worst = max(distances, key=distances.get)
        rows.append({"setting": result["setting"], "largest": distances[worst], "where": worst,
                     "beyond": sum(1 for value in distances.values() if value > interval * (1 + 1e-9)),
                     "entries": len(distances), "seconds_per_run": result["seconds_per_run"],
                     "fit": all(value <= interval * (1 + 1e-9) for value in distances.values())})
    return rows, interval


def report(library_name, corner_name, results, path):
    rows, interval = judged(results)
    lines = [f"# Time step of the constraint runs of {CELL}", "",
             f"Written by `python -m mostrain.sequential_study`{files.revision()} for {library_name} {corner_name}, nominal. Generated; "
             "do not edit.", "",
             f"Every constraint table's corner entries (pulse widths at both ends of their axis, each side state) were bisected "
             f"under each setting, {results[0]['runs']} runs a setting. The reference runs at a largest step of "
             f"{REFERENCE[1] * 1e12:g} ps with reltol {REFERENCE[2]:g}. A setting is fit when every answer lies within the "
             f"bisection's last interval, {interval * 1e12:.3f} ps, of the reference's.", "",
             "| setting | largest step (ps) | reltol | largest distance (ps) | where | beyond the interval | fit | seconds a run |",
             "|---|---:|---:|---:|---|---:|---|---:|"]
    for row, result in zip(rows, results[1:]):
        lines.append(f"| {row['setting']} | {result['step'] * 1e12:g} | {result['reltol']:g} | {row['largest'] * 1e12:.3f} | {row['where']} | "
                     f"{row['beyond']} of {row['entries']} | {'yes' if row['fit'] else 'no'} | {row['seconds_per_run']:.3f} |")
    lines += ["", f"The reference took {results[0]['seconds_per_run']:.3f} s a run. Runs shared the machine, so the seconds "
                  "compare settings only roughly.", "",
              "| entry | " + " | ".join(result["setting"] for result in results) + " |",
              "|---|" + "---:|" * len(results)]
    for key in results[0]["answers"]:
        lines.append(f"| {key} | " + " | ".join(f"{result['answers'][key] * 1e12:.3f}" for result in results) + " |")
    files.replace(path, "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mostrain.sequential_study")
    parser.add_argument("--library", default="hd")
    parser.add_argument("--corner", default="tt_025")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=len(CANDIDATES) + 1)
    parser.add_argument("--output", default=None)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.build, "work", "sequential_study", arguments.library, arguments.corner)
    results = study(arguments.library, arguments.corner, arguments.build, folder, arguments.jobs)
    files.replace(folder / "answers.json", json.dumps(results, indent=1) + "\n")
    report(arguments.library, arguments.corner, results,
           arguments.output or Path("reports", f"sequential_step_{arguments.library}_{arguments.corner}.md"))


if __name__ == "__main__":
    main()
