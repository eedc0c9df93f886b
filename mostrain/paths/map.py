import dataclasses
import itertools
import os
import re
import subprocess
from pathlib import Path

from mostrain import files
from mostrain.errors import Failure
from mostrain.logic import Expression

SCRIPT = files.ROOT / "tcl" / "map.tcl"
ABC_SCRIPT = files.ROOT / "tcl" / "map.abc"

# ABC's mapper stops unless its gate library holds both constants, a buffer and a gate that forms a two-input AND, and
# none of the six functions gives one on distinct nets (design review RD1). These gates carry an area that no mapping
# would choose, and check() fails a netlist that holds one.
COVERAGE = """\
GATE coverage_zero 100000 Y=CONST0;
GATE coverage_one 100000 Y=CONST1;
GATE coverage_buffer 100000 Y=A; PIN * NONINV 1 999 1 0 1 0
GATE coverage_nand2 100000 Y=!(A*B); PIN * UNKNOWN 1 999 1 0 1 0
"""
COVERAGE_GATES = tuple(re.findall(r"(?m)^GATE (\S+)", COVERAGE))
GATE_PINS = "PIN * UNKNOWN 1 999 1 0 1 0"


@dataclasses.dataclass(frozen=True)
class LibraryCell:
    name: str
    area: float
    directions: dict
    functions: dict
    three_state: dict
    sequential: bool

    @property
    def inputs(self):
        return [pin for pin, direction in self.directions.items() if direction == "input"]

    @property
    def buffer(self):
        """Whether an output follows one input unchanged."""
        if self.sequential or self.three_state:
            return False
        inputs = self.inputs
        for function in self.functions.values():
            expression = Expression(function)
            if not set(expression.names()) <= set(inputs):
                continue
            levels = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
            if any(all(expression(state) == bool(state[pin]) for state in levels) for pin in inputs):
                return True
        return False


def text(value):
    return str(value).strip('"')


def read_library(path):
    """The cells of a written Liberty file by full name."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        content = path.read_text()
    except FileNotFoundError:
        raise Failure(f"Liberty file {path} is missing") from None
    try:
        library = parse_liberty(content)
    except Exception as error:
        raise Failure(f"{path} cannot be read as Liberty ({type(error).__name__}: {error})") from None

    cells = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        where = f"{path} cell {name}"
        if group.get_groups("bus") or group.get_groups("bundle"):
            raise Failure(f"{where} has a bus or bundle, which the map step does not read")
        try:
            area = float(group["area"])
        except (KeyError, TypeError, ValueError):
            raise Failure(f"{where} states no area") from None
        sequential = any(group.get_groups(kind) for kind in ("ff", "latch", "statetable"))

        directions, functions, three_state = {}, {}, {}
        for pin in group.get_groups("pin"):
            pin_name = text(pin.args[0])
            if pin.get("direction") is None:
                raise Failure(f"{where} pin {pin_name} states no direction")
            directions[pin_name] = text(pin.get("direction"))
            for attribute, found in (("function", functions), ("three_state", three_state)):
                if pin.get(attribute) is not None:
                    found[pin_name] = text(pin.get(attribute))
                    try:
                        Expression(found[pin_name])
                    except Failure as error:
                        raise Failure(f"{where} pin {pin_name}: {error}") from None
            if directions[pin_name] == "output" and not sequential and pin_name not in functions:
                raise Failure(f"{where} output {pin_name} states no function")
        if name in cells:
            raise Failure(f"{where} comes a second time")
        cells[name] = LibraryCell(name, area, directions, functions, three_state, sequential)
    if not cells:
        raise Failure(f"{path} holds no cell")
    return cells


def genlib_expression(node):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "constant":
        return "CONST1" if node[1] else "CONST0"
    if kind == "xor":
        left, right = node[1], node[2]
        return genlib_expression(("or", ("and", left, ("not", right)), ("and", ("not", left), right)))
    if kind == "not":
        inner = genlib_expression(node[1])
        return f"!{inner}" if node[1][0] in ("pin", "constant", "not") else f"!({inner})"
    if kind == "and":
        return "*".join(f"({genlib_expression(child)})" if child[0] in ("or", "xor") else genlib_expression(child)
                        for child in node[1:])
    return "+".join(genlib_expression(child) for child in node[1:])


def genlib(cells, path):
    lines = []
    for cell in cells.values():
        if cell.sequential or cell.three_state:
            continue
        if len(cell.functions) != 1:
            raise Failure(f"{path} cell {cell.name} has {len(cell.functions)} outputs, and a genlib gate has one")
        (output, function), = cell.functions.items()
        expression = Expression(function)
        strays = [name for name in expression.names() if name not in cell.inputs]
        if strays:
            raise Failure(f"{path} cell {cell.name} output {output} reads {', '.join(strays)}, which is no input")
        lines.append(f"GATE {cell.name} {cell.area} {output}={genlib_expression(expression.tree)}; {GATE_PINS}\n")
    return "".join(lines) + COVERAGE


# Yosys's own gates that a techmap can replace by one cell, with their pins in order and their functions
YOSYS_GATES = {
    "$_NOT_": (("A",), "!A"),
    "$_XOR_": (("A", "B"), "A ^ B"),
    "$_XNOR_": (("A", "B"), "!(A ^ B)"),
    "$_AND_": (("A", "B"), "A & B"),
    "$_NAND_": (("A", "B"), "!(A & B)"),
    "$_OR_": (("A", "B"), "A | B"),
    "$_NOR_": (("A", "B"), "!(A | B)"),
    "$_MUX_": (("A", "B", "S"), "(A & !S) | (B & S)"),
    "$_NMUX_": (("A", "B", "S"), "!((A & !S) | (B & S))"),
}


def techmap(cells):
    """A Yosys techmap file that replaces each of Yosys's own gates by a combinational cell of the library with the same
    function, the cell's inputs matched to the gate's by truth table."""
    modules = []
    for gate, (gate_pins, function) in YOSYS_GATES.items():
        wanted = Expression(function)
        for cell in sorted(cells.values(), key=lambda one: (one.area, one.name)):
            if cell.sequential or cell.three_state or len(cell.functions) != 1 or len(cell.inputs) != len(gate_pins):
                continue
            (output, text), = cell.functions.items()
            expression = Expression(text)
            match = next((order for order in itertools.permutations(cell.inputs)
                          if all(expression(dict(zip(order, levels))) == wanted(dict(zip(gate_pins, levels)))
                                 for levels in itertools.product((0, 1), repeat=len(gate_pins)))), None)
            if match is None:
                continue
            ports = ", ".join(gate_pins + ("Y",))
            connections = ", ".join(f".{pin}({gate_pin})" for pin, gate_pin in zip(match, gate_pins))
            modules.append(f"module \\{gate} ({ports});\n" + "".join(f"  input {pin};\n" for pin in gate_pins)
                           + f"  output Y;\n  {cell.name} _TECHMAP_REPLACE_ ({connections}, .{output}(Y));\nendmodule\n")
            break
    return "\n".join(modules)


def gate_library(liberty_path):
    """The genlib text of a written library, which holds its combinational cells and the coverage gates that ABC needs."""
    return genlib(read_library(liberty_path), liberty_path)


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict
    constants: dict


@dataclasses.dataclass(frozen=True)
class Netlist:
    """One module of cells. Nets are named by bit, as a[0], and an escaped name loses its backslash. ports maps each
    port bit to its direction, and assigns holds each assign as a (left, right) pair of texts."""

    path: Path
    module: str
    ports: dict
    nets: tuple
    instances: dict
    assigns: tuple

    def pins(self, net):
        """The (Instance, pin) pairs on a net."""
        return [(instance, pin) for instance in self.instances.values() for pin, name in instance.pins.items() if name == net]


CONSTANT = r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+"
VERILOG_TOKEN = re.compile(rf"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>{CONSTANT})
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>.)
""", re.X | re.S)
STATEMENTS = ("reg", "always", "initial", "function", "task", "generate", "parameter", "localparam", "defparam",
              "specify", "supply0", "supply1", "tri", "integer")
DIRECTIONS = ("input", "output", "inout")


class Reader:
    def __init__(self, path, content):
        self.path = path
        self.tokens, line = [], 1
        for match in VERILOG_TOKEN.finditer(content):
            if match.lastgroup not in ("space", "comment"):
                self.tokens.append((match.lastgroup, match[0], line))
            line += match[0].count("\n")
        self.at = 0

    def fail(self, message):
        line = self.tokens[min(self.at, len(self.tokens) - 1)][2] if self.tokens else 1
        return Failure(f"{self.path} line {line}: {message}")

    def peek(self):
        return self.tokens[self.at][1] if self.at < len(self.tokens) else None

    def take(self, *kinds):
        if self.at >= len(self.tokens):
            raise self.fail("the netlist ends early")
        kind, value, _ = self.tokens[self.at]
        if kinds and kind not in kinds:
            raise self.fail(f"{value!r} where a {' or '.join(kinds)} was expected")
        self.at += 1
        return value

    def expect(self, symbol):
        if self.peek() != symbol:
            raise self.fail(f"{self.peek()!r} where {symbol!r} was expected")
        self.at += 1

    def identifier(self):
        value = self.take("name", "escaped")
        return value[1:] if value.startswith("\\") else value

    def number(self):
        value = self.take("constant")
        if not value.isdigit():
            raise self.fail(f"{value!r} where a bit number was expected")
        return int(value)

    def width(self):
        if self.peek() != "[":
            return None
        self.expect("[")
        high = self.number()
        self.expect(":")
        low = self.number()
        self.expect("]")
        return high, low

    def names(self):
        found = [self.identifier()]
        while self.peek() == ",":
            self.expect(",")
            found.append(self.identifier())
        self.expect(";")
        return found


def bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def read_netlist(path):
    """The single module of a netlist that Yosys wrote with write_verilog -noattr."""
    path = Path(path)
    try:
        content = path.read_text()
    except FileNotFoundError:
        raise Failure(f"netlist {path} is missing") from None
    except UnicodeDecodeError:
        raise Failure(f"netlist {path} is not text") from None
    reader = Reader(path, content)

    # module header
    if reader.peek() != "module":
        raise reader.fail("the netlist does not start with a module")
    reader.expect("module")
    module = reader.identifier()
    header = []
    if reader.peek() == "(":
        reader.expect("(")
        if reader.peek() != ")":
            header.append(reader.identifier())
            while reader.peek() == ",":
                reader.expect(",")
                header.append(reader.identifier())
        reader.expect(")")
    reader.expect(";")

    # declarations, assigns and instances
    directions, widths, instances, assigns = {}, {}, {}, []
    while reader.peek() != "endmodule":
        word = reader.peek()
        if word is None:
            raise reader.fail(f"module {module} has no endmodule")
        if word in DIRECTIONS:
            reader.expect(word)
            width = reader.width()
            for name in reader.names():
                if name not in header:
                    raise reader.fail(f"{word} {name} is not in the module's header")
                if name in directions:
                    raise reader.fail(f"port {name} has two directions")
                directions[name] = word
                widths[name] = width
        elif word == "wire":
            reader.expect(word)
            width = reader.width()
            for name in reader.names():
                if name in widths and widths[name] != width:
                    raise reader.fail(f"wire {name} is declared with two widths")
                widths[name] = width
        elif word == "assign":
            reader.expect(word)
            start = reader.at
            while reader.peek() not in (";", None):
                reader.take()
            words = [value for _, value, _ in reader.tokens[start:reader.at]]
            reader.expect(";")
            if "=" not in words[1:-1]:
                raise reader.fail(f"assign {' '.join(words)} is no assignment")
            split = words.index("=")
            assigns.append((" ".join(words[:split]), " ".join(words[split + 1:])))
        elif word in STATEMENTS:
            raise reader.fail(f"module {module} holds a {word} statement, which a netlist of cells does not")
        else:
            instance = read_instance(reader, widths)
            if instance.name in instances:
                raise reader.fail(f"instance {instance.name} comes a second time")
            instances[instance.name] = instance
    reader.expect("endmodule")
    if reader.peek() is not None:
        raise reader.fail(f"{reader.peek()!r} follows the end of module {module}; a mapped netlist holds one module")

    undeclared = [name for name in header if name not in directions]
    if undeclared:
        raise Failure(f"{path}: port {undeclared[0]} of module {module} has no direction")
    ports = {bit: directions[name] for name in header for bit in bits(name, widths[name])}
    nets = tuple(bit for name, width in widths.items() for bit in bits(name, width))
    return Netlist(path, module, ports, nets, instances, tuple(assigns))


def read_instance(reader, widths):
    cell = reader.identifier()

    # the parameters of a generic cell, which check() refuses by its name
    if reader.peek() == "#":
        reader.expect("#")
        reader.expect("(")
        depth = 1
        while depth:
            value = reader.take()
            depth += {"(": 1, ")": -1}.get(value, 0)

    name = reader.identifier()
    pins, constants = {}, {}
    reader.expect("(")
    while reader.peek() != ")":
        if pins or constants:
            reader.expect(",")
        if reader.peek() != ".":
            raise reader.fail(f"instance {name} connects a pin by position")
        reader.expect(".")
        pin = reader.identifier()
        if pin in pins or pin in constants:
            raise reader.fail(f"instance {name} connects pin {pin} twice")
        reader.expect("(")
        if reader.peek() == ")":
            raise reader.fail(f"instance {name} leaves pin {pin} open")
        kind = reader.tokens[reader.at][0]
        if kind == "constant":
            constants[pin] = reader.take()
        else:
            pins[pin] = read_net(reader, widths, f"pin {pin} of instance {name}")
        reader.expect(")")
    reader.expect(")")
    reader.expect(";")
    return Instance(name, cell, pins, constants)


def read_net(reader, widths, where):
    net = reader.identifier()
    if net not in widths:
        raise reader.fail(f"{where} is on {net}, which is not declared")
    width = widths[net]
    if reader.peek() != "[":
        if width is not None:
            raise reader.fail(f"{where} takes the whole vector {net}")
        return net
    reader.expect("[")
    index = reader.number()
    reader.expect("]")
    if width is None or not min(width) <= index <= max(width):
        raise reader.fail(f"{where} takes bit {index} of {net}, which has no such bit")
    return f"{net}[{index}]"


def constant(value):
    return re.fullmatch(CONSTANT, value) is not None


def check(netlist, cells, library):
    """Fails unless the netlist holds the library's cells alone and every cell named in cells. The names are full names,
    and library is what read_library gives."""
    problems = []
    for instance in netlist.instances.values():
        label = f"instance {instance.name} ({instance.cell})"
        if instance.cell.startswith("$"):
            problems.append(f"{label} is a generic cell")
        elif instance.cell in COVERAGE_GATES:
            problems.append(f"{label} is a coverage gate")
        elif instance.cell not in library:
            problems.append(f"{label} is not in the library")
        elif library[instance.cell].buffer:
            problems.append(f"{label} is a buffer")
        for pin, value in instance.constants.items():
            problems.append(f"{label} ties {pin} to {value}")
        nets = {}
        for pin, net in instance.pins.items():
            nets.setdefault(net, []).append(pin)
        for net, pins in nets.items():
            if len(pins) > 1:
                problems.append(f"{label} has {' and '.join(pins)} on one net {net}")
    for left, right in netlist.assigns:
        kind = "a constant" if constant(right) else "a buffer or unmapped logic"
        problems.append(f"assign {left} = {right} is {kind}")
    for instance in netlist.instances.values():
        if instance.cell not in library:
            continue
        for pin, net in instance.pins.items():
            if library[instance.cell].directions.get(pin) != "output" or net in netlist.ports:
                continue
            readers = [(other, name) for other, name in netlist.pins(net)
                       if other.cell not in library or library[other.cell].directions.get(name) not in ("output", "inout")]
            if not readers:
                problems.append(f"instance {instance.name} ({instance.cell}) drives {net}, which nothing reads")
    used = {instance.cell for instance in netlist.instances.values()}
    missing = [cell for cell in cells if cell not in used]
    if missing:
        problems.append(f"no instance of {', '.join(missing)}")
    if problems:
        raise Failure(f"mapped netlist {netlist.path}: " + "; ".join(problems))


def unexplained(log, netlist, library):
    """The warnings of a Yosys log, less those on a bus that the mapped netlist drives by three-state outputs alone."""
    found = []
    for line in log.splitlines():
        if not re.match(r"(ABC: )?Warning:", line):
            continue
        conflict = re.fullmatch(r"Warning: multiple conflicting drivers for (.+):", line)
        if conflict and conflict[1].startswith(f"{netlist.module}."):
            net = conflict[1][len(netlist.module) + 1:].lstrip("\\").replace(" ", "")
            drivers = [(instance, pin) for instance, pin in netlist.pins(net)
                       if instance.cell in library and library[instance.cell].directions.get(pin) in ("output", "inout")]
            # Yosys calls two drivers of one net conflicting even when both are three-state, which is how the two
            # einvp_2 of the six-cell design hand over their bus. Only a net that three-state outputs alone drive passes.
            if drivers and all(pin in library[instance.cell].three_state for instance, pin in drivers):
                continue
        found.append(line)
    return found


def map_design(design, liberty_path, library, folder):
    """Maps a design onto a written library in folder and gives the path of the checked netlist. library is the kit's
    library, which names the cells."""
    folder = Path(folder)
    liberty_path = Path(liberty_path).resolve()
    cells = read_library(liberty_path)
    needed = [library.full(cell) for cell in design.cells]
    lacking = [cell for cell in needed if cell not in cells]
    if lacking:
        raise Failure(f"{liberty_path} lacks {', '.join(lacking)}, which design {design.name} needs")

    gates = folder / f"{design.name}.genlib"
    files.replace(gates, genlib(cells, liberty_path))
    replacements = folder / f"{design.name}.techmap.v"
    files.replace(replacements, techmap(cells))
    netlist_path = folder / f"{design.name}.v"
    netlist_path.unlink(missing_ok=True)
    log = folder / f"{design.name}.yosys.log"
    environment = os.environ | {
        "VERILOG": " ".join(str(file.resolve()) for file in design.verilog),
        "TOP": design.top,
        "LIBERTY": str(liberty_path),
        "GENLIB": str(gates.resolve()),
        "ABC_SCRIPT": str(ABC_SCRIPT),
        "METHOD": design.mapping,
        "TECHMAP": str(replacements.resolve()),
        "THREE_STATE": library.full("einvp_2"),
        "NETLIST": str(netlist_path.resolve()),
    }
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["yosys", "-c", str(SCRIPT)], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, check=False)
    except FileNotFoundError:
        raise Failure("yosys is not on the PATH") from None
    said = log.read_text()
    if done.returncode != 0:
        errors = [line for line in said.splitlines() if "ERROR:" in line]
        raise Failure(f"yosys stopped with code {done.returncode} mapping {design.name} onto {liberty_path}"
                      f"{': ' + errors[0] if errors else ''} (log {log})")
    if not netlist_path.is_file():
        raise Failure(f"yosys wrote no netlist {netlist_path} mapping {design.name} onto {liberty_path} (log {log})")

    netlist = read_netlist(netlist_path)
    warnings = unexplained(said, netlist, cells)
    if warnings:
        raise Failure(f"yosys warned {len(warnings)} times mapping {design.name} onto {liberty_path}, first {warnings[0]!r}"
                      f" (log {log})")
    check(netlist, needed, cells)
    return netlist_path
