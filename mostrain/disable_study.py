import argparse
import json
from pathlib import Path

from mostrain import characterise, conventions, disable, files, logic, spice, states
from mostrain import kit as kits

# The shares of the driver's current before the edge at which a disable is taken to have ended, and the levels at
# which the output is held, as shares of the swing from the rail that the driver held it at.
SHARES = (0.1, 0.5, 0.9)
LEVELS = (0.1, 0.5, 0.9)
CELL = "einvp_2"
CORNER = "tt_025"


class Held(characterise.Job):
    """A job whose disables hold the output at a given share of the swing from the driven rail."""

    def __init__(self, *arguments, level, share, **keywords):
        super().__init__(*arguments, **keywords)
        self.level, self.share = level, share

    def held(self, output_edge):
        # a disable's rise lets go of a low output
        return self.vdd * (self.level if output_edge == "rise" else 1 - self.level)


def kit_tables(library, corner):
    """The kit's disable tables of the cell by output edge, in seconds and farads."""
    spec, full = kits.load().cell(CELL), library.full(CELL)
    path = library.liberty_path(library.shipped[corner.name])
    shipped_library, cell = disable.shipped_cell(path, full)
    output, off = next(iter(spec.three_state.items()))
    (related,) = sorted(logic.Expression(off).names())
    return disable.read_group(shipped_library, cell, f"{path} {full}", output, related)


def delays(library_name, build, folder):
    """The disable delay of each output edge at the kit's first, middle and last slew into the lightest load, for every
    share and level, beside the kit's figure at that slew and its lightest load."""
    kit = kits.load()
    library = kit.library(library_name)
    corner = kits.corners(library_name)[CORNER]
    spec = kit.cell(CELL)
    shipped = kit_tables(library, corner)
    load = kit.grid["lightest_pf"] * 1e-12
    rows = []
    with spice.Session(Path(folder, library_name), characterise.variant_deck(library, spec, "nominal", corner, build)[2]) as session:
        for level in LEVELS:
            for share in SHARES:
                job = Held(session, spec, conventions.read(library), corner, kit.grid, kits.arc_bound(library_name), level=level, share=share)
                members = [member for member in job.sensitisations if member.kind == states.DISABLE]
                for edge in states.EDGES:
                    making = [member for member in members if edge in member.edges]
                    slews, _, values = shipped[edge]
                    for at in (0, len(slews) // 2, len(slews) - 1):
                        job.simulate([(member, edge, slews[at], load) for member in making], "study")
                        delay = max(job.value(member, edge, "delay", slews[at], load) for member in making)
                        rows.append({"edge": edge, "slew": slews[at], "level": level, "share": share, "delay": delay, "kit": values[at][0]})
    return {"library": library_name, "corner": CORNER, "load": load, "rows": rows}


def report(results, path):
    stated = (0.5, characterise.SHARE)
    lines = [f"# The disable definition of {CELL}", "",
             f"Written by `python -m mostrain.disable_study`{files.revision()}, nominal at {CORNER}. Generated; do not edit.", "",
             "A disable holds the output at a level through a stiff source and runs from the enable pin at its input threshold to the "
             "last time the driver's current into the output falls to a share of its value before the edge. The study runs each "
             "output edge at the kit's first, middle and last slew into the lightest load, with the output held at 10, 50 and 90 % "
             "of the swing from the rail that the driver held it at, and the delay taken at 10, 50 and 90 % of the current. The "
             "kit's figure is its table at the same slew and its lightest load. The stated definition holds the output at the "
             f"output threshold (50 %) and takes {characterise.SHARE * 100:g} % of the current.", ""]
    for result in results:
        lines += [f"## {result['library']}", "",
                  "| edge | slew (ps) | held at | " + " | ".join(f"{share * 100:g} % of the current (ps)" for share in SHARES) + " | kit (ps) |",
                  "|---|---:|---:|" + "---:|" * (len(SHARES) + 1)]
        table = {(row["edge"], row["slew"], row["level"], row["share"]): row for row in result["rows"]}
        for edge in states.EDGES:
            slews = sorted({row["slew"] for row in result["rows"] if row["edge"] == edge})
            for slew in slews:
                for level in LEVELS:
                    figures = [table[(edge, slew, level, share)]["delay"] * 1e12 for share in SHARES]
                    kit = table[(edge, slew, level, SHARES[0])]["kit"] * 1e12
                    lines.append(f"| {edge} | {slew * 1e12:.4g} | {level * 100:g} % | " + " | ".join(f"{value:.2f}" for value in figures)
                                 + f" | {kit:.2f} |")
        negative = {share: sum(1 for row in result["rows"] if row["share"] == share and row["delay"] < 0) for share in SHARES}
        spread = max(max(table[(edge, slew, level, stated[1])]["delay"] for level in LEVELS)
                     - min(table[(edge, slew, level, stated[1])]["delay"] for level in LEVELS)
                     for edge, slew in {(row["edge"], row["slew"]) for row in result["rows"]})
        count = len(result["rows"]) // len(SHARES)
        lines += ["", "Negative delays, of " + f"{count} a share: " + ", ".join(f"{negative[share]} at {share * 100:g} %" for share in SHARES)
                  + f". At the stated share the held level moves a delay by up to {spread * 1e12:.1f} ps.", ""]
    rows = [row for result in results for row in result["rows"]]
    stated_rows = [row for row in rows if row["share"] == stated[1]]
    earliest = min(rows, key=lambda row: row["delay"])
    lines += ["## Choice", "",
              "A figure that times the driver turning off must end where the driver has let go, not where it has begun to. TE "
              "drives the enable device of the pull-down directly, so at slow slews the current of a rise starts to fall well "
              "before TE reaches its input threshold, and a figure taken early in that fall comes out negative. The earliest "
              f"figure of the study is {earliest['delay'] * 1e12:.1f} ps, at {earliest['share'] * 100:g} % of the current "
              f"({earliest['edge']}, slew {earliest['slew'] * 1e12:.4g} ps, held at {earliest['level'] * 100:g} %). "
              + (f"At {stated[1] * 100:g} % of the current every figure of the study is positive. "
                 if all(row["delay"] > 0 for row in stated_rows) else
                 f"At {stated[1] * 100:g} % of the current some figures are negative too. ")
              + "The output is held at the output threshold, where the cell's other arcs are timed. Held near the rail that the "
              "driver held it at, the driver works in its linear region and its current falls later at slow slews.", ""]
    files.replace(path, "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mostrain.disable_study")
    parser.add_argument("--library", action="append")
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", default=Path("reports", "disable_definition.md"), type=Path)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.build, "work", "disable_study")
    results = [delays(name, arguments.build, folder) for name in (arguments.library or ("hd", "hdll"))]
    files.replace(folder / "delays.json", json.dumps(results, indent=1) + "\n")
    report(results, arguments.output)


if __name__ == "__main__":
    main()
