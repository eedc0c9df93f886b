import dataclasses
import re
from pathlib import Path

from mostrain import spice
from mostrain.characterise import HOLD_EDGE, HOLD_SIEMENS, SEED
from mostrain.errors import Failure

# net resistors; 1e-4 ohm, as write_path_spice writes them, makes ngspice's operating point singular
NET_OHMS = 0.01
STEP = 2e-12
LEAD = 0.2e-9
SETTLE = 1e-9
TAIL = 0.3e-9
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# levels of the pins of cells that are only loads: reset released, three-state drivers off, everything else low
LOAD_LEVELS = {"RESET_B": 1, "TE": 0}
GATE = re.compile(r"^\*\s*Gate\s+(\S+)\s+(\S+)\s+->\s+(\S+)\s*$")
INSTANCE = re.compile(r"^x(\S+)\s+(.+)\s+(\S+)\s*$")


@dataclasses.dataclass
class Cell:
    """What the deck needs of one cell of the library's variant: its netlist and ports, inputs, outputs and tables."""

    full: str
    netlist: Path
    ports: list
    inputs: tuple
    outputs: tuple
    tables: dict
    three_state: dict = dataclasses.field(default_factory=dict)

    def body(self):
        text = self.netlist.read_text()
        match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(self.full)}\s[^\n]*\n(.*?)^\s*\.ends\b", text)
        if not match:
            raise Failure(f"{self.netlist} has no .subckt {self.full} with its .ends")
        return match[1]


def node(*parts):
    return "_".join(re.sub(r"\W", "_", part).lower() for part in parts)


def subckt_name(instance, cell):
    return node("i", instance, cell.full)


def instance_subckt(instance, cell):
    """The subcircuit of one instance: in this release the cell's netlist of the library's variant under its own name."""
    return f".subckt {subckt_name(instance, cell)} {' '.join(cell.ports)}\n{cell.body()}.ends"


def written_stages(path):
    """The stages of a write_path_spice deck: (instance, cell, input pin, output pin) from each gate and its instance line."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise Failure(f"OpenSTA wrote no deck {path}") from None
    found, gate = [], None
    for line in lines:
        if match := GATE.match(line.strip()):
            if gate:
                raise Failure(f"{path}: gate {gate[0]} has no instance line")
            gate = match.groups()
        elif gate and (match := INSTANCE.match(line.strip())):
            if match[1] != gate[0]:
                raise Failure(f"{path}: gate {gate[0]} is followed by instance {match[1]}")
            found.append((gate[0], match[3], gate[1], gate[2]))
            gate = None
    if gate or not found:
        raise Failure(f"{path}: no gate with its instance line")
    return found


def state_levels(text):
    """{pin: 0 or 1} of a side state written as the tables write it, such as !A2_N&B1."""
    levels = {}
    for term in text.split("&") if text else ():
        pin = term.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_]\w*", pin) or term.count("!") > 1 or pin in levels:
            raise Failure(f"side state {text!r} cannot be read")
        levels[pin] = 0 if term.startswith("!") else 1
    return levels


def nearest(values, value):
    return min(range(len(values)), key=lambda index: (abs(values[index] - value), index))


def kept_state(cell, stage, where):
    """The side levels that the arc's table kept at the entry nearest to OpenSTA's slew and load (design review R4)."""
    arcs = [arc for arc in cell.tables["arcs"] if arc["pin"] == stage.output and arc["related_pin"] == stage.input
            and arc.get("timing_type", "combinational") != "three_state_disable"]
    if len(arcs) > 1:
        sense = "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"
        arcs = [arc for arc in arcs if arc["timing_sense"] == sense]
    if len(arcs) != 1:
        raise Failure(f"{where}: {len(arcs)} tables of {cell.full} from {stage.input} {stage.input_edge} to {stage.output} {stage.output_edge}")
    arc = arcs[0]
    index = arc["index"].get(stage.output_edge)
    if index is None:
        raise Failure(f"{where}: {cell.full} has no {stage.output_edge} table from {stage.input}")
    row, column = nearest(index["slews"], stage.dcalc["slew"]), nearest(index["loads"], stage.dcalc["load"])
    state = arc["states"][arc[f"cell_{stage.output_edge}_state"][row][column]]
    return state_levels(state), {"state": state, "slew": index["slews"][row], "load": index["loads"][column]}


def enables(cell, stage):
    """Whether the stage is a three-state output's enable arc."""
    function = cell.three_state.get(stage.output)
    return function is not None and stage.input in re.findall(r"[A-Za-z_]\w*", function)


def ramp(start, low, high, rising, duration):
    first, last = (low, high) if rising else (high, low)
    return [(0.0, first), (start, first), (start + duration, last)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


class Builder:
    def __init__(self, cells, conventions, vdd):
        self.cells, self.conventions, self.vdd = cells, conventions, vdd
        self.subckts, self.lines, self.measures = {}, [], []
        self.sources = 0

    def cell(self, name):
        try:
            return self.cells[name]
        except KeyError:
            raise Failure(f"the path holds {name}, which is not a cell of the library") from None

    def place(self, name, instance, cell, nodes, levels):
        """An instance line with every port tied to its node, supply, level or a node of its own."""
        self.subckts.setdefault(subckt_name(instance, cell), instance_subckt(instance, cell))
        words = []
        for port in cell.ports:
            pin = port.upper()
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
            elif pin in nodes:
                words.append(nodes[pin])
            elif pin in levels:
                words.append(self.level(node("level", name, pin), levels[pin]))
            elif pin in cell.outputs:
                words.append(node("open", name, pin))
            else:
                raise Failure(f"{cell.full} {instance}: input {pin} has neither a net nor a level")
        self.lines.append(f"x{name} {' '.join(words)} {subckt_name(instance, cell)}")

    def level(self, at, level):
        self.source(at, f"{self.vdd * level:g}")
        return at

    def source(self, at, value):
        self.sources += 1
        self.lines.append(f"v{self.sources} {at} 0 {value}")

    def hold(self, at, edge, release):
        """The old level of an output that an enable arc drives, held until release. The output floats until its enable
        arrives, so it is held through the conductance of the enable tables (doc/method.rst, Three-state outputs)."""
        level = 0.0 if edge == "rise" else self.vdd
        self.lines += [f"bhold_{at} {at} 0 i=v(hold_{at})*(v({at})-{level:g})",
                       f"vhold_{at} hold_{at} 0 {pwl([(0.0, HOLD_SIEMENS), (release - HOLD_EDGE, HOLD_SIEMENS), (release, 0.0)])}"]

    def edge_ramp(self, slew, edge):
        return self.conventions.ramp(slew, edge)

    def crossing(self, name, at, threshold, edge, after):
        self.measures.append(f"meas tran {name} when v({at})={threshold * self.vdd:.6g} {edge}=1 td={after:.6g}")


def deck(path, nets, cells, conventions, corner, library, hook, includes=(), z_capacitance=None):
    """The ngspice deck of one path and of each of its stages alone, its control block with the measurements, and the
    start, stop and kept side states of the run.

    nets maps each net of the path, by the pin that drives it on the path, to its pins as report_net lists them."""
    vdd = corner.vdd
    build = Builder(cells, conventions, vdd)
    where = f"path {path.startpoint} to {path.endpoint}"
    first = path.points[0]
    register = not first.port
    launch = path.stages[0] if register else None
    settle = max(SETTLE, 1.5 * path.delay)
    start = LEAD + settle if register else LEAD
    stop = start + 2 * path.delay + TAIL

    # side levels and the instances of the path
    kept, members = [], {}
    for stage in path.stages:
        cell = build.cell(stage.cell)
        levels, entry = kept_state(cell, stage, where)
        kept.append((levels, entry))
        members[stage.instance] = (stage, cell, levels)

    # nets of the path: every pin on each net, star-connected from its driver on the path
    loads = {}
    resistors = 0
    for driver, pins in nets.items():
        driver_node = node(driver)
        for pin, role, kind, capacitance in pins:
            if pin == driver:
                continue
            if role == "port":
                if kind != "out":
                    raise Failure(f"{where}: input port {pin} is on the net driven by {driver}")
                resistors += 1
                build.lines += [f"rnet{resistors} {driver_node} {node(pin)} {NET_OHMS:g}", f"c{node(pin)} {node(pin)} 0 {capacitance:.6g}"]
                continue
            instance, name = pin.rsplit("/", 1)
            if instance in members and name != members[instance][0].input:
                # A side input of the path's own cell is held at its kept level, so the load that its pin puts on
                # this net comes from a copy of the cell that holds that pin alone.
                loads.setdefault((f"copy_{instance}_{name}", instance), (kind, {}))[1][name] = node(pin)
            elif instance not in members:
                loads.setdefault((instance, instance), (kind, {}))[1][name] = node(pin)
            resistors += 1
            build.lines.append(f"rnet{resistors} {driver_node} {node(pin)} {NET_OHMS:g}")

    # the launch; OpenSTA's clock is ideal, so an ideal source drives the launching pin and the clock net's other pins
    # are left out
    middle = LEAD + settle / 2
    if register:
        build.source(node(first.pin), clocked(build, first.slew, middle, start))
    else:
        port = node(first.pin)
        rising = first.edge == "rise"
        build.source(port, pwl(ramp(start, 0.0, vdd, rising, build.edge_ramp(first.slew, first.edge))))

    # the instances of the path with their side inputs
    for number, stage in enumerate(path.stages, 1):
        _, cell, levels = members[stage.instance]
        own = {stage.input: node(f"{stage.instance}/{stage.input}"), stage.output: node(f"{stage.instance}/{stage.output}")}
        if stage is launch:
            own["D"] = data(build, node(stage.instance, "D"), levels, first.slew, middle + build.edge_ramp(first.slew, "fall"), where)
        build.place(stage.instance, stage.instance, cell, own, levels)
        if enables(cell, stage):
            build.hold(own[stage.output], stage.output_edge, start)
        build.crossing(f"s{number}_in", own[stage.input], conventions.input_threshold[stage.input_edge], stage.input_edge, start)
        build.crossing(f"s{number}_out", own[stage.output], conventions.output_threshold[stage.output_edge], stage.output_edge, start)

    # every other pin on the path's nets, as the cell it is
    for (name, instance), (kind, connected) in sorted(loads.items()):
        cell = build.cell(kind)
        levels = {pin: LOAD_LEVELS.get(pin, 0) for pin in cell.inputs if pin not in connected}
        build.place(name, instance, cell, connected, levels)

    # the path's own measurements
    last = path.points[-1]
    build.crossing("path_start", node(first.pin), conventions.input_threshold[first.edge], first.edge, start)
    build.crossing("path_end", node(last.pin), conventions.output_threshold[last.edge], last.edge, start)

    # Each stage alone at OpenSTA's slew and load. A three-state output's tables are indexed by the whole load on its
    # net, its own capacitance with the driver off included, so its stage runs at the load outside the cell.
    build.lines.append("* stages alone")
    for number, (stage, (levels, _)) in enumerate(zip(path.stages, kept), 1):
        cell = members[stage.instance][1]
        load = stage.dcalc["load"]
        if stage.output in cell.three_state:
            if z_capacitance is None or (stage.cell, stage.output) not in z_capacitance:
                raise Failure(f"{where}: no capacitance of {stage.cell} {stage.output} with the driver off")
            load -= z_capacitance[(stage.cell, stage.output)][stage.output_edge]
        slew = stage.dcalc["slew"]
        name = f"a{number}"
        input_node, output_node = node(name, stage.input), node(name, stage.output)
        own = {stage.input: input_node, stage.output: output_node}
        if stage is launch:
            build.source(input_node, clocked(build, slew, middle, start))
            own["D"] = data(build, node(name, "D"), levels, slew, middle + build.edge_ramp(slew, "fall"), where)
        else:
            build.source(input_node, pwl(ramp(start, 0.0, vdd, stage.input_edge == "rise", build.edge_ramp(slew, stage.input_edge))))
        build.lines.append(f"c{name} {output_node} 0 {load:.6g}")
        build.place(name, stage.instance, cell, own, levels)
        if enables(cell, stage):
            build.hold(output_node, stage.output_edge, start)
        build.crossing(f"{name}_in", input_node, conventions.input_threshold[stage.input_edge], stage.input_edge, start)
        build.crossing(f"{name}_out", output_node, conventions.output_threshold[stage.output_edge], stage.output_edge, start)

    solver = "" if hook == "idmult" else "klu "
    text = "\n".join([f"* mostrain path {path.startpoint} to {path.endpoint}, {library.name} {hook} {corner.name}",
                      spice.models(corner), *(f'.include "{Path(one).resolve()}"' for one in includes),
                      f".temp {corner.temp:g}", f".option seed={SEED} {solver}method=gear reltol=1e-5 chgtol=1e-16",
                      *build.subckts.values(), f"vvpwr vpwr 0 {vdd:g}", *build.lines, ".end", ""])
    control = "\n".join([f"tran {STEP:g} {stop:.6g} 0 {STEP:g}", *build.measures])
    return text, control, {"stop": stop, "start": start, "kept": [entry for _, entry in kept]}


def clocked(build, slew, middle, start):
    """A clock that rises once to store the old state, falls at middle and rises again at start to launch."""
    rise, fall = build.edge_ramp(slew, "rise"), build.edge_ramp(slew, "fall")
    return pwl([(0.0, 0.0), (LEAD, 0.0), (LEAD + rise, build.vdd), (middle, build.vdd), (middle + fall, 0.0), (start, 0.0),
                (start + rise, build.vdd)])


def data(build, at, levels, slew, after, where):
    """The launching flop's D: the old state until the first clock edge has stored it, then the level that the arc keeps."""
    if "D" not in levels:
        raise Failure(f"{where}: the clock arc of the launching flip-flop keeps no level of D")
    new = levels["D"]
    build.source(at, pwl(ramp(after, 0.0, build.vdd, bool(new), build.edge_ramp(slew, "rise" if new else "fall"))))
    return at
