import json
import math
import time
from pathlib import Path

from mostrain import devices, extract, files, hook, spice
from mostrain import kit as kits
from mostrain.errors import Failure

FREQUENCY_HZ = 1e6
CORNER = "tt_025"
SEED = 1
DERATE = 0.9
# idmult must leave every capacitance of the plain finger within this fraction
BOUND = 0.001
# the replica counts as capacitance-free below this magnitude, a thousandth of a femtofarad
ZERO_F = 1e-21
DIGITS = 12

DESIGN = {"pfet_01v8_hvt": (1.0, 0.15), "nfet_01v8": (0.65, 0.15)}
HOOKS = ("plain", "mulu0", "delvto", "idmult")
# |Vgs| and |Vds| in volts, with source and bulk on the source rail
BIASES = {"off": (0.0, 1.8), "saturation": (1.8, 1.8), "linear": (1.8, 0.1)}
# each capacitance as (the terminal whose current is read, the terminal that carries the unit AC source)
QUANTITIES = {"cgg": ("g", "g"), "cgd": ("g", "d"), "cdd": ("d", "d"), "css": ("s", "s")}
JUNCTIONS = ("ad", "as", "pd", "ps")
CALIBRATION = ("device", "w_um", "l_um", "derate", "mulu0", "added_delvto_v")


def ten_percent(build):
    """{device: (mulu0, added delvto in V)} of the calibration that loses 10 % at each design finger."""
    path = Path(build, "calibration", "ten_percent.csv")
    rows = list(enumerate(files.table(path, "calibration table", CALIBRATION[:1], CALIBRATION[1:]), 2))

    found = {}
    for device, (w_um, l_um) in DESIGN.items():
        matches = [(number, row) for number, row in rows if row["device"] == device
                   and abs(row["w_um"] - w_um) <= extract.TOLERANCE_UM and abs(row["l_um"] - l_um) <= extract.TOLERANCE_UM]
        if len(matches) != 1:
            raise Failure(f"{path} holds {len(matches)} rows for {device} W {w_um:g} L {l_um:g} where one was expected")
        number, row = matches[0]
        if abs(row["derate"] - DERATE) > 1e-7:
            raise Failure(f"{path} line {number}: {device} is calibrated for derate {row['derate']:.7g}, not {DERATE:g}")
        found[device] = (row["mulu0"], row["added_delvto_v"])
    return found


def sizes(kit, build):
    """{(model, w_um, l_um): parameters} of every device in the six cells of both libraries.

    Each size gets the largest drain and source areas and perimeters of its fingers, so the area and perimeter
    junction terms are exercised as the netlists exercise them."""
    found = {}
    for library in kit.libraries.values():
        for cell in kit.cells:
            full = library.full(cell)
            folder = Path(build, "extracted", library.name)
            table = extract.read_devices(folder / f"{full}.devices.csv")
            path = folder / f"{full}.spice"
            if not path.is_file():
                raise Failure(f"{path} is missing; run mostrain extract first")
            lines = {device.name: device.line for device in extract.Netlist.read(path, full).devices}
            for row in table:
                if row["device"] not in lines:
                    raise Failure(f"{path} has no device {row['device']} of its device table")
                given = dict(word.split("=", 1) for word in lines[row["device"]].split()[6:] if "=" in word)
                try:
                    junction = {name: float(given[name]) for name in JUNCTIONS}
                except (KeyError, ValueError):
                    raise Failure(f"{path}: {row['device']} does not state {', '.join(JUNCTIONS)} as numbers") from None
                key = (row["model"], round(row["w_um"], 4), round(row["l_um"], 4))
                largest = found.setdefault(key, dict.fromkeys(JUNCTIONS, 0.0))
                for name in JUNCTIONS:
                    largest[name] = max(largest[name], junction[name])
    return {key: f"w={key[1]:g} l={key[2]:g} " + " ".join(f"{name}={value:g}" for name, value in junction.items())
            for key, junction in sorted(found.items())}


def voltages(model, bias, rail):
    """Terminal voltages (drain, gate, source, bulk) of one bias point."""
    gate_source, drain_source = BIASES[bias]
    if extract.MODELS[model] == "pmos":
        return (rail - drain_source, rail - gate_source, rail, rail)
    return (drain_source, gate_source, 0.0, 0.0)


def circuits(kit, build):
    """The rows to measure, each with the instance lines of its device."""
    calibration = ten_percent(build)
    in_use = sizes(kit, build)
    wanted = []
    for device, (w_um, l_um) in DESIGN.items():
        model = devices.PREFIX + device
        parameters = in_use.get((model, w_um, l_um))
        if parameters is None:
            raise Failure(f"no cell uses {device} at W {w_um:g} L {l_um:g}, the finger that the check measures")
        mulu0, added_delvto = calibration[device]
        values = {"plain": None, "mulu0": mulu0, "delvto": added_delvto, "idmult": DERATE}
        for hook_name in HOOKS:
            wanted.append({"kind": "finger", "device": device, "model": model, "w_um": w_um, "l_um": l_um,
                           "parameters": parameters, "hook": hook_name, "value": values[hook_name]})
    for (model, w_um, l_um), parameters in in_use.items():
        wanted.append({"kind": "replica", "device": hook.device_name(model), "model": model, "w_um": w_um, "l_um": l_um,
                       "parameters": parameters, "hook": "replica", "value": None})
    return wanted


def instance_lines(item, instance, nodes):
    model, parameters, value = item["model"], item["parameters"], item["value"]
    if item["hook"] == "plain":
        return [f"{instance} {' '.join(nodes)} {model} {parameters}"]
    if item["hook"] == "replica":
        return [f"{instance} {' '.join(nodes)} {devices.REPLICA}{hook.device_name(model)} {parameters}"]
    hooks = {"mulu0": hook.mulu0, "delvto": hook.delvto, "idmult": hook.idmult}
    return hooks[item["hook"]](instance, nodes, model, parameters, value)


def deck(wanted, corner, hooks):
    """One copy of each device for every bias point and every excited terminal, all solved by one AC analysis."""
    lines = [f"* mostrain capacitance at {corner.name}", spice.models(corner), f'.include "{hooks}"',
             f".temp {corner.temp:g}", f".option seed={SEED}"]
    copies = []
    for index, item in enumerate(wanted):
        for bias in BIASES:
            for excited in sorted({terminal for _, terminal in QUANTITIES.values()}):
                label = f"k{len(copies)}"
                nodes = [f"{label}_{terminal}" for terminal in "dgsb"]
                lines += instance_lines(item, f"X{label}", nodes)
                for terminal, node, volts in zip("dgsb", nodes, voltages(item["model"], bias, corner.vdd)):
                    lines.append(f"v{label}_{terminal} {node} 0 dc {volts:g}" + (" ac 1" if terminal == excited else ""))
                copies.append((label, index, bias, excited))
    return "\n".join(lines + [".end"]) + "\n", copies


def measure(kit, build):
    """The rows of the check: Cgg, Cgd, Cdd and Css in farads of each design finger and hook and of each replica size."""
    build = Path(build)
    corner = kits.corners("hd")[CORNER]
    wanted = circuits(kit, build)
    hooks = (build / "devices" / "hooks.spice").resolve()
    if not hooks.is_file():
        raise Failure(f"{hooks} is missing; run mostrain devices first")
    text, copies = deck(wanted, corner, hooks)

    # ngspice counts a voltage source's current from its positive node through the source, so the current that flows
    # from a source into its terminal is -i(v) and C_ij = Im(i(v_i)) / (2 pi f), C_jj = -Im(i(v_j)) / (2 pi f)
    commands = [f"set numdgt={DIGITS}", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for label, _, _, excited in copies:
        for read in sorted({read for read, terminal in QUANTITIES.values() if terminal == excited}):
            commands += [f"let {label}_{read} = imag(i(v{label}_{read}))", f"print {label}_{read}"]
    with spice.Session(build / "work" / "capacitance", text) as session:
        values = session.send("\n".join(commands))

    omega = 2 * math.pi * FREQUENCY_HZ
    rows = {}
    for label, index, bias, excited in copies:
        item = wanted[index]
        row = rows.setdefault((index, bias), {**item, "bias": bias, **{f"{quantity}_f": None for quantity in QUANTITIES}})
        for quantity, (read, terminal) in QUANTITIES.items():
            if terminal != excited:
                continue
            name = f"{label}_{read}"
            if name not in values:
                raise Failure(f"ngspice printed no {name} ({item['device']} {item['hook']} {bias}); "
                              f"see {build / 'work' / 'capacitance' / 'ngspice.log'}")
            row[f"{quantity}_f"] = (values[name] if read != terminal else -values[name]) / omega
    return list(rows.values())


def finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def check(rows):
    """The failures of the check, one line each; empty when every row is present and within its limit."""
    failures = []
    fingers, replicas = {}, {}
    for row in rows:
        if row.get("kind") == "finger":
            key = (row.get("device"), row.get("hook"), row.get("bias"))
            if key in fingers:
                failures.append(f"{' '.join(map(str, key))} comes twice")
            fingers[key] = row
        elif row.get("kind") == "replica":
            key = (row.get("model"), row.get("w_um"), row.get("l_um"), row.get("bias"))
            if key in replicas:
                failures.append(f"replica {' '.join(map(str, key))} comes twice")
            replicas[key] = row
        else:
            failures.append(f"a row of kind {row.get('kind')!r} is neither a finger nor a replica")

    for device in DESIGN:
        for bias in BIASES:
            plain = fingers.get((device, "plain", bias))
            for hook_name in HOOKS:
                row = fingers.get((device, hook_name, bias))
                if row is None:
                    failures.append(f"{device} {hook_name} {bias}: no row")
                    continue
                for quantity in QUANTITIES:
                    if not finite(row.get(f"{quantity}_f")):
                        failures.append(f"{device} {hook_name} {bias}: {quantity} has no value")
                if hook_name != "idmult" or plain is None:
                    continue
                for quantity in QUANTITIES:
                    hooked, reference = row.get(f"{quantity}_f"), plain.get(f"{quantity}_f")
                    if not finite(hooked) or not finite(reference):
                        continue
                    if reference == 0:
                        failures.append(f"{device} plain {bias}: {quantity} is zero, so idmult cannot be compared")
                    elif abs(hooked / reference - 1) > BOUND:
                        failures.append(f"{device} idmult {bias}: {quantity} {hooked * 1e15:.6f} fF against plain "
                                        f"{reference * 1e15:.6f} fF ({(hooked / reference - 1) * 100:+.4f} %, "
                                        f"bound {BOUND * 100:g} %)")

    if not replicas:
        failures.append("no replica row")
    for model, w_um, l_um in sorted({key[:3] for key in replicas}, key=str):
        for bias in BIASES:
            row = replicas.get((model, w_um, l_um, bias))
            where = f"replica {model} W {w_um} L {l_um} {bias}"
            if row is None:
                failures.append(f"{where}: no row")
                continue
            for quantity in QUANTITIES:
                value = row.get(f"{quantity}_f")
                if not finite(value):
                    failures.append(f"{where}: {quantity} has no value")
                elif abs(value) >= ZERO_F:
                    failures.append(f"{where}: {quantity} is {value:.3e} F, not below {ZERO_F:g} F")
    return failures


def femtofarads(value):
    return f"{value * 1e15:.4f}" if finite(value) else "none"


def table(rows):
    """A Markdown table of the fingers in fF with each hook's change against plain, and the replica's largest magnitude."""
    plain = {(row["device"], row["bias"]): row for row in rows if row.get("kind") == "finger" and row.get("hook") == "plain"}
    lines = ["| device | hook | bias point | Cgg (fF) | Cgd (fF) | Cdd (fF) | Css (fF) "
             "| Cgg change (%) | Cgd change (%) | Cdd change (%) | Css change (%) |",
             "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for row in (row for row in rows if row.get("kind") == "finger"):
        reference = plain.get((row["device"], row["bias"]))
        changes = []
        for quantity in QUANTITIES:
            hooked, base = row.get(f"{quantity}_f"), (reference or {}).get(f"{quantity}_f")
            if row["hook"] == "plain":
                changes.append("")
            elif finite(hooked) and finite(base) and base != 0:
                changes.append(f"{(hooked / base - 1) * 100:+.4f}")
            else:
                changes.append("none")
        lines.append(f"| {row['device']} | {row['hook']} | {row['bias']} | "
                     + " | ".join(femtofarads(row.get(f"{quantity}_f")) for quantity in QUANTITIES) + " | " + " | ".join(changes) + " |")

    sizes, values = {}, {}
    for row in rows:
        if row.get("kind") == "replica":
            sizes.setdefault(row["device"], set()).add((row["w_um"], row["l_um"]))
            values.setdefault(row["device"], []).extend(row.get(f"{quantity}_f") for quantity in QUANTITIES)
    lines += ["", "| replica of | device sizes | largest magnitude (fF) |", "|---|---:|---:|"]
    for device in sorted(sizes):
        largest = f"{max(abs(value) for value in values[device]) * 1e15:.3g}" if all(map(finite, values[device])) else "none"
        lines.append(f"| {device} | {len(sizes[device])} | {largest} |")
    return "\n".join(lines)


def run(kit, build):
    """Measure, write build/checks/capacitance.json and .md, print the table, and fail naming each failure."""
    build = Path(build)
    began = time.monotonic()
    rows = measure(kit, build)
    seconds = time.monotonic() - began
    failures = check(rows)
    shown = table(rows)
    files.replace(build / "checks" / "capacitance.json", json.dumps(rows, indent=1) + "\n")
    outcome = (f"{len(failures)} failures.\n\n" + "\n".join(f"- {failure}" for failure in failures) if failures else
               f"Every idmult capacitance is within {BOUND * 100:g} % of the plain finger's, and every replica capacitance "
               f"is below {ZERO_F:g} F.")
    files.replace(build / "checks" / "capacitance.md",
                  f"# Capacitance check\n\nWritten by `mostrain capacitance` in the build{files.revision()}. The capacitances come from one AC analysis at "
                  f"{FREQUENCY_HZ / 1e6:g} MHz at corner {CORNER}, which took {seconds:.1f} s.\n\n{shown}\n\n{outcome}\n")
    print(shown, flush=True)
    print(f"capacitance: {len(rows)} rows measured in {seconds:.1f} s", flush=True)
    if failures:
        raise Failure(f"capacitance: {len(failures)} failures: " + "; ".join(failures))
    return rows
