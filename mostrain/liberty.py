import json
from pathlib import Path

import numpy as np

from mostrain import files
from mostrain.errors import Failure
from mostrain.states import DISABLE

BOUNDARY = (236, 0)
WAVEFORM = "mostrain_ramp"
SUPPLIES = (("VGND", "primary_ground", "0"), ("VNB", "pwell", "0"), ("VPB", "nwell", "vdd"), ("VPWR", "primary_power", "vdd"))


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

    def template(self, kind, slews, loads):
        key = (kind, tuple(slews), tuple(loads))
        if key not in self.templates:
            prefix = "delay" if kind == "lu_table_template" else "energy"
            self.templates[key] = f"{prefix}_{len(slews)}x{len(loads)}_{len([one for one in self.templates if one[0] == kind]) + 1}"
        return self.templates[key]

    def times(self, values):
        return [value / self.conventions.time for value in values]

    def loads(self, values):
        return [value / self.conventions.capacitance for value in values]

    def table(self, name, kind, slews, loads, values, scale, indent):
        template = self.template(kind, slews, loads)
        return [f"{indent}{name} (\"{template}\") {{",
                f'{indent}    index_1("{row(self.times(slews))}");',
                f'{indent}    index_2("{row(self.loads(loads))}");',
                values_lines([[value / scale for value in entries] for entries in values], indent + "    "),
                f"{indent}}}"]

    def cell(self, name, cell, tables, cell_area):
        energy = self.conventions.capacitance * self.conventions.voltage ** 2
        lines = [f'    cell ("{name}") {{', f"        area : {number(cell_area)};",
                 f'        driver_waveform_rise : "{WAVEFORM}";', f'        driver_waveform_fall : "{WAVEFORM}";']
        leakages = [entry["power"] / self.conventions.leakage for entry in tables["leakage"]]
        lines.append(f"        cell_leakage_power : {number(float(np.mean(leakages)))};")
        for entry, value in zip(tables["leakage"], leakages):
            lines += ["        leakage_power () {", f'            when : "{entry["when"]}";', f"            value : {number(value)};", "        }"]
        for pin, kind, voltage in SUPPLIES:
            lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pin}";', "        }"]
        for pin in cell.inputs:
            capacitance = tables["capacitance"][pin]
            farads = {edge: capacitance[edge] / self.conventions.capacitance for edge in ("rise", "fall")}
            lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                      f"            capacitance : {number((farads['rise'] + farads['fall']) / 2)};",
                      f"            rise_capacitance : {number(farads['rise'])};",
                      f"            fall_capacitance : {number(farads['fall'])};",
                      f"            max_transition : {number(largest_slew(tables) / self.conventions.time)};",
                      '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]
        for pin, function in cell.outputs.items():
            axes = tables["outputs"][pin]
            lines += [f'        pin ("{pin}") {{', '            direction : "output";', f'            function : "({function})";',
                      f"            max_capacitance : {number(axes['max_capacitance'] / self.conventions.capacitance)};",
                      '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
            if pin in cell.three_state:
                farads = {edge: tables["off_capacitance"][pin][edge] / self.conventions.capacitance for edge in ("rise", "fall")}
                lines += [f'            three_state : "({cell.three_state[pin]})";',
                          f"            capacitance : {number((farads['rise'] + farads['fall']) / 2)};",
                          f"            rise_capacitance : {number(farads['rise'])};",
                          f"            fall_capacitance : {number(farads['fall'])};"]
            for arc in (arc for arc in tables["arcs"] if arc["pin"] == pin):
                lines += ["            timing () {", f'                related_pin : "{arc["related_pin"]}";',
                          f'                timing_sense : "{arc["timing_sense"]}";', f'                timing_type : "{arc["timing_type"]}";']
                for edge in ("rise", "fall"):
                    index = arc["index"][edge]
                    lines += self.table(f"cell_{edge}", "lu_table_template", index["slews"], index["loads"], arc[f"cell_{edge}"],
                                        self.conventions.time, " " * 16)
                    if arc["timing_type"] == DISABLE:
                        # an output let go has no transition, which the kit writes as a scalar zero
                        lines += [f'                {edge}_transition ("scalar") {{', '                    values("0");', "                }"]
                    else:
                        lines += self.table(f"{edge}_transition", "lu_table_template", index["slews"], index["loads"],
                                            arc[f"{edge}_transition"], self.conventions.time, " " * 16)
                lines.append("            }")
            for entry in (entry for entry in tables["power"] if entry["pin"] == pin):
                lines += ["            internal_power () {", f'                related_pin : "{entry["related_pin"]}";']
                for edge in ("rise", "fall"):
                    index = entry["index"][edge]
                    lines += self.table(f"{edge}_power", "power_lut_template", index["slews"], index["loads"], entry[f"{edge}_power"],
                                        energy, " " * 16)
                lines.append("            }")
            lines.append("        }")
        return lines + ["    }"]

    def header(self, name, source, pulls=None):
        conventions, corner = self.conventions, self.corner
        time_unit = {1e-9: "1ns", 1e-12: "1ps"}.get(conventions.time)
        load_unit = {1e-12: "pf", 1e-15: "ff"}.get(conventions.capacitance)
        leakage_unit = {1e-9: "1nW", 1e-12: "1pW", 1e-6: "1uW"}.get(conventions.leakage)
        if not (time_unit and load_unit and leakage_unit and conventions.voltage == 1.0):
            raise Failure(f"the units of {conventions.source} are not ones this writer spells")
        lines = [f'library ("{name}") {{',
                 f'    comment : "Written by mostrain liberty from {source}. Generated; do not edit.";',
                 *(three_state_comment(pulls) if pulls else []),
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
        for (kind, slews, loads), name in self.templates.items():
            variable = "input_net_transition" if kind == "lu_table_template" else "input_transition_time"
            lines += [f'    {kind} ("{name}") {{', f'        variable_1 : "{variable}";',
                      '        variable_2 : "total_output_net_capacitance";',
                      f'        index_1("{row(self.times(slews))}");', f'        index_2("{row(self.loads(loads))}");', "    }"]
        return lines


def three_state_comment(pulls):
    return ["    /* Three-state arcs. three_state_enable runs from the enable pin at its input threshold to the output crossing its",
            f"       output threshold. Before the edge a {pulls['hold_ohms'] / 1e3:g} kohm hold brings the undriven output to the opposite rail",
            f"       for {pulls['hold_seconds'] * 1e9:g} ns and then lets it go. three_state_disable runs from the enable pin at its input threshold",
            "       to the output moving 10 % of the swing from its driven level against a "
            f"{pulls['pull_ohms'] / 1e6:g} Mohm pull resistor to",
            "       the opposite rail; its cell_rise lets go of a low output and its cell_fall of a high one. */"]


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
    body, slews, kept, left, pulls = [], None, [], [], set()
    for cell in cells:
        path = Path(build, "tables", library.name, hook, corner.name, f"{library.full(cell)}.json")
        tables = read_tables(path)
        if tables.get("cell") != library.full(cell) or tables.get("corner", {}).get("name") != corner.name or tables.get("hook") != hook:
            raise Failure(f"{path} holds another cell, corner or hook")
        if tables.get("partial"):
            raise Failure(f"{path} holds the entries that the {tables['partial']} reads alone (--entries), so it is not written to Liberty")
        if tables.get("checks", []) is None:
            raise Failure(f"{path} was characterised without its centre and edge checks (--no-checks), so it is not written to Liberty")
        if tables["misses"]:
            worst = max(tables["misses"], key=lambda miss: abs(miss["direct"] - miss["interpolated"]))
            left.append(f"{cell} (interpolation misses a direct run by {abs(worst['direct'] - worst['interpolated']) * 1e12:.3g} ps)")
            continue
        try:
            body += writer.cell(library.full(cell), kit.cell(cell), tables, area(library, cell))
        except KeyError as error:
            raise Failure(f"{path} lacks {error}") from None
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
    lines = writer.header(name, source, dict(pulls.pop()) if pulls else None) + writer.templates_lines() + writer.waveform(slews) + body + ["}"]
    path = target(build, library, hook, corner)
    files.replace(path, "\n".join(lines) + "\n")
    return path, kept, left
