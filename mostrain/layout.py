import csv
import io
import math
from pathlib import Path

import klayout.db as db

from mostrain import files
from mostrain.errors import Failure

NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
HEADER = ("finger", "type", "w_um", "l_um", "x0_um", "y0_um", "x1_um", "y1_um", "lod_left_um", "lod_right_um", "well_um", "island")
LENGTHS = ("w_um", "l_um", "x0_um", "y0_um", "x1_um", "y1_um", "lod_left_um", "lod_right_um", "well_um")
TYPES = ("nmos", "pmos")
GDS_OPENING = b"\x00\x06\x00\x02"


def measure(kit, library, cell, build):
    """Measure one cell of a library and write its finger table. Returns a one-line summary."""
    path = library.gds_path()
    name = library.full(cell)
    rows = fingers(read(path), name, path)
    files.replace(target(build, library, cell), table(rows))
    pmos = sum(1 for row in rows if row["type"] == "pmos")
    islands = len({row["island"] for row in rows})
    return f"{len(rows)} fingers, {pmos} pmos, {islands} islands"


def target(build, library, cell):
    return Path(build, "fingers", library.name, f"{library.full(cell)}.csv")


def read(path, wanted=(NWELL, DIFF, POLY)):
    """The given layers of a GDS file, the poly, diffusion and n-well by default."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"GDS file {path} is missing")
    with path.open("rb") as stream:
        opening = stream.read(len(GDS_OPENING))
    if opening != GDS_OPENING:
        raise Failure(f"{path} is not a GDS file (it does not open with a GDS HEADER record)")

    # only the layers wanted are loaded, which makes a kit GDS read about twenty times faster
    layers = db.LayerMap()
    for index, (number, datatype) in enumerate(wanted):
        layers.map(db.LayerInfo(number, datatype), index)
    options = db.LoadLayoutOptions()
    options.layer_map = layers
    options.create_other_layers = False
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise Failure(f"{path} cannot be read as GDS: {str(error).splitlines()[0]}") from None
    return layout


def fingers(layout, name, source):
    """Every finger of cell `name`, flattened in the cell's own frame, as rows of the finger table in their fixed order."""
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"{source} has no cell {name}")
    nwell, diff, poly = (region(layout, cell, layer) for layer in (NWELL, DIFF, POLY))
    gates = list((poly & diff).merged().each())
    if not gates:
        raise Failure(f"cell {name} in {source} has no poly (66/20) over diffusion (65/20)")
    if nwell.is_empty():
        raise Failure(f"cell {name} in {source} has no n-well (64/20), so no gate-to-well distance can be taken")
    islands = list(diff.merged().each())
    boundary = list(nwell.merged().edges().each())
    dbu = layout.dbu

    found = []
    for gate in gates:
        box = gate.bbox()
        where = f"finger at {box_text(box, dbu)} um in cell {name}"
        if not gate.is_box():
            raise Failure(f"{where} is not a rectangle, so it has no single W and L")
        kind = device_type(box, nwell, where)
        island = next(index for index, shape in enumerate(islands) if shape.inside(box.center()))
        across_x = channel_along_x(box, poly, where)

        # in the frame mirrored at 45 degrees a vertical channel runs along x, and its lower edge becomes the left one
        frame = db.Trans() if across_x else db.Trans.M45
        gate_in_frame = frame * box
        length = gate_in_frame.width() * dbu
        width = gate_in_frame.height() * dbu
        cuts = lod_cuts(frame * islands[island], gate_in_frame, where)
        found.append({
            "type": kind,
            "w_um": width,
            "l_um": length,
            "x0_um": box.left * dbu,
            "y0_um": box.bottom * dbu,
            "x1_um": box.right * dbu,
            "y1_um": box.top * dbu,
            "lod_left_um": bsim4_lod([(w * dbu, left * dbu) for w, left, _ in cuts], length),
            "lod_right_um": bsim4_lod([(w * dbu, right * dbu) for w, _, right in cuts], length),
            "well_um": min(distance(box, edge) for edge in boundary) * dbu,
            "island": island,
        })

    found.sort(key=lambda row: (row["type"], row["x0_um"], row["y0_um"]))
    numbers = {}
    for row in found:
        numbers.setdefault(row["island"], len(numbers) + 1)
    for number, row in enumerate(found, 1):
        row["finger"] = f"F{number}"
        row["island"] = f"I{numbers[row['island']]}"
    return found


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def device_type(box, nwell, where):
    gate = db.Region(box)
    if not gate.inside(nwell).is_empty():
        return "pmos"
    if not gate.outside(nwell).is_empty():
        return "nmos"
    raise Failure(f"{where} lies partly in n-well, so it is neither pmos nor nmos")


def channel_along_x(box, poly, where):
    """True where poly crosses the gate vertically. The source and drain sides have no poly beyond them; the other two sides have poly beyond them over their whole length."""
    left = db.Box(box.left - 1, box.bottom, box.left, box.top)
    right = db.Box(box.right, box.bottom, box.right + 1, box.top)
    bottom = db.Box(box.left, box.bottom - 1, box.right, box.bottom)
    top = db.Box(box.left, box.top, box.right, box.top + 1)
    if clear(poly, left) and clear(poly, right) and covered(poly, bottom) and covered(poly, top):
        return True
    if clear(poly, bottom) and clear(poly, top) and covered(poly, left) and covered(poly, right):
        return False
    raise Failure(f"{where} has no channel direction, because poly does not cross its diffusion as one straight stripe")


def clear(shapes, box):
    return (shapes & db.Region(box)).is_empty()


def covered(shapes, box):
    return (db.Region(box) - shapes).is_empty()


def lod_cuts(island, gate, where):
    """(width, left, right) in database units for each cut across the gate width in which the island's run along x is constant."""
    levels = {gate.bottom, gate.top}
    for edge in island.each_edge():
        levels.update(y for y in (edge.p1.y, edge.p2.y) if gate.bottom < y < gate.top)
    levels = sorted(levels)
    shape = db.Region(island)
    span = island.bbox()
    cuts = []
    for low, high in zip(levels, levels[1:]):
        strip = shape & db.Region(db.Box(span.left, low, span.right, high))
        runs = list(strip.overlapping(db.Region(db.Box(gate.left, low, gate.right, high))).each())
        if len(runs) != 1 or not runs[0].is_box():
            raise Failure(f"{where} sits in a diffusion island that is not Manhattan, so its LOD cannot be cut")
        run = runs[0].bbox()
        cuts.append((high - low, gate.left - run.left, run.right - gate.right))
    return cuts


def bsim4_lod(cuts, length):
    """The LOD of a non-rectangular island as BSIM4 combines it, 1/(SA + L/2) averaged over the cuts by width."""
    width = sum(w for w, _ in cuts)
    inverse = sum(w / (side + length / 2) for w, side in cuts) / width
    return 1 / inverse - length / 2


def distance(box, edge):
    """Shortest distance between a box and an edge, in database units."""
    if edge.clipped(box) is not None:
        return 0.0
    corners = (box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom))
    return min([point_to_box(point, box) for point in (edge.p1, edge.p2)] + [point_to_edge(point, edge) for point in corners])


def point_to_box(point, box):
    return math.hypot(max(box.left - point.x, 0, point.x - box.right), max(box.bottom - point.y, 0, point.y - box.top))


def point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
    along = min(max(along, 0.0), 1.0)
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def box_text(box, dbu):
    return f"({box.left * dbu:.4f}, {box.bottom * dbu:.4f}; {box.right * dbu:.4f}, {box.top * dbu:.4f})"


def table(rows):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        writer.writerow([row[column] if column not in LENGTHS else f"{row[column]:.4f}" for column in HEADER])
    return stream.getvalue()


def read_fingers(path):
    """The rows of a finger table, lengths as floats in micrometres."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise Failure(f"finger table {path} is missing") from None
    records = list(csv.reader(lines))
    if not records or tuple(records[0]) != HEADER:
        raise Failure(f"{path} does not open with the finger table header {','.join(HEADER)}")
    rows = []
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(HEADER):
            raise Failure(f"{path} line {number} has {len(record)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, record))
        if row["type"] not in TYPES:
            raise Failure(f"{path} line {number} has type {row['type']!r}, not nmos or pmos")
        try:
            for column in LENGTHS:
                row[column] = float(row[column])
        except ValueError:
            raise Failure(f"{path} line {number} has {column} {row[column]!r}, which is no number") from None
        rows.append(row)
    if not rows:
        raise Failure(f"finger table {path} has no fingers")
    return rows
