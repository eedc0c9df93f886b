import csv
import dataclasses
import io
import json
import math
import re
import tomllib
from pathlib import Path

from mostrain import files, layout
from mostrain.errors import Failure

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models" / "derate.toml"

# The talk's figure for what proximity effects take from a FET's current
# ("Layout-Dependent Proximity Effects in Deep Nanoscale CMOS", slide "Why should I care about this?").
WORST_LOSS = 0.10

DECLARED = ("saref_um", "a_lod_um", "a_wpe", "lambda_wpe_um")
COLUMNS = ("finger", "type", "w_um", "l_um", "lod_left_um", "lod_right_um", "well_um",
           "stress_per_um", "lod_term", "wpe_term", "loss", "derate")
NUMBERS = COLUMNS[2:]
DISTANCES = ("w_um", "l_um", "lod_left_um", "lod_right_um", "well_um")
PERCENT_BINS = 10


@dataclasses.dataclass(frozen=True)
class Model:
    saref_um: float
    a_lod_um: float
    a_wpe: float
    lambda_wpe_um: float
    k: float | None
    run: str | None


def load(path=MODEL, sizing=False):
    """The declared derate model. Only sizing, which writes K, may read a file without K."""
    path = Path(path)
    table = files.toml(path, "derate model")
    unknown = [name for name in table if name not in (*DECLARED, "k")]
    if unknown:
        raise Failure(f"{path} declares {unknown[0]}, which the derate model does not know")
    values = {name: declared(path, table, name, "reason") for name in DECLARED}
    if sizing:
        return Model(**values, k=None, run=None)
    return Model(**values, k=declared(path, table, "k", "run"), run=table["k"]["run"])


def declared(path, table, name, text):
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise Failure(f"{path} has no table [{name}]")
    for key in entry:
        if key not in ("value", text):
            raise Failure(f"{path}: [{name}] holds {key}, which the derate model does not know")
    for key in ("value", text):
        if key not in entry:
            raise Failure(f"{path}: [{name}] has no {key}")
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Failure(f"{path}: [{name}] value {value!r} is no number")
    if not (math.isfinite(value) and value > 0):
        raise Failure(f"{path}: [{name}] value {value} is not a positive finite number")
    if not isinstance(entry[text], str) or not entry[text].strip():
        raise Failure(f"{path}: [{name}] {text} is no text")
    return float(value)


def terms(row, model):
    """The stress of one finger in 1/um, and its LOD and well terms before K."""
    half = row["l_um"] / 2
    stress = 1 / (row["lod_left_um"] + half) + 1 / (row["lod_right_um"] + half) - 2 / (model.saref_um + half)
    return stress, model.a_lod_um * max(stress, 0.0), model.a_wpe * math.exp(-row["well_um"] / model.lambda_wpe_um)


def unscaled(row, model):
    """The loss of one PMOS finger before K."""
    _, lod, wpe = terms(row, model)
    return lod + wpe


def fingers(path, full):
    """The rows of one finger table, checked for the distances that the model reads."""
    rows = layout.read_fingers(path)
    seen = set()
    for row in rows:
        name = row["finger"]
        if name in seen:
            raise Failure(f"{full}: finger {name} comes twice in the finger table")
        seen.add(name)
        for column in DISTANCES:
            if not (math.isfinite(row[column]) and row[column] >= 0):
                raise Failure(f"{full}: finger {name} has {column} {row[column]}, which is no finite length")
        if row["l_um"] == 0:
            raise Failure(f"{full}: finger {name} has no gate length")
    return rows


def worst(entries, model):
    """The entry whose finger has the greatest loss before K, and that loss. The first of equal entries wins.

    Each entry is a tuple whose last item is the finger's row."""
    found, greatest = None, None
    for entry in entries:
        loss = unscaled(entry[-1], model)
        if greatest is None or loss > greatest:
            found, greatest = entry, loss
    return found, greatest


def size(kit, build, path=MODEL):
    """Size K so that the worst PMOS finger of every cell in both libraries loses WORST_LOSS, and write it into the model file."""
    path = Path(path)
    model = load(path, sizing=True)
    entries = []
    for library in (kit.library(name) for name in kit.libraries):
        for cell in kit.cells:
            full = library.full(cell)
            for row in fingers(Path(build, "fingers", library.name, f"{full}.csv"), full):
                if row["type"] == "pmos":
                    entries.append((library.name, full, row))
    if not entries:
        raise Failure("no cell holds a pmos finger, so K cannot be sized")
    (library, full, row), loss = worst(entries, model)
    if not (math.isfinite(loss) and loss > 0):
        raise Failure(f"the worst pmos finger {library} {full} {row['finger']} has loss {loss} before K, so K cannot be sized")

    k = WORST_LOSS / loss
    run = f"mostrain size{files.revision()}, worst finger {library} {full} {row['finger']} of {len(entries)} PMOS fingers"
    files.replace(path, rewritten(path, k, run))
    return f"K = {k:.10g} from {library} {full} {row['finger']} (loss {loss:.6g} before K) of {len(entries)} pmos fingers, written to {path}"


def rewritten(path, k, run):
    """The model file with only its [k] table replaced, or [k] added at its end."""
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    block = f"[k]\nvalue = {k:#.12g}\nrun = {json.dumps(run)}\n"
    start = next((number for number, line in enumerate(lines) if re.fullmatch(r"\s*\[k\]\s*(#.*)?\n?", line)), None)
    if start is None:
        if not text.strip() or text.endswith("\n\n"):
            separator = ""
        else:
            separator = "\n" if text.endswith("\n") else "\n\n"
        new = text + separator + block
    else:
        end = next((number for number in range(start + 1, len(lines)) if lines[number].lstrip().startswith("[")), len(lines))
        tail = end
        while tail > start + 1 and (not lines[tail - 1].strip() or lines[tail - 1].lstrip().startswith("#")):
            tail -= 1
        new = "".join(lines[:start]) + block + "".join(lines[tail:])

    # K written as an inline table or dotted keys has no [k] header, and the parse below catches that
    try:
        before, after = tomllib.loads(text), tomllib.loads(new)
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: K cannot be written in place ({error})") from None
    before.pop("k", None)
    sized = after.pop("k", None)
    if before != after or not sized or sized.get("run") != run or not math.isclose(sized.get("value", 0), k, rel_tol=1e-11):
        raise Failure(f"{path}: K cannot be written in place, since the file does not hold it as a [k] table")
    return new


def finger(row, model):
    """The derate row of one finger. NMOS fingers are not derated."""
    found = {column: row[column] for column in COLUMNS[:7]}
    if row["type"] != "pmos":
        return found | {"stress_per_um": 0.0, "lod_term": 0.0, "wpe_term": 0.0, "loss": 0.0, "derate": 1.0}
    stress, lod, wpe = terms(row, model)
    loss = model.k * (lod + wpe)
    return found | {"stress_per_um": stress, "lod_term": model.k * lod, "wpe_term": model.k * wpe, "loss": loss, "derate": 1 - loss}


def derate(kit, library, cell, build, model=None):
    """Write build/derates/LIB/CELL.csv with the stress, loss and derate of every finger of one cell. Returns a one-line summary."""
    kit.cell(cell)
    model = model or load()
    full = library.full(cell)
    build = Path(build)
    rows = [finger(row, model) for row in fingers(build / "fingers" / library.name / f"{full}.csv", full)]

    for row in rows:
        where = f"{full}: finger {row['finger']}"
        for column in NUMBERS:
            if not math.isfinite(row[column]):
                raise Failure(f"{where} has {column} {row[column]}, which is no finite number")
        if row["type"] == "pmos" and row["derate"] > 1:
            raise Failure(f"{where} has derate {row['derate']:.8g}, above 1, so the model gave a gain")
        if row["type"] == "pmos" and row["derate"] <= 0:
            raise Failure(f"{where} has derate {row['derate']:.8g}, so it would carry no current")

    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row["finger"], row["type"], *(f"{row[column]:.4f}" for column in DISTANCES),
                         *(f"{row[column]:#.8g}" for column in NUMBERS[5:])])
    files.replace(build / "derates" / library.name / f"{full}.csv", stream.getvalue())

    derates = [row["derate"] for row in rows if row["type"] == "pmos"]
    if not derates:
        return f"{len(rows)} fingers, no pmos"
    return f"{len(rows)} fingers, {len(derates)} pmos derated {min(derates):.4f} to {max(derates):.4f}"


def read(build, library, cell):
    """Finger name to its row of the derate table, numbers as floats."""
    path = Path(build, "derates", library.name, f"{library.full(cell)}.csv")
    rows = files.table(path, "derate table", COLUMNS, NUMBERS, key="finger")
    for number, row in enumerate(rows, 2):
        if row["type"] not in layout.TYPES:
            raise Failure(f"{path} line {number} has type {row['type']!r}, not nmos or pmos")
    return {row["finger"]: row for row in rows}


def percent(row):
    # The table holds the loss to eight digits, and 0.1 * 100 is just above 10 in
    # binary, so the percentage is rounded before it is binned.
    return round(row["loss"] * 100, 6)


def histogram(rows, full):
    """Text lines that count the PMOS fingers of one cell in bins of 1 % of loss from 0 to 10 %."""
    if isinstance(rows, dict):
        rows = rows.values()
    losses = [percent(row) for row in rows if row["type"] == "pmos"]
    counts = [0] * PERCENT_BINS
    outside = 0
    for loss in losses:
        if 0 <= loss <= PERCENT_BINS:
            counts[min(int(loss), PERCENT_BINS - 1)] += 1
        else:
            outside += 1

    lines = [f"{full}: loss of {len(losses)} pmos fingers"]
    for low, count in enumerate(counts):
        lines.append(f"  {low:>2} to {low + 1:>2} %  {count:>3}  {'#' * count}".rstrip())
    if outside:
        lines.append(f"  outside 0 to {PERCENT_BINS} %  {outside:>3}  {'#' * outside}")
    return lines


def picture(kit, library, build):
    """Write build/derates/LIB.png with one histogram of PMOS loss per cell. Returns a one-line summary."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    cells = list(kit.cells)
    across = min(3, len(cells))
    down = math.ceil(len(cells) / across)
    figure = Figure(figsize=(3.4 * across, 2.4 * down), layout="constrained")
    FigureCanvasAgg(figure)
    figure.suptitle(f"{library.name}: loss of pmos fingers")
    for index, cell in enumerate(cells, 1):
        losses = [percent(row) for row in read(build, library, cell).values() if row["type"] == "pmos"]
        top = max(PERCENT_BINS, math.ceil(max(losses, default=0)))
        axes = figure.add_subplot(down, across, index)
        axes.hist(losses, bins=range(top + 1), color="tab:blue", edgecolor="black")
        axes.set_title(library.full(cell), fontsize=8)
        axes.set_xlim(0, top)
        axes.set_xlabel("loss (%)", fontsize=8)
        axes.set_ylabel("fingers", fontsize=8)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.tick_params(labelsize=7)

    path = Path(build, "derates", f"{library.name}.png")
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=120)
    files.replace(path, stream.getvalue())
    return f"wrote {path} ({len(cells)} cells)"

