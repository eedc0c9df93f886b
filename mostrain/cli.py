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
NOT_BUILT = {
    "paths": "mostrain:paths",
}
ORDER = ("twins", "measure", "extract", "join", "derate", "devices", "calibrate", "hook", "characterise", "liberty",
         "playback", "capacitance", "audit", "labelled", "report")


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
    step("liberty", "Liberty files from the tables", corners=True, hooks=True)
    step("playback", "each hooked finger's current against its derate", hooks=True)
    step("capacitance", "Cgg, Cgd, Cdd and Css of each hook by AC analysis", cells=False)
    step("audit", "each hooked arc's delay change against its derate", hooks=True)
    step("labelled", "labelled fingers against the measurement, and the arcs of the labelled asymmetric finger re-simulated",
         cells=False, hooks=True)
    step("report", "the delay change of each hook against nominal per arc and corner", hooks=True)
    step("summary", "kit medians, arc errors, transients per entry and job times of the nominal cells, read after sign-off")
    for name in NOT_BUILT:
        step(name, f"{name} (not built yet)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        kit = kits.load(arguments.cells_file)
        if arguments.step in NOT_BUILT:
            raise Failure(f"step {arguments.step} is not built yet; it stands in signoff/pending as {NOT_BUILT[arguments.step]}")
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
        self.hooks = getattr(arguments, "hook", None) or list(HOOKS)
        self.corner_names = getattr(arguments, "corner", None)
        self.sample = arguments.sample
        self.checks = getattr(arguments, "checks", True)

    def cells(self, kind=None):
        """The cells of a step: every cell, or those that this release characterises or hooks, narrowed by --cell."""
        hooked = self.kit.sample if self.sample else self.kit.hooked
        every = list({None: self.kit.cells, "characterised": self.kit.characterised, "hooked": hooked}[kind])
        if not self.chosen:
            return every
        outside = [name for name in self.chosen if name not in every]
        if outside:
            print(f"{', '.join(outside)}: not {kind} in this release ({kind}: {', '.join(every)}), so left out here", flush=True)
        return [name for name in self.chosen if name in every]

    def corners(self, library):
        known = kits.corners(library.name)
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
                label = futures[future]
                try:
                    said = future.result()
                    print(f"{title} {label}: {said}", flush=True)
                except Failure as error:
                    failures.append(f"{title} {label}: {error}")
                    print(f"{title} {label}: FAILED: {error}", flush=True)
                except Exception as error:
                    failures.append(f"{title} {label}: crashed with {type(error).__name__}: {error}")
                    print(f"{title} {label}: CRASHED:", flush=True)
                    traceback.print_exception(error)
        if failures:
            raise Failure(failures[0] + (f" (and {len(failures) - 1} more failures)" if len(failures) > 1 else ""))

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
        from mostrain import characterise, states

        # A hooked cell runs nominal and its hooks side by side, so they share index values. The jobs with the most
        # variants and side states go first, which keeps the pool busy to the end.
        hooked = set(self.cells("hooked"))
        work, size = [], {}
        for library in self.libraries:
            for cell in self.cells("characterised"):
                variants = [hook for hook in self.hooks if hook == "nominal" or cell in hooked]
                if variants:
                    label = f"{library.name} {cell} {'+'.join(variants)}"
                    size[label] = (len(variants), len(states.sensitisations(self.kit.cell(cell))))
                    work.append((label, characterise.characterise,
                                 (self.kit, library, cell, variants, self.corners(library), self.build, self.checks)))
        work.sort(key=lambda item: size[item[0]], reverse=True)
        self.parallel("characterise", work)

    def hooked(self, step):
        """The hooks other than nominal that were asked for; a step that judges hooks says so when there are none."""
        found = [hook for hook in self.hooks if hook != "nominal"]
        if not found:
            print(f"{step}: no hook other than nominal was asked for, so there is nothing to judge", flush=True)
        return found

    def playback(self):
        from mostrain import playback
        if hooks := self.hooked("playback"):
            playback.run(self.kit, self.libraries, self.cells("hooked"), hooks, self.build)

    def capacitance(self):
        from mostrain import capacitance
        capacitance.run(self.kit, self.build)

    def report(self):
        from mostrain import report
        if hooks := self.hooked("report"):
            report.run(self.kit, self.libraries, self.cells("hooked"), self.build, hooks)

    def summary(self):
        from mostrain import summary
        summary.run(self.kit, self.libraries, self.cells("characterised"), self.build)

    def audit(self):
        from mostrain import audit
        if hooks := self.hooked("audit"):
            audit.run(self.kit, self.libraries, self.cells("hooked"), hooks, self.build)

    def labelled(self):
        from mostrain import labelled
        labelled.run(self.kit, self.libraries, [hook for hook in self.hooks if hook != "nominal"], self.build)

    def liberty(self):
        from mostrain import liberty
        for library in self.libraries:
            for hook in self.hooks:
                for corner in self.corners(library):
                    cells = self.cells("characterised" if hook == "nominal" else "hooked")
                    path, kept, left = liberty.write(self.kit, library, hook, corner, self.build, cells)
                    print(f"liberty {library.name} {hook} {corner.name}: {path} ({', '.join(kept)})", flush=True)
                    for cell in left:
                        print(f"liberty {library.name} {hook} {corner.name}: left out {cell}", flush=True)
