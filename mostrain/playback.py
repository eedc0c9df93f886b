import json
import re
from pathlib import Path

from mostrain import derate, files, join, spice
from mostrain import kit as kits
from mostrain.errors import Failure

BOUND = 0.002
CORNER = "tt_025"


def finger_lines(text, instance, where):
    """The lines that realise one device of a netlist: its own line and, for idmult, the lines named after it."""
    own = re.compile(rf"(?i)^{re.escape(instance)}\s")
    named = re.compile(rf"(?i)^[evfx]{re.escape(instance)}_\w+\s")
    found = [line for line in text.splitlines() if own.match(line) or named.match(line)]
    if not any(own.match(line) for line in found):
        raise Failure(f"{where} has no device {instance}")
    return found


def bias(model, vdd):
    """Terminal voltages (drain, gate, source, bulk) at the calibration point, drain on the line's first node."""
    if "pfet" in model:
        return (0.0, 0.0, vdd, vdd)
    if "nfet" in model:
        return (vdd, vdd, 0.0, 0.0)
    raise Failure(f"{model} is neither a pfet nor an nfet")


def judge(rows):
    """The fingers whose current ratio misses their derate by more than the bound."""
    failures = []
    for row in rows:
        ratio = row.get("ratio")
        if ratio is None or not isinstance(ratio, float) or ratio != ratio:
            failures.append(f"{row['library']} {row['hook']} {row['cell']} {row['finger']}: no current ratio was measured")
        elif abs(ratio / row["derate"] - 1) > BOUND:
            failures.append(f"{row['library']} {row['hook']} {row['cell']} {row['finger']}: current ratio {ratio:.6f} "
                            f"against derate {row['derate']:.6f} ({(ratio / row['derate'] - 1) * 100:+.3f} %, bound {BOUND * 100:g} %)")
    return failures


def gather(kit, library, cells, hooks, build):
    """The hooked fingers of each cell and hook, with the plain and the hooked lines that the netlists carry."""
    build = Path(build)
    wanted = []
    for cell in cells:
        full = library.full(cell)
        rows = derate.read(build, library, cell)
        joined = {finger: row["device"] for finger, row in join.read(build / "joined" / library.name / f"{full}.csv").items()}
        nominal_path = build / "netlists" / library.name / "nominal" / f"{full}.spice"
        try:
            nominal = nominal_path.read_text()
        except FileNotFoundError:
            raise Failure(f"{nominal_path} is missing; run mostrain hook first") from None
        for hook_name in hooks:
            path = build / "netlists" / library.name / hook_name / f"{full}.spice"
            try:
                text = path.read_text()
            except FileNotFoundError:
                raise Failure(f"{path} is missing; run mostrain hook first") from None
            for finger, row in rows.items():
                if row["derate"] == 1:
                    continue
                if finger not in joined:
                    raise Failure(f"{full}: finger {finger} is not in the joined table")
                instance = joined[finger]
                plain = finger_lines(nominal, instance, nominal_path)
                if len(plain) != 1:
                    raise Failure(f"{nominal_path}: device {instance} carries hook lines in the nominal netlist")
                wanted.append({"library": library.name, "cell": full, "hook": hook_name, "finger": finger, "device": instance,
                               "derate": row["derate"], "plain": plain, "hooked": finger_lines(text, instance, path)})
    return wanted


def deck(points, corner, includes):
    lines = [f"* mostrain playback at {corner.name}", spice.models(corner), f'.include "{includes}"', f".temp {corner.temp:g}",
             ".option seed=1"]
    for at, point in enumerate(points):
        words = point["plain"][0].split()
        nodes, model = words[1:5], words[5]
        if len(set(nodes)) != 4:
            raise Failure(f"{point['cell']} {point['device']}: two terminals share the net of {' '.join(nodes)}")
        for kind in ("plain", "hooked"):
            lines += [f".subckt playback_{kind}_{at} {' '.join(nodes)}", *point[kind], ".ends"]
            terminals = [f"p{at}_{kind}_{terminal}" for terminal in "dgsb"]
            lines.append(f"x{kind}_{at} {' '.join(terminals)} playback_{kind}_{at}")
            for terminal, node, volts in zip("dgsb", terminals, bias(model, corner.vdd)):
                lines.append(f"v{kind}_{at}_{terminal} {node} 0 {volts:g}")
    return "\n".join(lines + [".end"]) + "\n"


def measure(kit, library, cells, hooks, build):
    corner = kits.corners(library.name)[CORNER]
    points = gather(kit, library, cells, hooks, build)
    if not points:
        return []
    folder = Path(build, "work", "playback", library.name)
    includes = Path(build, "devices", "hooks.spice").resolve()
    if not includes.is_file():
        raise Failure(f"{includes} is missing; run mostrain devices first")
    with spice.Session(folder, deck(points, corner, includes)) as session:
        prints = "\n".join(f"let plain_{at} = i(vplain_{at}_d)\nlet hooked_{at} = i(vhooked_{at}_d)\nprint plain_{at} hooked_{at}"
                           for at in range(len(points)))
        values = session.send(f"op\n{prints}")
    rows = []
    for at, point in enumerate(points):
        plain, hooked = values.get(f"plain_{at}"), values.get(f"hooked_{at}")
        if plain is None or hooked is None or plain == 0:
            raise Failure(f"playback of {point['cell']} {point['finger']} ({point['hook']}) gave no drain current")
        rows.append({key: point[key] for key in ("library", "cell", "hook", "finger", "device", "derate")}
                    | {"plain_a": plain, "hooked_a": hooked, "ratio": hooked / plain})
    return rows


def run(kit, libraries, cells, hooks, build):
    failures, count = [], 0
    for library in libraries:
        rows = measure(kit, library, cells.get(library.name, ()), hooks, build)
        files.replace(Path(build, "checks", "playback", f"{library.name}.json"), json.dumps(rows, indent=1) + "\n")
        for row in rows:
            print(f"playback {row['library']} {row['hook']} {row['cell']} {row['finger']}: ratio {row['ratio']:.6f}, "
                  f"derate {row['derate']:.6f}", flush=True)
        failures += judge(rows)
        count += len(rows)
    for failure in failures:
        print(f"playback: FAIL {failure}", flush=True)
    if failures:
        raise Failure(f"playback: {len(failures)} of {count} hooked fingers miss their derate by more than {BOUND * 100:g} %")
    print(f"playback: {count} hooked fingers within {BOUND * 100:g} % of their derate", flush=True)
