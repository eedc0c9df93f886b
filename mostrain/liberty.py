import json
import textwrap
from pathlib import Path

import numpy as np

from mostrain import files, states
from mostrain.errors import Failure
from mostrain.states import DISABLE, EDGES

BOUNDARY = (236, 0)
WAVEFORM = "mostrain_ramp"
SUPPLIES = (("VGND", "primary_ground", "0"), ("VNB", "pwell", "0"), ("VPB", "nwell", "vdd"), ("VPWR", "primary_power", "vdd"))
# the template kind and variables of each family of tables, whose names count within the family
FAMILIES = {"delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
            "energy": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
            "constraint": ("lu_table_template", ("related_pin_transition", "constrained_pin_transition")),
            "pulse": ("lu_table_template", ("related_pin_transition",)),
            "pin_energy": ("power_lut_template", ("input_transition_time",))}
PULSE = "min_pulse_width"
# how a clear with the clock high differs from the kept state, from the run that reports/clear_clock_high.md names
CLEAR_CLOCK_HIGH = ("The clear table keeps a side state with CLK low. With CLK high a clear runs up to 0.23 of the arc bound slower "
                    "(hd tt_125, slew 1.5 ns, 54.7 fF) and up to 0.55 faster at the fastest slew, and its transition differs by up "
                    "to 11.7 %, 2.3 times the arc bound (hd tt_025, slew 1.5 ns, 31.8 fF), in both libraries at the four corners "
                    "(python -m mostrain.clear_study, reports/clear_clock_high.md).")
# what OpenSTA counts on a three-state bus, from the run of tcl/bus_load.tcl that reports/bus_load.md names
BUS_LOAD = ("On a bus of two einvp_2 into inv_8 in hd at tt_025 OpenSTA counts 27.69 fF for Z falling, of which 23.42 fF lie "
            "outside the driver, and A rising to Z falling reads 110.4 ps, the entry run at the load outside the driver, at a "
            "0.1 ns input transition (tcl/bus_load.tcl, reports/bus_load.md).")


def library_name(library, hook, corner):
    return f"mostrain_{library.name}_{hook}__{corner.name}"


def target(build, library, hook, corner):
    return Path(build, "lib", library.name, hook, f"{library_name(library, hook, corner)}.lib")


def area(library, cell):
    """The placement boundary of the cell in the kit GDS, in square micrometres."""
    from mostrain import layout as layouts

    path = library.gds_path()
    layout = layouts.read(path, (BOUNDARY,))
    found = layout.cell(library.full(cell))
    if found is None:
        raise Failure(f"{path} has no cell {library.full(cell)}")
    box = found.dbbox_per_layer(layout.find_layer(*BOUNDARY))
    if box.empty():
        raise Failure(f"{library.full(cell)} has no placement boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    return round(box.width() * box.height(), 6)


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def values_lines(table, indent):
    rows = [f'"{row(entries)}"' for entries in table]
    return f"{indent}values(" + f", \\\n{indent}       ".join(rows) + ");"


class Writer:
    def __init__(self, conventions, corner):
        self.conventions, self.corner = conventions, corner
        self.templates = {}

    def template(self, family, axes):
        key = (family, *(tuple(axis) for axis in axes))
        if key not in self.templates:
            count = len([one for one in self.templates if one[0] == family]) + 1
            self.templates[key] = f"{family}_{'x'.join(str(len(axis)) for axis in axes)}_{count}"
        return self.templates[key]

    def times(self, values):
        return [value / self.conventions.time for value in values]

    def loads(self, values):
        return [value / self.conventions.capacitance for value in values]

    def indexes(self, family, axes):
        """Each axis in the library's unit: loads where the variable is a capacitance, times otherwise."""
        variables = FAMILIES[family][1]
        return [self.loads(axis) if "capacitance" in variable else self.times(axis) for variable, axis in zip(variables, axes)]

    def table(self, name, family, axes, values, scale, indent, where):
        """One table on one or two axes. values holds its rows, one row for a table of one axis."""
        rows, columns = (1 if len(axes) == 1 else len(axes[0])), len(axes[-1])
        if len(values) != rows or any(len(entries) != columns for entries in values):
            raise ValueError(f"the {name} table of {where} is not {rows} by {columns} as its index values are")
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for entries in values for value in entries):
            raise ValueError(f"the {name} table of {where} holds a value that is not a finite number")
        template = self.template(family, axes)
        return ([f"{indent}{name} (\"{template}\") {{"]
                + [f'{indent}    index_{at}("{row(index)}");' for at, index in enumerate(self.indexes(family, axes), 1)]
                + [values_lines([[value / scale for value in entries] for entries in values], indent + "    "), f"{indent}}}"])

    def cell(self, name, cell, tables, cell_area):
        energy = self.conventions.capacitance * self.conventions.voltage ** 2
        flop = states.register(cell) if cell.ff else None
        lines = [f'    cell ("{name}") {{', f"        area : {number(cell_area)};",
                 f'        driver_waveform_rise : "{WAVEFORM}";', f'        driver_waveform_fall : "{WAVEFORM}";']
        leakages = [entry["power"] / self.conventions.leakage for entry in tables["leakage"]]
        lines.append(f"        cell_leakage_power : {number(float(np.mean(leakages)))};")
        for entry, value in zip(tables["leakage"], leakages):
            lines += ["        leakage_power () {", f'            when : "{entry["when"]}";', f"            value : {number(value)};", "        }"]
        if flop:
            named = [entry["pin"] for entry in tables["pin_power"]]
            named += [pin for entry in tables["constraints"] for pin in (entry["pin"], entry["related_pin"])]
            if set(named) - set(cell.inputs):
                raise ValueError(f"its pin_power or constraints name {', '.join(sorted(set(named) - set(cell.inputs)))}, which is no input")
            stored = ", ".join(f'"{state}"' for state in cell.ff["state"])
            lines += [f"        ff ({stored}) {{", *(f'            {key} : "{cell.ff[key]}";' for key in ("clocked_on", "next_state", "clear")),
                      "        }"]
        for pin, kind, voltage in SUPPLIES:
            lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pin}";', "        }"]
        for pin in cell.inputs:
            capacitance = tables["capacitance"][pin]
            farads = {edge: capacitance[edge] / self.conventions.capacitance for edge in ("rise", "fall")}
            lines += [f'        pin ("{pin}") {{', '            direction : "input";']
            if flop and pin == flop.clock:
                lines.append("            clock : true;")
            lines += [f"            capacitance : {number((farads['rise'] + farads['fall']) / 2)};",
                      f"            rise_capacitance : {number(farads['rise'])};",
                      f"            fall_capacitance : {number(farads['fall'])};",
                      f"            max_transition : {number(largest_slew(tables) / self.conventions.time)};",
                      '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
            if flop:
                lines += self.pin_power(pin, tables["pin_power"], energy) + self.constraints(pin, tables["constraints"])
            lines.append("        }")
        for pin, function in cell.outputs.items():
            axes = tables["outputs"][pin]
            # A three-state output's tables are indexed by the whole load on its net, its own capacitance with the
            # driver off included, since OpenSTA counts that pin on the net as it counts the others.
            own = tables["off_capacitance"][pin] if pin in cell.three_state else {edge: 0.0 for edge in EDGES}
            # a stored state is named bare, as the kit names it
            shown = function if flop and pin == flop.output else f"({function})"
            heaviest = axes["max_capacitance"] + min(own.values())
            lines += [f'        pin ("{pin}") {{', '            direction : "output";', f'            function : "{shown}";',
                      f"            max_capacitance : {number(heaviest / self.conventions.capacitance)};",
                      '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
            if pin in cell.three_state:
                farads = {edge: tables["off_capacitance"][pin][edge] / self.conventions.capacitance for edge in ("rise", "fall")}
                lines += [f'            three_state : "({cell.three_state[pin]})";',
                          f"            capacitance : {number((farads['rise'] + farads['fall']) / 2)};",
                          f"            rise_capacitance : {number(farads['rise'])};",
                          f"            fall_capacitance : {number(farads['fall'])};"]
            for arc in (arc for arc in tables["arcs"] if arc["pin"] == pin):
                where = f"{pin} from {arc['related_pin']}"
                lines += ["            timing () {", f'                related_pin : "{arc["related_pin"]}";',
                          f'                timing_sense : "{arc["timing_sense"]}";', f'                timing_type : "{arc["timing_type"]}";']
                for edge in edges(arc["index"], where):
                    index = arc["index"][edge]
                    # a disable lets the output go, and its tables do not depend on the load
                    shift = 0.0 if arc["timing_type"] == DISABLE else own[edge]
                    axes = (index["slews"], [load + shift for load in index["loads"]])
                    lines += self.table(f"cell_{edge}", "delay", axes, arc[f"cell_{edge}"], self.conventions.time, " " * 16, where)
                    if arc["timing_type"] == DISABLE:
                        # an output let go has no transition, which the kit writes as a scalar zero
                        lines += [f'                {edge}_transition ("scalar") {{', '                    values("0");', "                }"]
                    else:
                        lines += self.table(f"{edge}_transition", "delay", axes, arc[f"{edge}_transition"], self.conventions.time,
                                            " " * 16, where)
                lines.append("            }")
            for entry in (entry for entry in tables["power"] if entry["pin"] == pin):
                where = f"{pin} from {entry['related_pin']}"
                lines += ["            internal_power () {", f'                related_pin : "{entry["related_pin"]}";']
                for edge in edges(entry["index"], where):
                    index = entry["index"][edge]
                    loads = [load + own[edge] for load in index["loads"]]
                    lines += self.table(f"{edge}_power", "energy", (index["slews"], loads), entry[f"{edge}_power"], energy, " " * 16, where)
                lines.append("            }")
            lines.append("        }")
        return lines + ["    }"]

    def pin_power(self, pin, entries, energy):
        """The energy of an input's own edges, which leave the stored state as it is."""
        found = [entry for entry in entries if entry["pin"] == pin]
        if len(found) != 1:
            raise ValueError(f"pin_power holds {len(found)} entries of {pin}, not one")
        (entry,) = found
        lines = ["            internal_power () {"]
        for edge in EDGES:
            lines += self.table(f"{edge}_power", "pin_energy", (entry["index"]["slews"],), [entry[f"{edge}_power"]], energy, " " * 16, pin)
        return lines + ["            }"]

    def constraints(self, pin, entries):
        """The constraint groups of one pin, one per timing type and related pin, each with the edges that its tables hold."""
        groups = {}
        for entry in (entry for entry in entries if entry["pin"] == pin):
            group = groups.setdefault((entry["timing_type"], entry["related_pin"]), {})
            if entry["edge"] not in EDGES or entry["edge"] in group:
                raise ValueError(f"the {entry['timing_type']} constraints of {pin} hold a {entry['edge']} table that is unknown or repeated")
            group[entry["edge"]] = entry
        lines = []
        for (timing_type, related), found in groups.items():
            where = f"{pin} {timing_type} from {related}"
            lines += ["            timing () {", f'                related_pin : "{related}";', f'                timing_type : "{timing_type}";']
            for edge in (edge for edge in EDGES if edge in found):
                index = found[edge]["index"]
                family, axes = ("pulse", (index["related"],)) if timing_type == PULSE else ("constraint", (index["related"], index["constrained"]))
                lines += self.table(f"{edge}_constraint", family, axes, found[edge]["values"], self.conventions.time, " " * 16, where)
            lines.append("            }")
        return lines

    def header(self, name, source, pulls=None, register=None):
        conventions, corner = self.conventions, self.corner
        time_unit = {1e-9: "1ns", 1e-12: "1ps"}.get(conventions.time)
        load_unit = {1e-12: "pf", 1e-15: "ff"}.get(conventions.capacitance)
        leakage_unit = {1e-9: "1nW", 1e-12: "1pW", 1e-6: "1uW"}.get(conventions.leakage)
        if not (time_unit and load_unit and leakage_unit and conventions.voltage == 1.0):
            raise Failure(f"the units of {conventions.source} are not ones this writer spells")
        lines = [f'library ("{name}") {{',
                 f'    comment : "Written by mostrain liberty{files.revision()} from {source}. Generated; do not edit.";',
                 *(three_state_comment(pulls) if pulls else []),
                 *(register_comment(register) if register else []),
                 '    technology ("cmos");', '    delay_model : "table_lookup";',
                 f'    time_unit : "{time_unit}";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
                 f'    leakage_power_unit : "{leakage_unit}";', '    pulling_resistance_unit : "1kohm";',
                 f"    capacitive_load_unit (1, {load_unit});",
                 f"    nom_process : 1;", f"    nom_temperature : {number(corner.temp)};", f"    nom_voltage : {number(corner.vdd)};",
                 f'    operating_conditions ("{corner.name}") {{', "        process : 1;",
                 f"        temperature : {number(corner.temp)};", f"        voltage : {number(corner.vdd)};", "    }",
                 f'    default_operating_conditions : "{corner.name}";']
        for edge in ("rise", "fall"):
            lines += [f"    input_threshold_pct_{edge} : {number(100 * conventions.input_threshold[edge])};",
                      f"    output_threshold_pct_{edge} : {number(100 * conventions.output_threshold[edge])};",
                      f"    slew_lower_threshold_pct_{edge} : {number(100 * conventions.slew_lower[edge])};",
                      f"    slew_upper_threshold_pct_{edge} : {number(100 * conventions.slew_upper[edge])};"]
        lines.append(f"    slew_derate_from_library : {number(conventions.slew_derate)};")
        for pin, _, voltage in SUPPLIES:
            lines.append(f'    voltage_map ("{pin}", {number(corner.vdd if voltage == "vdd" else 0.0)});')
        return lines

    def waveform(self, slews):
        """The straight ramp that the characterisation drove: share v of the swing at v times the full ramp."""
        shares = [0.0, 0.5, 1.0]
        rows = [[share * self.conventions.ramp(slew, "rise") / self.conventions.time for share in shares] for slew in slews]
        return ['    lu_table_template ("mostrain_waveform_template") {', '        variable_1 : "input_net_transition";',
                '        variable_2 : "normalized_voltage";', "    }",
                '    normalized_driver_waveform ("mostrain_waveform_template") {', f'        driver_waveform_name : "{WAVEFORM}";',
                f'        index_1("{row(self.times(slews))}");', f'        index_2("{row(shares)}");',
                values_lines(rows, " " * 8), "    }"]

    def templates_lines(self):
        lines = []
        for (family, *axes), name in self.templates.items():
            kind, variables = FAMILIES[family]
            lines += ([f'    {kind} ("{name}") {{'] + [f'        variable_{at} : "{variable}";' for at, variable in enumerate(variables, 1)]
                      + [f'        index_{at}("{row(index)}");' for at, index in enumerate(self.indexes(family, axes), 1)] + ["    }"])
        return lines


def three_state_comment(pulls):
    gap = pulls["lead_seconds"] * 1e12
    text = ("Three-state arcs. three_state_enable runs from the enable pin at its input threshold to the output crossing its "
            f"output threshold. The run starts from the operating point with the driver off, and a {pulls['hold_ohms'] / 1e3:g} kohm "
            f"hold to the rail opposite the level that the enable drives comes on over {pulls['hold_edge_seconds'] * 1e9:g} ns, "
            f"stands for {pulls['hold_seconds'] * 1e9:g} ns and goes off over {pulls['hold_edge_seconds'] * 1e9:g} ns, which ends "
            f"{gap:g} ps before the enable pin's ramp starts. three_state_disable holds the output at its output threshold through "
            f"{pulls['stiff_ohms'] * 1e3:g} mohm and runs from the enable pin at its input threshold to the last time the driver's current "
            f"into the output falls to {pulls['share'] * 100:g} % of its value before the edge, so its tables do not depend on the load. "
            "Its cell_rise lets go of a low output and its cell_fall of a high one. The output's delay, transition and energy "
            "tables are indexed by the whole load on its net, the output's own capacitance with the driver off included, as "
            "OpenSTA counts it, and its max_capacitance is the heaviest load outside the cell plus the smaller of those "
            "capacitances. The three_state_disable tables, which do not depend on the load, are indexed by the load outside the "
            f"cell. {BUS_LOAD} */")
    return textwrap.wrap(text, 124, initial_indent="    /* ", subsequent_indent="       ", break_on_hyphens=False)


def register_comment(figures):
    bracket, pulses = figures["bracket_seconds"], figures["pulse_bracket_seconds"]
    text = (f"Flip-flop arcs and constraints. Each stored state is set once by input edges {figures['gap_seconds'] * 1e9:g} ns apart up "
            f"to {figures['set_seconds'] * 1e9:g} ns, and the voltages of the cell's nets {figures['still_seconds'] * 1e9:g} ns later are "
            "nodesets of the state's circuit. A net that stands more than "
            f"{figures['railed'] * 100:g} % of the swing from both rails there, which no conducting device holds, also takes its "
            "voltage as an initial condition. Every run of that state starts in the state that the setting edges leave, as a "
            "clocked flip-flop is in it, and not at the DC operating point, which takes such a net to its leakage level. "
            f"setup_rising, recovery_rising and min_pulse_width pass where the output reaches the new level within "
            f"{figures['push_out'] * 100:g} % of the delay that it settles to at the passing end of the bracket, and removal_rising "
            f"where it never moves more than {figures['move'] * 100:g} % of the swing. hold_rising is the larger of two answers: the "
            f"output storing the level that the data pin leaves never moves more than {figures['move'] * 100:g} % of the swing, and "
            "from the other level it reaches that level as a setup's output does. Each constraint entry of the first grid takes "
            f"{figures['halvings']} {'halving' if figures['halvings'] == 1 else 'halvings'} of the separation from "
            f"{bracket[0] * 1e9:g} to {bracket[1] * 1e9:g} ns (pulse widths from {pulses[0] * 1e9:g} to {pulses[1] * 1e9:g} ns) and "
            "keeps the passing end. A point that the placement of a table's index values adds is bisected from "
            f"{figures['narrow_bounds']:g} arc bounds below the value that the table gave there before to as many above, halved "
            f"until the bracket is no wider than {figures['resolution']:g} of the arc bound there. The constraint runs drive "
            f"{figures['constraint_load'] * 1e15:g} fF with a largest time step of {figures['constraint_step_seconds'] * 1e12:g} ps, and one "
            f"entry of each table is run again at a step {figures['finer']:g} times finer. {CLEAR_CLOCK_HIGH} */")
    return textwrap.wrap(text, 124, initial_indent="    /* ", subsequent_indent="       ", break_on_hyphens=False)


def frozen(figures):
    return tuple(sorted((key, tuple(value) if isinstance(value, list) else value) for key, value in figures.items()))


def edges(index, where):
    """The edges that an arc's or a power group's index holds, in the order rise, fall."""
    if not index or set(index) - set(EDGES):
        raise ValueError(f"the index of {where} holds the edges {', '.join(index) or 'none'}, where rise, fall or both belong")
    return [edge for edge in EDGES if edge in index]


def largest_slew(tables):
    return max(value for arc in tables["arcs"] for index in arc["index"].values() for value in index["slews"])


def read_tables(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise Failure(f"{path} is missing; run mostrain characterise first") from None
    except json.JSONDecodeError as error:
        raise Failure(f"{path} is not a table file: {error}") from None


def write(kit, library, hook, corner, build, cells):
    """One Liberty file of the characterised cells. A cell whose centres miss the arc bound is left out and named."""
    from mostrain import conventions as reader

    conventions = reader.read(library)
    writer = Writer(conventions, corner)
    body, slews, kept, left, pulls, registers = [], None, [], [], set(), set()
    for cell in cells:
        path = Path(build, "tables", library.name, hook, corner.name, f"{library.full(cell)}.json")
        tables = read_tables(path)
        if tables.get("cell") != library.full(cell) or tables.get("corner", {}).get("name") != corner.name or tables.get("hook") != hook:
            raise Failure(f"{path} holds another cell, corner or hook")
        if tables.get("partial"):
            raise Failure(f"{path} holds the entries that the {tables['partial']} reads alone (--entries), so it is not written to Liberty")
        if tables.get("checks", []) is None:
            raise Failure(f"{path} was characterised without its centre and edge checks (--no-checks), so it is not written to Liberty")
        spec = kit.cell(cell)
        if spec.ff and not tables.get("constraints"):
            raise Failure(f"{path} holds no constraint tables, so its flip-flop is not written to Liberty")
        if tables["misses"]:
            worst = max(tables["misses"], key=lambda miss: abs(miss["direct"] - miss["interpolated"]))
            left.append(f"{cell} (interpolation misses a direct run by {abs(worst['direct'] - worst['interpolated']) * 1e12:.3g} ps)")
            continue
        try:
            body += writer.cell(library.full(cell), spec, tables, area(library, cell))
            if spec.ff:
                # the header states these figures, so each must be there
                register_comment(tables["register"])
                registers.add(frozen(tables["register"]))
            if spec.three_state:
                three_state_comment(tables["pulls"])
        except KeyError as error:
            raise Failure(f"{path} lacks {error}") from None
        except ValueError as error:
            raise Failure(f"{path}: {error}") from None
        slews = sorted(set(slews or ()) | {value for arc in tables["arcs"] for index in arc["index"].values() for value in index["slews"]})
        if "pulls" in tables:
            pulls.add(tuple(sorted(tables["pulls"].items())))
        kept.append(cell)
    if not kept:
        raise Failure(f"no cell of {library.name} {hook} {corner.name} can be written: {'; '.join(left)}")
    name = library_name(library, hook, corner)
    source = f"build/tables/{library.name}/{hook}/{corner.name}"
    if len(pulls) > 1:
        raise Failure(f"the three-state cells of {name} were characterised with different pulls")
    if len(registers) > 1:
        raise Failure(f"the flip-flops of {name} were characterised with different register figures")
    header = writer.header(name, source, dict(pulls.pop()) if pulls else None, dict(registers.pop()) if registers else None)
    lines = header + writer.templates_lines() + writer.waveform(slews) + body + ["}"]
    path = target(build, library, hook, corner)
    files.replace(path, "\n".join(lines) + "\n")
    return path, kept, left
