import re
from pathlib import Path

from mostrain import derate, devices, files, join
from mostrain.errors import Failure

HOOKS = ("nominal", "mulu0", "delvto", "idmult")
CALIBRATION_COLUMNS = ("cell", "finger", "device", "model")
CALIBRATION_NUMBERS = ("w_um", "l_um", "derate", "mulu0", "added_delvto_v")
DIGITS = 10


def device_name(model):
    if not model.startswith(devices.PREFIX) or model[len(devices.PREFIX):] not in devices.DEVICES:
        raise Failure(f"{model} is no device that the hooks know ({', '.join(devices.DEVICES)})")
    return model[len(devices.PREFIX):]


def idmult(instance, nodes, model, parameters, factor):
    """The lines that keep the kit's device and take (1 - factor) of its current back through a sensed replica.

    The replica sits on voltage-controlled copies of the four terminals, so its own current never flows in the cell;
    tied to the finger's nodes it would add a second finger's current instead (design review DR5)."""
    device = device_name(model)
    drain, gate, source, bulk = nodes
    label = f"hook_{instance.lower()}"
    copies = dict(zip("dgsb", nodes))
    lines = [f"{instance} {' '.join(nodes)} {model} {parameters}".rstrip(),
             *(f"E{instance}_{terminal} {label}_{terminal} 0 {node} 0 1" for terminal, node in copies.items()),
             f"V{instance}_sense {label}_d {label}_replica 0",
             f"X{instance}_replica {label}_replica {label}_g {label}_s {label}_b {devices.REPLICA}{device} {parameters}".rstrip(),
             f"F{instance}_taken {source} {drain} V{instance}_sense {1 - factor:.{DIGITS}g}"]
    return lines


def mulu0(instance, nodes, model, parameters, value):
    return [f"{instance} {' '.join(nodes)} {devices.HOOKED}{device_name(model)} {parameters} mulu0={value:.{DIGITS}g}".replace("  ", " ")]


def delvto(instance, nodes, model, parameters, value):
    return [f"{instance} {' '.join(nodes)} {devices.HOOKED}{device_name(model)} {parameters} added_delvto={value:.{DIGITS}g}".replace("  ", " ")]


WRITERS = {"idmult": idmult, "mulu0": mulu0, "delvto": delvto}
PARAMETERS = {"mulu0": "mulu0", "delvto": "added_delvto_v"}


def read_calibration(path):
    """{(cell, finger): row} of a calibration table, values as floats."""
    rows = {}
    for number, row in enumerate(files.table(path, "calibration table", CALIBRATION_COLUMNS, CALIBRATION_NUMBERS), 2):
        key = (row["cell"], row["finger"])
        if key in rows:
            raise Failure(f"{path} line {number}: {row['cell']} {row['finger']} comes twice")
        rows[key] = row
    return rows


def instances(text, full, where):
    """The device lines of a cell's extracted netlist: {instance: (line number, nodes, model, parameters)}."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(full)}\s.*?^\.ends\b", text)
    if not match:
        raise Failure(f"{where} has no .subckt {full}")
    found = {}
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or "=" in "".join(words[1:6]):
            raise Failure(f"{where} line {number + 1}: a device line without four nodes and a model")
        found[words[0]] = (number, words[1:5], words[5], " ".join(words[6:]))
    return found


def hook(kit, library, cell, build, calibration=None):
    """Write the four netlists of one cell: nominal (the extracted one) and one per hook."""
    full = library.full(cell)
    build = Path(build)
    source = build / "extracted" / library.name / f"{full}.spice"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise Failure(f"{source} is missing; run mostrain extract first") from None
    found = instances(text, full, source)
    joined = {finger: row["device"] for finger, row in join.read(build / "joined" / library.name / f"{full}.csv").items()}
    derates = derate.read(build, library, cell)
    if set(derates) != set(joined):
        raise Failure(f"{full}: the derate table and the joined table name different fingers")
    hooked = {joined[finger]: row["derate"] for finger, row in derates.items() if row["derate"] != 1}
    if hooked and calibration is None:
        calibration = read_calibration(build / "calibration" / f"{library.name}.csv")
    fingers = {device: finger for finger, device in joined.items()}
    for instance in hooked:
        if instance not in found:
            raise Failure(f"{source} has no device {instance}")

    written = []
    for hook_name in HOOKS:
        if hook_name == "nominal":
            values = {}
        elif hook_name == "idmult":
            values = dict(hooked)
        else:
            values = {instance: calibrated(calibration, full, fingers[instance], factor)[PARAMETERS[hook_name]]
                      for instance, factor in hooked.items()}
        path = build / "netlists" / library.name / hook_name / f"{full}.spice"
        write(path, f"* {full} hooked by mostrain hook ({hook_name}); written from {source}", text, found, hook_name, values)
        written.append(path)
    return f"{len(hooked)} hooked fingers, {len(written)} netlists"


def calibrated(calibration, full, finger, factor):
    row = calibration.get((full, finger))
    if row is None:
        raise Failure(f"the calibration table has no row for {full} {finger}")
    if abs(row["derate"] - factor) > 1e-7:
        raise Failure(f"{full} {finger}: calibrated for derate {row['derate']:.7g}, "
                      f"but the derate table now gives {factor:.7g}; run mostrain calibrate again")
    return row


def write(path, head, text, found, hook_name, values):
    """Write a cell's netlist under a head line with each instance in values hooked. A value is the finger's derate for idmult,
    or its mulu0 or added delvto; nominal takes no values."""
    lines = text.splitlines()

    # devices are replaced from the last line up, so the earlier line numbers stay valid
    for instance in sorted(values, key=lambda name: found[name][0], reverse=True):
        number, nodes, model, parameters = found[instance]
        lines[number:number + 1] = WRITERS[hook_name](instance, nodes, model, parameters, values[instance])
    files.replace(path, "\n".join([head, *lines]) + "\n")
