import dataclasses
from pathlib import Path

from mostrain import files, layout
from mostrain.errors import Failure

LIMIT_UM = 0.005
BOX = ("x0_um", "y0_um", "x1_um", "y1_um")
QUANTITIES = ("w_um", "l_um", "lod_left_um", "lod_right_um", "well_um")


@dataclasses.dataclass(frozen=True)
class Labels:
    path: Path
    library: str
    cell: str
    asymmetric: str
    fingers: tuple


def load(path):
    """A labelled-finger file. `asymmetric` is empty where the file names no asymmetric finger."""
    path = Path(path)
    table = files.toml(path, "labelled file")
    try:
        library, cell, method = (text(table[key], key) for key in ("library", "cell", "method"))
        asymmetric = text(table["asymmetric"], "asymmetric") if "asymmetric" in table else ""
        fingers = tuple(finger(entry) for entry in table["finger"])
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"labelled file {path} lacks or misstates {error}") from None

    names = [entry["name"] for entry in fingers]
    if not fingers:
        raise Failure(f"labelled file {path} labels no finger")
    if len(set(names)) != len(names):
        raise Failure(f"labelled file {path} names a finger twice")
    if asymmetric:
        if asymmetric not in names:
            raise Failure(f"labelled file {path} names {asymmetric} as asymmetric but labels no such finger")
        chosen = fingers[names.index(asymmetric)]
        if abs(chosen["lod_left_um"] - chosen["lod_right_um"]) <= LIMIT_UM:
            raise Failure(f"labelled file {path} names {asymmetric} as asymmetric, but its LOD left and right are equal")
    return Labels(path, library, cell, asymmetric, fingers)


def text(value, key):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{key} (not a text)")
    return value


def finger(entry):
    name = text(entry["name"], "name")
    if entry["type"] not in layout.TYPES:
        raise ValueError(f"type of {name} (not nmos or pmos)")
    gate = entry["gate_um"]
    if not isinstance(gate, list) or len(gate) != 4 or not all(number(value) for value in gate):
        raise ValueError(f"gate_um of {name} (not four numbers)")
    if not (gate[0] < gate[2] and gate[1] < gate[3]):
        raise ValueError(f"gate_um of {name} (not x0, y0, x1, y1 with x0 < x1 and y0 < y1)")
    row = {"name": name, "type": entry["type"], **dict(zip(BOX, (float(value) for value in gate)))}
    for quantity in QUANTITIES:
        if not number(entry[quantity]):
            raise ValueError(f"{quantity} of {name} (not a number)")
        row[quantity] = float(entry[quantity])
    return row


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def compare(labels, measured):
    """Each labelled finger against the measured finger with the same gate box, within 5 nm. Raises one Failure naming every difference."""
    problems = []
    largest = 0.0
    for label in labels.fingers:
        where = f"{label['name']} at ({', '.join(f'{label[key]:.4f}' for key in BOX)}) um"
        matches = [row for row in measured if all(abs(row[key] - label[key]) <= LIMIT_UM for key in BOX)]
        if len(matches) != 1:
            problems.append(f"{where} matches {len(matches)} measured fingers, not one")
            continue
        row = matches[0]
        if row["type"] != label["type"]:
            problems.append(f"{where} is measured {row['type']} but labelled {label['type']}")
        for quantity in QUANTITIES:
            difference = abs(row[quantity] - label[quantity])
            largest = max(largest, difference)
            if difference > LIMIT_UM:
                problems.append(f"{where} {quantity} is measured {row[quantity]:.4f} but labelled {label[quantity]:.4f}")
    if problems:
        raise Failure(f"labelled fingers of {labels.library} {labels.cell} ({labels.path}): " + "; ".join(problems))
    return f"{len(labels.fingers)} labelled fingers agree within {LIMIT_UM * 1000:g} nm (largest difference {largest * 1000:.2f} nm)"


def check(kit, path, build):
    """Compare a labelled-finger file with the finger table that the measure step wrote under build."""
    labels = load(path)
    library = kit.library(labels.library)
    kit.cell(labels.cell)
    return compare(labels, layout.read_fingers(layout.target(build, library, labels.cell)))
