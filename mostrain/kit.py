import dataclasses
import gzip
import os
import re
from pathlib import Path

from mostrain import files
from mostrain.errors import Failure

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells.toml"


@dataclasses.dataclass(frozen=True)
class Library:
    name: str
    prefix: str
    gds: str
    netlist: str
    liberty: str
    header: str
    shipped: dict

    def full(self, cell):
        return f"{self.prefix}__{cell}"

    def path(self, template, **fields):
        text = template.format(**fields)
        if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
            raise Failure("PDK_ROOT is not set, so the kit cannot be found")
        return Path(os.path.expandvars(text))

    def gds_path(self):
        return self.path(self.gds)

    def netlist_path(self):
        return self.path(self.netlist)

    def liberty_path(self, kit_corner):
        return self.path(self.liberty, corner=kit_corner)

    def header_path(self):
        return self.liberty_path(self.header)


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    three_state: dict
    clock: str
    ff: dict


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Kit:
    libraries: dict
    cells: dict
    characterised: tuple
    hooked: tuple
    grid: dict
    sample: dict = dataclasses.field(default_factory=dict)
    drift: dict = dataclasses.field(default_factory=dict)
    sample_corners: dict = dataclasses.field(default_factory=dict)

    def library(self, name):
        if name not in self.libraries:
            raise Failure(f"unknown library {name} (known: {', '.join(self.libraries)})")
        return self.libraries[name]

    def cell(self, name):
        if name not in self.cells:
            raise Failure(f"unknown cell {name} (known: {', '.join(self.cells)})")
        return self.cells[name]

    def chosen(self, kind, library, sample=False):
        """The cells of a library that this release characterises or hooks, or those of them in the CI sample."""
        every = {"characterised": self.characterised, "hooked": self.hooked}[kind]
        if not sample:
            return list(every)
        return [name for name in every if name in self.sample.get(kind, {}).get(library, ())]

    def corners(self, library, sample=False):
        """{name: corner} of a library, or of its CI sample, which keeps the corners that the cell table names for it."""
        known = corners(library)
        if not sample or library not in self.sample_corners:
            return known
        return {name: known[name] for name in self.sample_corners[library]}


def listed(names, what):
    """A list of names from the cell table, which TOML could also give as one string."""
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ValueError(f"{what} is not a list of names")
    return tuple(names)


def load(path=CELLS):
    path = Path(path)
    table = files.toml(path, "cell table")
    try:
        libraries = {name: Library(name=name, **entry) for name, entry in table["library"].items()}
        cells = {name: Cell(name=name, inputs=tuple(entry["inputs"]), outputs=dict(entry["outputs"]),
                            three_state=dict(entry.get("three_state", {})), clock=entry.get("clock", ""), ff=dict(entry.get("ff", {})))
                 for name, entry in table["cell"].items()}
        characterised = tuple(table["characterised"])
        hooked = tuple(table["hooked"])
        grid = {key: float(table["grid"][key]) for key in ("fastest_ns", "max_transition_ns", "lightest_pf")}
        grid |= {key: int(table["grid"][key]) for key in ("slews", "loads")}
        sample = {kind: {library: listed(names, f"the sample's {kind} cells of {library}") for library, names in table["sample"][kind].items()}
                  for kind in ("characterised", "hooked")} if "sample" in table else {}
        drift = {key: [float(value) for value in table["drift"][key]] for key in ("slews_ns", "loads_pf")} if "drift" in table else {}
        sample_corners = {library: listed(names, f"the sample's corners of {library}")
                          for library, names in table.get("sample", {}).get("corners", {}).items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise Failure(f"{path} lacks or misstates {error}") from None
    named = [(characterised, cells, "characterised", "is no cell"), (hooked, characterised, "hooked", "is not characterised")]
    for kind, libraries_named in sample.items():
        for library, names in libraries_named.items():
            if library not in libraries:
                raise Failure(f"{path}: the sample's {kind} cells name library {library}, which the cell table lacks")
            named.append((names, {"characterised": characterised, "hooked": hooked}[kind], f"the sample's {kind} cells of {library}",
                           f"is not {kind}"))
    for names, within, label, reason in named:
        for name in names:
            if name not in within:
                raise Failure(f"{path}: {label} names {name}, which {reason}")
    for library, names in sample_corners.items():
        if library not in libraries:
            raise Failure(f"{path}: the sample's corners name library {library}, which the cell table lacks")
        unknown = [name for name in names if name not in corners(library)]
        if unknown or not names:
            raise Failure(f"{path}: the sample's corners of {library} name {', '.join(unknown) or 'none'}, not corners of its locked limits")
    return Kit(libraries, cells, characterised, hooked, grid, sample, drift, sample_corners)


def locked(library, root=ROOT):
    """The locked limits file of this library's sign-off."""
    path = Path(root, "signoff", f"{library}.limits.toml")
    return path, files.toml(path, f"the locked limits of library {library},")


def corners(library, root=ROOT):
    path, table = locked(library, root)
    try:
        return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in table["corner"]}
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"{path} does not state its corners: {error}") from None


def arc_bound(library, root=ROOT):
    """(percent, seconds) of the sign-off's arc bound: an entry passes within either."""
    path, table = locked(library, root)
    try:
        return float(table["limits"]["arc_error_pct"]), float(table["limits"]["arc_error_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"{path} does not state the arc bound: {error}") from None


def read_text(path):
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as stream:
            return stream.read()
    return path.read_text()


def gds_cells(path):
    from mostrain import layout

    return {cell.name for cell in layout.read(path, ()).each_cell()}


def twins(kit, names=None):
    """Each cell in every library's GDS, netlist and shipped Liberty. Raises one Failure naming every gap."""
    gaps = []
    for library in (kit.library(name) for name in (names or kit.libraries)):
        views = {"GDS": library.gds_path(), "netlist": library.netlist_path(), "Liberty": library.header_path()}
        found = {}
        for view, path in views.items():
            if not path.is_file():
                gaps.append(f"{library.name} has no {view} file {path}")
                continue
            if view == "GDS":
                found[view] = gds_cells(path)
            elif view == "netlist":
                found[view] = {name for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", read_text(path))}
            else:
                found[view] = set(re.findall(r'(?m)^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', read_text(path)))
        for view, present in found.items():
            lowered = {name.lower() for name in present}
            missing = [cell for cell in kit.cells if library.full(cell).lower() not in lowered]
            if missing:
                gaps.append(f"{library.name} {view} lacks {', '.join(missing)}")
    if gaps:
        raise Failure("twin check: " + "; ".join(gaps))
    return [library.full(cell) for library in (kit.library(name) for name in (names or kit.libraries)) for cell in kit.cells]
