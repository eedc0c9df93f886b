import concurrent.futures
import dataclasses
import json
import re
import time as clock
from pathlib import Path

from mostrain import characterise, conventions as conventions_module, disable, files, liberty, spice
from mostrain.errors import Failure
from mostrain.paths import compare, deck, map as mapping, sdf, time

DESIGNS = files.ROOT / "designs" / "designs.toml"


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    top: str
    verilog: tuple
    constraints: Path
    cells: tuple
    clock: str
    mapping: str


def designs(path=DESIGNS):
    table = files.toml(path, "design table")
    try:
        return [Design(name, entry["top"], tuple(files.ROOT / "designs" / one for one in entry["verilog"]),
                       files.ROOT / "designs" / entry["constraints"], tuple(entry["cells"]), entry["clock"],
                       entry["mapping"])
                for name, entry in table.items()]
    except (KeyError, TypeError) as error:
        raise Failure(f"{path} lacks or misstates {error}") from None


def folder(build, hook, corner, library, design):
    return Path(build, "paths", hook, corner.name, library.name, design.name)


def written_cells(kit, library, hook, corner, build):
    """The cells that the written library holds, with their netlists and tables."""
    found = {}
    for name in kit.characterised:
        tables_path = characterise.table_path(build, library, hook, corner, name)
        if not tables_path.is_file():
            continue
        spec = kit.cell(name)
        full = library.full(name)
        netlist = characterise.netlist_path(build, library, hook, name)
        try:
            tables = json.loads(tables_path.read_text())
        except ValueError as error:
            raise Failure(f"{tables_path} cannot be read: {error}") from None
        found[full] = deck.Cell(full, netlist, characterise.subckt_ports(netlist, full), tuple(spec.inputs), tuple(spec.outputs), tables,
                                dict(spec.three_state))
    return found


def stubs(cells, path):
    """A subcircuit file for write_path_spice with each cell's own .subckt line and nothing inside."""
    path.write_text("".join(f".subckt {cell.full} {' '.join(cell.ports)}\n.ends\n\n" for cell in cells.values()))
    return path


def enable_stage(stage, cells):
    return deck.enables(cells[stage.cell], stage)


def prepare(kit, library, hook, corner, design, build):
    """Map and time one design on one written library: every path with its deck, ready for ngspice, and the SDF read
    back."""
    own = folder(build, hook, corner, library, design)
    own.mkdir(parents=True, exist_ok=True)
    written = liberty.target(build, library, hook, corner)
    if not written.is_file():
        raise Failure(f"{written} is missing; run mostrain liberty first")
    mapped = mapping.map_design(design, written, library, own)
    read_back = sdf.compare(written, mapped, design.top, design.constraints, design.clock, time.PATHS, own / "sdf")
    jobs = decks(kit, library, hook, corner, build, mapped, design, own)
    return jobs, read_back


def decks(kit, library, hook, corner, build, netlist, design, own):
    """The worst paths of a netlist on one written library, each with its deck and OpenSTA's figures."""
    where = f"{library.name} {hook} {corner.name} {design.name}"
    written = liberty.target(build, library, hook, corner)
    for old in own.glob("opensta_*"):
        old.unlink()
    cells = written_cells(kit, library, hook, corner, build)
    if not cells:
        raise Failure(f"no tables of {library.name} {hook} {corner.name} under {build}")
    first = next(iter(cells.values()))
    units = (first.tables["conventions"]["time"], first.tables["conventions"]["capacitance"])
    reading = conventions_module.Conventions(**first.tables["conventions"])

    # the worst paths to distinct endpoints
    found = time.run(written, netlist, design.top, design.constraints, [f"worst {design.clock} {time.PATHS}"], own, "worst")
    paths = time.paths(found["worst"], units, f"{own / 'worst.log'}")

    # each stage's arc, each net of each path and OpenSTA's deck
    stub_file = stubs(cells, own / "stubs.sp")
    requests = []
    for number, path in enumerate(paths, 1):
        for index, stage in enumerate(path.stages, 1):
            requests.append(f"stage {number}.{index} {time.tcl_word(stage.instance + '/' + stage.input)} "
                            f"{time.tcl_word(stage.instance + '/' + stage.output)}")
            requests.append(f"net {number}.{index} {time.tcl_word(stage.instance + '/' + stage.output)}")
        if path.points[0].port:
            requests.append(f"net {number}.0 {time.tcl_word(path.points[0].pin)}")
        # write_path_spice stops with a segmentation fault on a path through einvp_2 TE to Z, so such a path is
        # decked from OpenSTA's stage list alone
        if not any(enable_stage(stage, cells) for stage in path.stages):
            arguments = " ".join(time.tcl_word(word) for word in path.arguments())
            requests.append(f"deck {number} {{{arguments}}} {time.tcl_word(str((own / f'opensta_{number}').resolve()))} "
                            f"{time.tcl_word(str(stub_file.resolve()))}")
    found = time.run(written, netlist, design.top, design.constraints, requests, own, "stages")

    # the kit's own library on the same netlist, where the kit ships one at this corner
    kit_arrivals = [None] * len(paths)
    if corner.name in library.shipped:
        shipped = library.liberty_path(library.shipped[corner.name])
        timed = time.run(shipped, netlist, design.top, design.constraints,
                         [f"timed {number} {{{' '.join(time.tcl_word(word) for word in path.arguments())}}}"
                          for number, path in enumerate(paths, 1)], own, "kit")
        for number, path in enumerate(paths, 1):
            again = time.paths(timed[f"timed {number}"], units, f"{own / 'kit.log'} path {number}")
            kit_arrivals[number - 1] = again[0].delay

    # own capacitance of each three-state output, which OpenSTA adds to the load on its net (design review RD5)
    z_capacitance = {}
    for full, cell in cells.items():
        for output, enable in cell.three_state.items():
            related = re.findall(r"[A-Za-z_]\w*", enable)
            if len(related) != 1:
                raise Failure(f"{full}: the three-state function {enable!r} of {output} names other than one pin")
            z_capacitance[(full, output)] = disable.read_cell(written, full, output, related[0])[1]

    jobs = []
    for number, path in enumerate(paths, 1):
        nets = {}
        for index, stage in enumerate(path.stages, 1):
            stage.dcalc = time.dcalc(found[f"stage {number}.{index}"], stage.input_edge, stage.output_edge, units,
                                     f"{own / 'stages.log'} stage {number}.{index}")
            nets[f"{stage.instance}/{stage.output}"] = time.net_pins(found[f"net {number}.{index}"], units[1], f"{own / 'stages.log'} net {number}.{index}")
        if path.points[0].port:
            nets[path.points[0].pin] = time.net_pins(found[f"net {number}.0"], units[1], f"{own / 'stages.log'} net {number}.0")
        # write_path_spice adds the number of the path within its call to the file name
        opensta_deck = own / f"opensta_{number}_1.sp"
        if not any(enable_stage(stage, cells) for stage in path.stages):
            listed = [(instance, gate_from, gate_to) for instance, _, gate_from, gate_to in deck.written_stages(opensta_deck)]
            expected = [(stage.instance, stage.input, stage.output) for stage in path.stages]
            if listed != expected:
                raise Failure(f"{opensta_deck}: its stages {listed} are not OpenSTA's report {expected}")
        text, control, meta = deck.deck(path, nets, cells, reading, corner, library, hook, z_capacitance=z_capacitance)
        jobs.append({"where": f"{where} path {number}", "folder": own / f"path_{number}", "path": path, "deck": text, "control": control,
                     "meta": meta, "kit": kit_arrivals[number - 1], "number": number})
    return jobs


def simulate(job):
    started = clock.monotonic()
    with spice.Session(job["folder"], job["deck"]) as session:
        values = session.send(job["control"])
    figures = compare.result(job["path"], values, job["meta"], job["kit"], job["where"])
    figures["seconds"] = clock.monotonic() - started
    figures["number"] = job["number"]
    return figures


def libraries_written(kit, libraries, corners, build, hooks):
    """(library, hook, corner, path, cell names) of every written library."""
    found = []
    for library in libraries:
        for hook in hooks:
            for corner in corners(library):
                path = liberty.target(build, library, hook, corner)
                if path.is_file():
                    found.append((library, hook, corner, path, set(mapping.read_library(path))))
    return found


def run(kit, libraries, corners, build, jobs=1, hooks=("nominal", "mulu0", "delvto", "idmult")):
    """Map both designs onto every written library that holds their cells, and time the nominal ones in OpenSTA and ngspice."""
    written = libraries_written(kit, libraries, corners, build, hooks)
    if not written:
        raise Failure(f"no written library under {Path(build, 'lib')}; run mostrain liberty first")
    work, mapped = [], []
    for library, hook, corner, path, names in written:
        for design in designs():
            if not {library.full(cell) for cell in design.cells} <= names:
                continue
            if hook == "nominal":
                work.append((library, hook, corner, design))
            else:
                mapped.append((library, hook, corner, design))
    if not work and not mapped:
        raise Failure("no written library holds the cells of a design")

    # hooked libraries are mapped and their SDF read back here, and their paths are timed by the next release's path step
    def read_hooked(item):
        library, hook, corner, design = item
        own = folder(build, hook, corner, library, design)
        written = liberty.target(build, library, hook, corner)
        netlist = mapping.map_design(design, written, library, own)
        read_back = sdf.compare(written, netlist, design.top, design.constraints, design.clock, time.PATHS, own / "sdf")
        return {"library": library.name, "hook": hook, "corner": corner.name, "design": design.name, "sdf": read_back}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        hooked = list(pool.map(read_hooked, mapped))
        prepared = list(pool.map(lambda item: prepare(kit, *item, build), work))
        decks = [job for jobs_of_one, _ in prepared for job in jobs_of_one]
        results = list(pool.map(simulate, decks))

    # results per design and library
    table, at = [], 0
    for (library, hook, corner, design), (jobs_of_one, read_back) in zip(work, prepared):
        chunk = results[at:at + len(jobs_of_one)]
        at += len(jobs_of_one)
        table.append({"library": library.name, "hook": hook, "corner": corner.name, "design": design.name,
                      "kit": corner.name in library.shipped, "paths": chunk, "sdf": read_back})
    summary = {"revision": files.revision(), "paths_per_design": time.PATHS, "mapped_hooked": len(mapped), "results": table,
               "hooked": hooked}
    files.replace(Path(build, "paths", "paths.json"), json.dumps(summary, indent=1) + "\n")
    report_path = Path(build, "report", "paths.md")
    report_path.parent.mkdir(parents=True, exist_ok=True)
    files.replace(report_path, "\n".join(compare.report(summary)) + "\n")
    missed = [f"{one['library']} {one['corner']} {one['design']} {line}" for one in table for line in compare.failures(one["paths"])]
    for line in missed:
        print(f"paths: MISS {line}", flush=True)
    if missed:
        raise Failure(f"{len(missed)} paths or stages alone miss their bound, first {missed[0]}")
    return f"{len(results)} paths of {len(work)} libraries and designs within their bounds, {len(mapped)} hooked mappings; {report_path}"
