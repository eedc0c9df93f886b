import csv
import io
import math
from pathlib import Path

from mostrain import extract, files, layout
from mostrain.errors import Failure

JOINED_COLUMNS = ("finger", "device", "type", "w_um", "l_um", "gate", "drain", "source", "bulk")


def join(kit, library, cell, build):
    kit.cell(cell)
    full = library.full(cell)
    build = Path(build)
    fingers = {}
    for row in layout.read_fingers(build / "fingers" / library.name / f"{full}.csv"):
        if row["finger"] in fingers:
            raise Failure(f"{full}: finger {row['finger']} comes twice in the finger table")
        if not all(map(math.isfinite, (row[column] for column in layout.LENGTHS))):
            raise Failure(f"{full}: finger {row['finger']} has a length that is no finite number")
        if row["x0_um"] >= row["x1_um"] or row["y0_um"] >= row["y1_um"]:
            raise Failure(f"{full}: finger {row['finger']} has an empty gate box")
        fingers[row["finger"]] = row
    devices = {row["device"]: row for row in extract.read_devices(build / "extracted" / library.name / f"{full}.devices.csv")}

    # Magic places a device at the lower-left corner of its gate, on the edge of
    # the finger's gate box, so the box is closed and widened by the tolerance.
    holding = {name: [device for device in devices.values() if inside(device, finger)] for name, finger in fingers.items()}
    held = {name: [finger for finger, found in holding.items() if name in (device["device"] for device in found)] for name in devices}
    problems = []
    for name, found in holding.items():
        finger = fingers[name]
        if not found:
            problems.append(f"finger {name} holds no device (nearest: {nearest(finger, devices.values())})")
        elif len(found) > 1:
            problems.append(f"finger {name} holds devices {' and '.join(device['device'] for device in found)}")
        else:
            problems += differences(finger, found[0])
    for name, found in held.items():
        if not found:
            problems.append(f"device {name} lies in no finger (nearest: {nearest(devices[name], fingers.values())})")
        elif len(found) > 1:
            problems.append(f"device {name} lies in fingers {' and '.join(found)}")
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise Failure(f"{full}: {problems[0]}{more}")

    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(JOINED_COLUMNS)
    for name, (device,) in holding.items():
        writer.writerow([name, device["device"], device["type"], f"{device['w_um']:.4f}", f"{device['l_um']:.4f}",
                         device["gate"], device["drain"], device["source"], device["bulk"]])
    files.replace(build / "joined" / library.name / f"{full}.csv", stream.getvalue())
    pmos = sum(finger["type"] == "pmos" for finger in fingers.values())
    return f"{len(fingers)} fingers joined to {len(devices)} devices ({pmos} pmos, {len(fingers) - pmos} nmos)"


def inside(device, finger):
    margin = extract.TOLERANCE_UM
    return (finger["x0_um"] - margin <= device["x_um"] <= finger["x1_um"] + margin
            and finger["y0_um"] - margin <= device["y_um"] <= finger["y1_um"] + margin)


def differences(finger, device):
    found = []
    pair = f"finger {finger['finger']} and device {device['device']}"
    if finger["type"] != device["type"]:
        found.append(f"{pair} differ in type ({finger['type']} against {device['type']})")
    for key, label in (("w_um", "W"), ("l_um", "L")):
        if abs(finger[key] - device[key]) > extract.TOLERANCE_UM:
            found.append(f"{pair} differ in {label} ({finger[key]:.4f} um against {device[key]:.4f} um)")
    return found


def nearest(thing, others):
    def centre(row):
        if "x_um" in row:
            return row["x_um"], row["y_um"]
        return (row["x0_um"] + row["x1_um"]) / 2, (row["y0_um"] + row["y1_um"]) / 2

    x, y = centre(thing)
    best = min(others, key=lambda other: math.dist((x, y), centre(other)), default=None)
    if best is None:
        return "none"
    return f"{best.get('finger') or best.get('device')} at {math.dist((x, y), centre(best)):.3f} um"


def read(path):
    """{finger: row} of a joined table."""
    rows = files.table(path, "joined table", JOINED_COLUMNS, key="finger")
    return {row["finger"]: row for row in rows}
