import argparse
import concurrent.futures
import os
import sys
import time
import traceback
from pathlib import Path

from mostrain import kit as kits
from mostrain.errors import Failure

HOOKS = ("nominal", "mulu0", "delvto", "idmult")
# milliseconds per transient of each variant alone on one core (reports/timing.md, Jobs), which rank the jobs
COST = {"nominal": 48, "mulu0": 51, "delvto": 51, "idmult": 70}
# transients of arcs, checks and pins per side state of hd dfrtp_1 at tt_025, 470 for six states (reports/timing.md, Jobs)
TRANSIENTS_PER_STATE = 80
ORDER = ("twins", "measure", "extract", "join", "derate", "devices", "calibrate", "hook", "characterise", "liberty", "disable",
         "constraints", "playback", "capacitance", "stress", "audit", "labelled", "paths", "report")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mostrain", description="Layout-dependent PMOS derates carried into NLDM Liberty.")
    parser.add_argument("--build", default="build", type=Path, help="the build folder (default: build)")
    parser.add_argument("--cells-file", default=kits.CELLS, type=Path, help="the cell table (default: cells.toml)")
    parser.add_argument("--sample", action="store_true", help="the CI sample: hook only the cells that the cell table's [sample] names")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="parallel jobs (default: all cores)")
    steps = parser.add_subparsers(dest="step", required=True, metavar="STEP")

    def step(name, text, cells=True, corners=False, hooks=False):
        one = steps.add_parser(name, help=text, description=text)
        one.add_argument("--library", action="append", help="hd or hdll (default: both)")
        if cells:
            one.add_argument("--cell", action="append", help="a cell's short name, such as inv_8 (default: the step's cells)")
        if corners:
            one.add_argument("--corner", action="append", help="a corner, such as tt_025 (default: all four)")
        if hooks:
            one.add_argument("--hook", action="append", choices=HOOKS, help="default: all four")
        return one

    step("run", "every built step in order", corners=True, hooks=True)
    step("twins", "check that each cell is in both kits", cells=False)
    steps.add_parser("pending", help="print the open items, and fail if an accuracy gate stands among them")
    step("measure", "fingers, LOD and well distance from the kit GDS (KLayout)")
    step("extract", "C-only netlists from the kit GDS (Magic)")
    step("join", "each finger to its extracted device")
    step("size", "size K of the derate model on the fingers of all twelve cells and write it into models/derate.toml", cells=False)
    step("derate", "per-finger derates and their histograms")
    step("devices", "hooked copies of the kit's device subcircuits", cells=False)
    step("calibrate", "mulu0 and added delvto per finger at the calibration point; --cell calibrates only its fingers again")
    step("hook", "the nominal and hooked netlists of each cell")
    characterise = step("characterise", "NLDM tables by ngspice", corners=True, hooks=True)
    characterise.add_argument("--no-checks", dest="checks", action="store_false",
                              help="leave out the centre and edge checks of hooks run alone on the nominal index values, as the fault "
                                   "rebuilds do; such tables are not written to Liberty")
    characterise.add_argument("--entries", choices=("audit", "labelled"),
                              help="with --no-checks, run only the entries that the derate audit or the labelled-arc check reads, as "
                                   "the fault rebuilds do")
    step("liberty", "Liberty files from the tables", corners=True, hooks=True)
    step("disable", "three-state disable tables against direct runs, and the output's capacitance with the driver off against a "
                    "second simulation", corners=True, hooks=True)
    step("constraints", "the setup and hold of each flip-flop's data pin at grid entries, and every constraint and pulse-width "
                        "table between its points, against a sweep or a bisection of the separation in a second simulation, "
                        "nominal at tt_025 unless a hook or corner is given", corners=True, hooks=True)
    step("playback", "each hooked finger's current against its derate", hooks=True)
    step("capacitance", "Cgg, Cgd, Cdd and Css of each hook by AC analysis", cells=False)
    step("stress", "the LOD and well-proximity parameters of each model bin in use, read by ngspice", cells=False)
    step("audit", "each hooked arc's delay change against its derate", hooks=True)
    step("labelled", "labelled fingers against the measurement, and the arcs of the labelled asymmetric finger re-simulated",
         cells=False, hooks=True)
    step("paths", "both designs mapped onto every written library that holds their cells, and the worst paths of each nominal "
                  "library timed by OpenSTA and ngspice", cells=False, corners=True, hooks=True)
    step("report", "the delay change of each hook against nominal per arc and corner", hooks=True)
    step("summary", "kit medians, arc errors, transients per entry and job times of the nominal cells, read after sign-off")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        kit = kits.load(arguments.cells_file)
        if arguments.step == "pending":
            show_pending()
        else:
            Flow(kit, arguments).run(arguments.step)
    except Failure as error:
        print(f"mostrain: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("mostrain: interrupted", file=sys.stderr)
        return 130
    print(f"mostrain {arguments.step}: done in {time.monotonic() - started:.1f} s", flush=True)
    return 0


def cost(cell, variants, settings):
    """The rank of a job: its side states, and for a flip-flop its constraint runs on the first grid counted as side
    states, times the cost of a transient of each variant."""
    from mostrain import sequential, states

    arcs = len(states.sensitisations(cell))
    if cell.ff:
        arcs += sequential.runs(cell, settings) / TRANSIENTS_PER_STATE
    return arcs * sum(COST[variant] for variant in variants)


def chosen_entries(name):
    """The name and the entry picker of a check whose entries a fault rebuild runs alone."""
    from mostrain import audit, labelled

    return name, {"audit": audit.entries, "labelled": labelled.entries}[name]


def show_pending():
    from mostrain import pending

    found = pending.rows()
    width = max((len(key) for key, _ in found), default=0)
    for key, reason in found:
        print(f"{key:<{width}}  {reason}")
    print(f"pending: {len(found)} open items")


class Flow:
    def __init__(self, kit, arguments):
        self.kit = kit
        self.build = arguments.build
        self.jobs = max(1, arguments.jobs or 1)
        self.libraries = [kit.library(name) for name in (arguments.library or kit.libraries)]
        self.chosen = getattr(arguments, "cell", None)
        for name in self.chosen or ():
            kit.cell(name)
        self.asked_hooks = getattr(arguments, "hook", None)
        self.hooks = self.asked_hooks or list(HOOKS)
        self.corner_names = getattr(arguments, "corner", None)
        self.sample = arguments.sample
        self.checks = getattr(arguments, "checks", True)
        self.entries = getattr(arguments, "entries", None)

    def cells(self, kind=None, library=None):
        """The cells of a step: every cell, or those of a library that this release (or its CI sample) characterises or
        hooks, narrowed by --cell."""
        every = list(self.kit.cells) if kind is None else self.kit.chosen(kind, library.name, self.sample)
        if not self.chosen:
            return every
        outside = [name for name in self.chosen if name not in every]
        if outside:
            where = f" in {library.name}" if library else ""
            print(f"{', '.join(outside)}: not {kind}{where} in this release ({kind}: {', '.join(every) or 'none'}), so left out here",
                  flush=True)
        return [name for name in self.chosen if name in every]

    def per_library(self, kind):
        return {library.name: self.cells(kind, library) for library in self.libraries}

    def corners(self, library):
        known = self.kit.corners(library.name, self.sample)
        for name in self.corner_names or ():
            if name not in known:
                raise Failure(f"unknown corner {name} (known: {', '.join(known)})")
        return [known[name] for name in (self.corner_names or known)]

    def run(self, step):
        for name in ORDER if step == "run" else [step]:
            began = time.monotonic()
            getattr(self, name)()
            print(f"{name}: {time.monotonic() - began:.1f} s", flush=True)

    def parallel(self, title, work):
        """Run (label, function, arguments) items on the pool. Every item runs; the first failure is raised after all end."""
        failures = []
        with concurrent.futures.ProcessPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(function, *arguments): label for label, function, arguments in work}
            for future in concurrent.futures.as_completed(futures):
                failure = self.reported(title, futures[future], future)
                if failure:
                    failures.append(failure)
        if failures:
            raise Failure(failures[0] + (f" (and {len(failures) - 1} more failures)" if len(failures) > 1 else ""))

    @staticmethod
    def reported(title, label, future):
        """Print what an ended item said, and return its failure, if any."""
        try:
            said = future.result()
        except Failure as error:
            print(f"{title} {label}: FAILED: {error}", flush=True)
            return f"{title} {label}: {error}"
        except Exception as error:
            print(f"{title} {label}: CRASHED:", flush=True)
            traceback.print_exception(error)
            return f"{title} {label}: crashed with {type(error).__name__}: {error}"
        print(f"{title} {label}: {said}", flush=True)
        return None

    def twins(self):
        names = kits.twins(self.kit, [library.name for library in self.libraries])
        print(f"twins: {len(names)} cells present in GDS, netlist and Liberty", flush=True)

    def measure(self):
        from mostrain import layout
        self.parallel("measure", [(f"{library.name} {cell}", layout.measure, (self.kit, library, cell, self.build))
                                  for library in self.libraries for cell in self.cells()])

    def extract(self):
        from mostrain import extract
        self.parallel("extract", [(f"{library.name} {cell}", extract.extract, (self.kit, library, cell, self.build))
                                  for library in self.libraries for cell in self.cells()])

    def join(self):
        from mostrain import join
        self.parallel("join", [(f"{library.name} {cell}", join.join, (self.kit, library, cell, self.build))
                               for library in self.libraries for cell in self.cells()])

    def size(self):
        from mostrain import derate
        print(f"size: {derate.size(self.kit, self.build)}", flush=True)

    def derate(self):
        from mostrain import derate
        for library in self.libraries:
            for cell in self.cells():
                print(f"derate {library.name} {cell}: {derate.derate(self.kit, library, cell, self.build)}", flush=True)
                print("\n".join(derate.histogram(derate.read(self.build, library, cell), library.full(cell))), flush=True)
            print(f"derate {library.name}: {derate.picture(self.kit, library, self.build)}", flush=True)

    def devices(self):
        from mostrain import devices
        print(f"devices: {devices.devices(self.kit, self.build)}", flush=True)

    def calibrate(self):
        from mostrain import calibrate
        # narrowed to some cells, as the fault rebuilds are, the ten-percent study is not run again
        cells = self.cells() if self.chosen else None
        self.parallel("calibrate", [(library.name, calibrate.calibrate, (self.kit, library, self.build, cells)) for library in self.libraries]
                      + ([] if cells else [("ten percent", calibrate.ten_percent, (self.kit, self.build))]))

    def hook(self):
        from mostrain import hook
        for library in self.libraries:
            for cell in self.cells():
                print(f"hook {library.name} {cell}: {hook.hook(self.kit, library, cell, self.build)}", flush=True)

    def characterise(self):
        from mostrain import characterise

        # A job is one library, cell and corner. A hooked cell runs nominal and its hooks side by side, so they share
        # index values, and each variant's session counts against -j.
        work = []
        entries = chosen_entries(self.entries) if self.entries else None
        for library in self.libraries:
            hooked = set(self.cells("hooked", library))
            for cell in self.cells("characterised", library):
                variants = [hook for hook in self.hooks if hook == "nominal" or cell in hooked]
                if not variants:
                    continue
                for corner in self.corners(library):
                    label = f"{library.name} {cell} {corner.name} {'+'.join(variants)}"
                    work.append((label, characterise.characterise, (self.kit, library, cell, variants, corner, self.build, self.checks,
                                                                    entries), len(variants), cost(self.kit.cell(cell), variants, self.kit.grid)))
        self.scheduled("characterise", work)

    def scheduled(self, title, work):
        """Run (label, function, arguments, sessions, cost) items in turn, the dearest first, with their sessions counted
        against -j.

        The next item starts whenever a core is free, and takes as many of the free cores as it has sessions; it is told
        how many it has as its last argument, and its sessions share them. Strict order keeps the dearest items from
        waiting behind cheaper ones that would take every core as it frees. Every item runs; the first failure is raised
        after all end."""
        waiting = sorted(work, key=lambda item: -item[4])
        failures, running, free = [], {}, self.jobs
        with concurrent.futures.ProcessPoolExecutor(max_workers=self.jobs) as pool:
            while waiting or running:
                while waiting and free:
                    item = waiting.pop(0)
                    lanes = min(item[3], free)
                    running[pool.submit(item[1], *item[2], lanes)] = (item[0], lanes)
                    free -= lanes
                done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in done:
                    label, lanes = running.pop(future)
                    free += lanes
                    failure = self.reported(title, label, future)
                    if failure:
                        failures.append(failure)
        if failures:
            raise Failure(failures[0] + (f" (and {len(failures) - 1} more failures)" if len(failures) > 1 else ""))

    def hooked(self, step):
        """The hooks other than nominal that were asked for; a step that judges hooks says so when there are none."""
        found = [hook for hook in self.hooks if hook != "nominal"]
        if not found:
            print(f"{step}: no hook other than nominal was asked for, so there is nothing to judge", flush=True)
        return found

    def playback(self):
        from mostrain import playback
        if hooks := self.hooked("playback"):
            playback.run(self.kit, self.libraries, self.per_library("hooked"), hooks, self.build)

    def capacitance(self):
        from mostrain import capacitance
        capacitance.run(self.kit, self.build)

    def disable(self):
        from mostrain import disable
        cells = {(library.name, hook): self.cells("characterised" if hook == "nominal" else "hooked", library)
                 for library in self.libraries for hook in self.hooks}
        print(f"disable: {disable.run(self.kit, self.libraries, cells, self.corners, self.build, self.jobs)}", flush=True)

    def constraints(self):
        from mostrain import constraints

        # each library nominal at tt_025, unless a hook or corner is asked for
        hooks = self.hooks if self.asked_hooks else ["nominal"]
        cells = {(library.name, hook): self.cells("characterised" if hook == "nominal" else "hooked", library)
                 for library in self.libraries for hook in hooks}

        def corners(library):
            return self.corners(library) if self.corner_names else [kits.corners(library.name)[constraints.CORNER]]

        print(f"constraints: {constraints.run(self.kit, self.libraries, cells, corners, self.build, self.jobs)}", flush=True)

    def paths(self):
        from mostrain import paths
        print(f"paths: {paths.run(self.kit, self.libraries, self.corners, self.build, self.jobs, self.hooks)}", flush=True)

    def stress(self):
        from mostrain import stress
        stress.run(self.kit, self.libraries, self.build)

    def report(self):
        from mostrain import report
        if hooks := self.hooked("report"):
            report.run(self.kit, self.libraries, self.per_library("hooked"), self.build, hooks)

    def summary(self):
        from mostrain import summary
        summary.run(self.kit, self.libraries, self.per_library("characterised"), self.build, self.per_library("hooked"))

    def audit(self):
        from mostrain import audit
        if hooks := self.hooked("audit"):
            audit.run(self.kit, self.libraries, self.per_library("hooked"), hooks, self.build)

    def labelled(self):
        from mostrain import labelled
        labelled.run(self.kit, self.libraries, [hook for hook in self.hooks if hook != "nominal"], self.build, jobs=self.jobs)

    def liberty(self):
        from mostrain import liberty
        for library in self.libraries:
            for hook in self.hooks:
                for corner in self.corners(library):
                    cells = self.cells("characterised" if hook == "nominal" else "hooked", library)
                    if not cells:
                        continue
                    path, kept, left = liberty.write(self.kit, library, hook, corner, self.build, cells)
                    print(f"liberty {library.name} {hook} {corner.name}: {path} ({', '.join(kept)})", flush=True)
                    for cell in left:
                        print(f"liberty {library.name} {hook} {corner.name}: left out {cell}", flush=True)
