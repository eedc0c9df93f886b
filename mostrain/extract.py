import csv
import io
import math
import re
import shutil
import subprocess
from pathlib import Path

from mostrain import files
from mostrain.errors import Failure

MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__special_nfet_01v8": "nmos",
    "sky130_fd_pr__pfet_01v8_hvt": "pmos",
}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
COLUMNS = ("device", "type", "model", "w_um", "l_um", "gate", "drain", "source", "bulk", "x_um", "y_um")
LENGTHS = ("w_um", "l_um", "x_um", "y_um")
TOLERANCE_UM = 0.001
MAGIC_SECONDS = 600

CAPACITANCE = """extract no resistance
extract do capacitance
extract do coupling
extract all
"""

# extresist keeps every coupling capacitor and also spreads each net's whole
# capacitance, coupling included, over the pieces of the net as capacitors to
# the substrate. Its netlist therefore holds about twice the wiring capacitance.
RESISTANCE = """extract no resistance
extract do capacitance
extract do coupling
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
"""

# The hdll GDS puts some pin labels beside their pin shapes (a2bb2oi_1 A2_N and
# Y, xnor2_1 Y). Magic leaves those out of the port list unless every label is
# made a port. Magic exits with status 0 even when its script fails, so the
# script reports its own end.
SCRIPT = """crashbackups stop
drc off
if {{[catch {{
    gds read {{{gds}}}
    if {{[cellname list exists {cell}] eq 0}} {{ error "ABSENT" }}
    load {cell}
    select top cell
    expand
    port makeall
    puts "UNIT [cif scale out]"
{commands}
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice merge none
    ext2spice extresist {extresist}
    ext2spice -o {cell}.spice
    ext2sim -o {cell}.sim
}} problem]}} {{
    puts "MAGIC STOPPED: $problem"
}} else {{
    puts "MAGIC FINISHED"
}}
quit -noprompt
"""


def extract(kit, library, cell, build):
    pins = kit.cell(cell)
    full = library.full(cell)
    folder = Path(build) / "extracted" / library.name
    work = folder / "work" / full
    netlist, unit = extract_capacitance(library, cell, work)

    wanted = {*pins.inputs, *pins.outputs, *SUPPLIES}
    if set(netlist.ports) != wanted or len(netlist.ports) != len(wanted):
        raise Failure(f"{full}: Magic's ports {' '.join(netlist.ports)} are not the cell's pins {' '.join(sorted(wanted))}")
    table = rows(netlist, positions(work / f"{full}.sim", unit), full)

    files.replace(folder / f"{full}.spice", netlist.text(f"* {full} from the {library.name} kit GDS by Magic, capacitance with coupling, no resistance"))
    files.replace(folder / f"{full}.devices.csv", device_table(table))
    return f"{len(table)} devices, {len(netlist.capacitors)} capacitors"


def extract_capacitance(library, cell, work):
    """(netlist, Magic's length unit in um) of the C-only extraction, run in the folder work."""
    full = library.full(cell)
    unit = magic(library, cell, work, CAPACITANCE)
    netlist = Netlist.read(work / f"{full}.spice", full)
    counted(netlist, work / f"{full}.ext")
    return netlist, unit


def extract_resistance(library, cell, work):
    """The netlist with Magic's resistor network (extresist) as well, as Magic writes it. Used by the extraction study."""
    full = library.full(cell)
    magic(library, cell, work, RESISTANCE, extresist="on")
    netlist = Netlist.read(work / f"{full}.spice", full)
    counted(netlist, work / f"{full}.ext")
    if not netlist.resistors:
        raise Failure(f"{full}: Magic wrote no resistor; see {work / 'magic.log'}")
    return netlist


def magic(library, cell, work, commands, extresist="off"):
    """Run Magic on one cell of the kit GDS in the folder work, emptied first. Returns Magic's length unit in um."""
    full = library.full(cell)
    gds = library.gds_path()
    if not gds.is_file():
        raise Failure(f"the {library.name} kit GDS {gds} is missing")
    rc = library.path(MAGICRC)
    if not rc.is_file():
        raise Failure(f"the Magic start-up file {rc} is missing")

    # stale outputs of an earlier run must not pass for new ones
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script = work / "extract.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=full, extresist=extresist,
                                    commands="".join(f"    {line}\n" for line in commands.splitlines())))
    log = work / "magic.log"
    try:
        with log.open("w") as stream:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=work, stdin=subprocess.DEVNULL,
                           stdout=stream, stderr=subprocess.STDOUT, timeout=MAGIC_SECONDS, check=False)
    except FileNotFoundError:
        raise Failure("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise Failure(f"Magic did not finish {full} within {MAGIC_SECONDS} s; see {log}") from None

    said = log.read_text(errors="replace")
    if re.search(r"^MAGIC STOPPED: ABSENT$", said, re.M):
        raise Failure(f"the {library.name} kit GDS {gds} has no cell {full}")
    stopped = re.search(r"^MAGIC STOPPED: (.*)$", said, re.M)
    if stopped:
        raise Failure(f"Magic stopped on {full}: {stopped[1].strip()}; see {log}")
    if not re.search(r"^MAGIC FINISHED$", said, re.M):
        raise Failure(f"Magic ended before its script did on {full}; see {log}")
    for name in (f"{full}.ext", f"{full}.spice", f"{full}.sim"):
        if not (work / name).is_file():
            raise Failure(f"Magic wrote no {name}; see {log}")
    unit = re.search(r"^UNIT (\S+)$", said, re.M)
    try:
        return float(unit[1])
    except (TypeError, ValueError):
        raise Failure(f"Magic gave no length unit; see {log}") from None


def counted(netlist, ext):
    """Magic leaves a device out of its netlist when a terminal is missing."""
    found = len(re.findall(r"^device ", ext.read_text(errors="replace"), re.M))
    if found != len(netlist.devices):
        raise Failure(f"{netlist.name}: Magic found {found} devices but wrote {len(netlist.devices)} to its netlist")


class Netlist:
    def __init__(self, name, ports, devices, capacitors, resistors):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.capacitors = capacitors
        self.resistors = resistors

    @classmethod
    def read(cls, path, name):
        ports, devices, capacitors, resistors, ended = None, [], [], [], False
        for number, line in logical_lines(path.read_text()):
            if line.startswith("*"):
                continue
            # Magic marks the capacitors of nets that reach no port with an inline comment, "$ **FLOATING".
            line = line.split(" $ ", 1)[0].rstrip()
            words = line.split()
            where = f"{path.name} line {number}"
            if ended:
                raise Failure(f"{where} follows .ends: {line[:80]}")
            if words[0].lower() == ".subckt":
                if ports is not None or words[1] != name:
                    raise Failure(f"{where} opens a second or foreign subcircuit: {line[:80]}")
                ports = words[2:]
            elif ports is None:
                raise Failure(f"{where} comes before .subckt {name}: {line[:80]}")
            elif words[0].lower() == ".ends":
                ended = True
            elif words[0][0] in "Xx":
                devices.append(Device.parse(words, where))
            elif words[0][0] in "Cc" and len(words) == 4:
                capacitors.append(Element(*words, where))
            elif words[0][0] in "Rr" and len(words) == 4:
                resistors.append(Element(*words, where))
            else:
                raise Failure(f"{where} is not understood: {line[:80]}")
        if not ended:
            raise Failure(f"{path.name} has no complete .subckt {name}")
        if not devices:
            raise Failure(f"{path.name} holds no device")
        return cls(name, ports, devices, capacitors, resistors)

    def text(self, title, name=None):
        lines = [title, f".subckt {name or self.name} {' '.join(self.ports)}"]
        lines += [device.line for device in self.devices] + [element.line for element in self.resistors + self.capacitors]
        return "\n".join(lines + [".ends", ""])


class Element:
    """A two-terminal resistor or capacitor. Its value is kept in ohms or farads."""

    def __init__(self, name, first, second, text, where):
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afp]?)", text)
        if not match:
            raise Failure(f"{where}: {text} is not a value that Magic writes")
        self.name, self.first, self.second = name, first, second
        self.value = float(match[1]) * {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12}[match[2]]
        self.line = f"{name} {first} {second} {text}"


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, w_um, l_um, line):
        self.name, self.model, self.line = name, model, line
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.w_um, self.l_um = w_um, l_um
        self.type = MODELS[model]

    @classmethod
    def parse(cls, words, where):
        if len(words) < 6 or any("=" in word for word in words[:6]):
            raise Failure(f"{where} is no four-terminal device: {' '.join(words)[:80]}")
        model = words[5]
        if model not in MODELS:
            raise Failure(f"{where}: {words[0]} has the unknown device model {model} (known: {', '.join(MODELS)})")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if len(values) != len(words) - 6 or "w" not in values or "l" not in values:
            raise Failure(f"{where}: {words[0]} lacks w or l or has a stray word")
        return cls(words[0], *words[1:5], model, length(values["w"], where), length(values["l"], where), " ".join(words))


def logical_lines(text):
    """(first line number, line) with SPICE continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        elif line.strip():
            joined.append((number, line.strip()))
    return joined


def length(text, where):
    """A length in um, which ext2spice writes as a bare number when its scale is off."""
    try:
        return float(text)
    except ValueError:
        raise Failure(f"{where}: {text} is not a bare number") from None


def positions(path, unit):
    """ext2sim's devices in order as (type, w_um, l_um, gate, x_um, y_um). Magic places a device at the lower-left corner of its gate."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("|") or words[0] in ("R", "C", "A", "N", "="):
            continue
        where = f"{path.name} line {number}"
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0] != "x" or words[-1] not in MODELS or any(key not in values for key in "lwxy"):
            raise Failure(f"{where} is no device of a known model with l, w, x and y: {line[:80]}")
        try:
            l_um, w_um, x_um, y_um = (int(values[key]) * unit for key in "lwxy")
        except ValueError:
            raise Failure(f"{where} has a length that is no whole number of Magic units: {line[:80]}") from None
        found.append((MODELS[words[-1]], w_um, l_um, words[1], x_um, y_um))
    return found


def rows(netlist, placed, full):
    if len(placed) != len(netlist.devices):
        raise Failure(f"{full}: ext2sim wrote {len(placed)} devices and ext2spice {len(netlist.devices)}")
    table = []
    for device, (kind, w_um, l_um, gate, x_um, y_um) in zip(netlist.devices, placed):
        if (kind, gate) != (device.type, device.gate) or abs(w_um - device.w_um) > TOLERANCE_UM or abs(l_um - device.l_um) > TOLERANCE_UM:
            raise Failure(f"{full}: ext2sim and ext2spice disagree at {device.name} ({kind} W {w_um:.4f} L {l_um:.4f} gate {gate} "
                          f"against {device.type} W {device.w_um:.4f} L {device.l_um:.4f} gate {device.gate})")
        table.append({"device": device.name, "type": device.type, "model": device.model, "w_um": f"{device.w_um:.4f}",
                      "l_um": f"{device.l_um:.4f}", "gate": device.gate, "drain": device.drain, "source": device.source,
                      "bulk": device.bulk, "x_um": f"{x_um:.4f}", "y_um": f"{y_um:.4f}"})
    return table


def device_table(table):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    return stream.getvalue()


def read_devices(path):
    """The rows of a device table, lengths as floats in um."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise Failure(f"device table {path} is missing (the extract step writes it)") from None
    records = list(csv.reader(lines))
    if not records or tuple(records[0]) != COLUMNS:
        raise Failure(f"{path} does not open with the device table header {','.join(COLUMNS)}")
    rows, names = [], set()
    for number, record in enumerate(records[1:], 2):
        where = f"{path} line {number}"
        if len(record) != len(COLUMNS) or not all(record):
            raise Failure(f"{where} does not hold {len(COLUMNS)} filled fields")
        row = dict(zip(COLUMNS, record))
        if MODELS.get(row["model"]) != row["type"]:
            raise Failure(f"{where}: {row['model']} is no {row['type']} model known here")
        if not re.fullmatch(r"X\d+", row["device"]) or row["device"] in names:
            raise Failure(f"{where}: {row['device']} is no device name or comes twice")
        names.add(row["device"])
        for column in LENGTHS:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise Failure(f"{where}: {column} {row[column]} is no number") from None
            if not math.isfinite(row[column]):
                raise Failure(f"{where}: {column} is no finite number")
        rows.append(row)
    if not rows:
        raise Failure(f"device table {path} holds no device")
    return rows
