import json
import math
import os
import re
import time
from pathlib import Path

from mostrain import characterise, devices, extract, files, spice
from mostrain import kit as kits
from mostrain.errors import Failure

CORNER = "tt_025"
LOD = ("saref", "sbref", "wlod", "ku0", "kvth0", "lku0", "wku0", "pku0", "llodku0", "wlodku0", "kvsat", "steta0", "stk2",
       "lodk2", "lodeta0")
WPE = ("web", "wec", "kvth0we", "k2we", "ku0we", "scref")
BOUNDS = ("lmin", "lmax", "wmin", "wmax")
# wpemod switches the well-proximity terms on, and the bounds name the bin
MODEL = LOD + WPE + ("wpemod",) + BOUNDS
INSTANCE = ("sa", "sb", "sd", "nf", "sc", "sca", "scb", "scc")
GIVEN = ("sa", "sb", "sd", "sc", "sca", "scb", "scc")

# the coefficients that must all be non-zero for each term to shift a device; kvsat scales the mobility term
LOD_TERMS = {"ku0": ("ku0",), "kvsat": ("ku0", "kvsat"), "kvth0": ("kvth0",), "stk2": ("stk2",), "steta0": ("steta0",)}
WPE_TERMS = ("kvth0we", "k2we", "ku0we")
ACTIVE = ("In BSIM4 a LOD coefficient (ku0, kvsat together with ku0, kvth0, stk2 or steta0) shifts an instance only when it "
          "is not zero and the instance has sa and sb above zero (and sd above zero where nf is above one), and a "
          "well-proximity coefficient (kvth0we, k2we or ku0we) only when it is not zero, the model's wpemod is 1 and the "
          "instance has sc, sca, scb or scc above zero.")

# BSIM4's values of the parameters that a card leaves out (b4v5set.c of ngspice)
DEFAULTS = {"saref": 1e-6, "sbref": 1e-6, "wlod": 0.0, "ku0": 0.0, "kvth0": 0.0, "lku0": 0.0, "wku0": 0.0, "pku0": 0.0,
            "llodku0": 0.0, "wlodku0": 0.0, "kvsat": 0.0, "steta0": 0.0, "stk2": 0.0, "lodk2": 1.0, "lodeta0": 1.0,
            "web": 0.0, "wec": 0.0, "kvth0we": 0.0, "k2we": 0.0, "ku0we": 0.0, "scref": 1e-6, "wpemod": 0.0}

# the design finger of the derated device, whose bin is read a second time from the kit's text
SECOND = ("pfet_01v8_hvt", 1.0, 0.15)
# showmod prints six significant digits, and the kit writes these parameters in three at most
RELATIVE = 1e-6
SECTION = "mostrain-stress-item"
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_relative(path):
    """A path under the kit, written from $PDK_ROOT so that the report names no one machine's folders."""
    root = os.environ.get("PDK_ROOT")
    if root and Path(path).is_relative_to(root):
        return str(Path("$PDK_ROOT", Path(path).relative_to(root)))
    return str(path)


def assignments(text, where):
    """{name: value text} of a run of 'name = value' words, every word of which must be part of one."""
    found = {}
    for match in ASSIGNMENT.finditer(text):
        name = match[1].lower()
        if name in found:
            raise Failure(f"{where} gives {name} twice")
        found[name] = match[2]
    rest = ASSIGNMENT.sub("", text).strip()
    if rest:
        raise Failure(f"{where} holds words that are no assignment: {rest[:80]}")
    return found


def plain(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{where}: {name} = {text} is not a plain number") from None
    if not math.isfinite(value):
        raise Failure(f"{where}: {name} = {text} is not finite")
    return value


def card_values(card, names, where):
    """{name: value} of a .model card's parameters, with BSIM4's default for one that the card leaves out."""
    words = card.split(None, 3)
    if len(words) < 3 or words[0].lower() != ".model":
        raise Failure(f"{where}: {card[:80]} is no .model card")
    given = assignments(words[3] if len(words) > 3 else "", f"{where} card {words[1]}")
    values = {}
    for name in names:
        if name in given:
            values[name] = plain(given[name], name, f"{where} card {words[1]}")
        elif name in DEFAULTS:
            values[name] = DEFAULTS[name]
        else:
            raise Failure(f"{where} card {words[1]} does not give {name}")
    return values


def subcircuit(text, device, where):
    """The kit subcircuit of one device: the name of its BSIM4 line, the instance parameters it passes with their
    defaults, and its .model cards by name."""
    lines = devices.subcircuit(text, devices.PREFIX + device, where)
    defaults, elements, cards = {}, [], {}
    for line in lines:
        words = line.split()
        lowered = words[0].lower()
        if lowered == ".subckt":
            defaults |= assignments(" ".join(word for word in words[2:] if "=" in word), f"{where} .subckt line")
        elif lowered == ".param":
            defaults |= assignments(line.split(None, 1)[1], f"{where} {devices.PREFIX}{device} .param line")
        elif lowered == ".model":
            cards[words[1].lower()] = line
        elif lowered.startswith("m"):
            elements.append(line)
    if len(elements) != 1:
        raise Failure(f"{where}: {devices.PREFIX}{device} holds {len(elements)} device lines where one was expected")
    words = elements[0].split()
    given = assignments(" ".join(words[6:]), f"{where} {words[0]}")
    passes = {}
    for name in GIVEN:
        if name not in given:
            continue
        reference = re.fullmatch(r"\{\s*(\w+)\s*\}", given[name])
        if reference and reference[1].lower() not in defaults:
            raise Failure(f"{where}: {words[0]} passes {name} from {reference[1]}, which the subcircuit does not set")
        text_value = defaults[reference[1].lower()] if reference else given[name]
        passes[name] = plain(text_value, name, f"{where} {devices.PREFIX}{device}")
    bins = {name: card for name, card in cards.items() if name.rsplit(".", 1)[0] == words[5].lower()}
    if not bins:
        raise Failure(f"{where}: {devices.PREFIX}{device} holds no card of its model {words[5]}")
    return {"element": words[0].lower(), "model": words[5].lower(), "passes": passes, "cards": bins, "path": str(where)}


def subcircuits(process):
    """The subcircuit of every device, read from the kit's model files."""
    texts, found = {}, {}
    for device, path in devices.sources(process).items():
        if path not in texts:
            try:
                texts[path] = path.read_text()
            except FileNotFoundError:
                raise Failure(f"the kit's model file {path} is missing") from None
        found[device] = subcircuit(texts[path], device, path)
    return found


def inside(value, low, high):
    """BSIM binning: the lower bound belongs to the bin and the upper bound to the next."""
    return ((value > low or math.isclose(value, low, rel_tol=1e-9)) and value < high
            and not math.isclose(value, high, rel_tol=1e-9))


def chosen(kind, w_um, l_um):
    """(name, card) of the one bin whose bounds hold a device of this W and L in um, read from the kit's text."""
    found = []
    for name, card in kind["cards"].items():
        bounds = card_values(card, BOUNDS, kind["path"])
        if inside(l_um * 1e-6, bounds["lmin"], bounds["lmax"]) and inside(w_um * 1e-6, bounds["wmin"], bounds["wmax"]):
            found.append((name, card))
    if len(found) != 1:
        raise Failure(f"{kind['path']}: {len(found)} bins of {kind['model']} hold W {w_um:g} L {l_um:g} where one was expected")
    return found[0]


def named(kind, figures):
    """The name of the bin whose bounds are those that ngspice printed."""
    found = [name for name, card in kind["cards"].items()
             if all(math.isclose(value, figures[bound], rel_tol=RELATIVE)
                    for bound, value in card_values(card, BOUNDS, kind["path"]).items())]
    if len(found) != 1:
        raise Failure(f"{kind['path']}: {len(found)} bins of {kind['model']} have the bounds that ngspice printed "
                      f"({', '.join(f'{bound} {figures[bound]:g}' for bound in BOUNDS)})")
    return found[0]


def instances(name, path):
    """(ports, devices) of one netlist, each device with the stress words that its line gives."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path} is missing; run mostrain hook first")
    netlist = extract.Netlist.read(path, name)
    found = []
    for device in netlist.devices:
        words = {key.lower(): value for key, value in (word.split("=", 1) for word in device.line.split()[6:])}
        found.append({"device": device.name, "model": device.model.removeprefix(devices.PREFIX), "w_um": device.w_um,
                      "l_um": device.l_um, "given": {key: words[key] for key in GIVEN if key in words}})
    return netlist.ports, found


def parse(lines, wanted, where, command):
    """{name: value} of what one show or showmod command printed; any line that is not understood fails.

    ngspice echoes the command after its prompt. Without a terminal type it echoes a long command on a line of its own,
    cut to its last words behind a '<', and that line is passed over too."""
    values = {}
    for line in lines:
        if not line.strip() or re.match(r"ngspice \d+ ->", line):
            continue
        if line.startswith("<") and command.endswith(line[1:].rstrip()):
            continue
        if re.fullmatch(r"\s*\w+(: | models \().*", line) or re.fullmatch(r"\s*(device|model)\s+\S+\s*", line):
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+({NUMBER})\s*", line)
        if not match or match[1].lower() not in wanted or match[1].lower() in values:
            raise Failure(f"{where}: ngspice printed a line that is not understood: {line.strip()[:80]}")
        values[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name not in values]
    if missing:
        raise Failure(f"{where}: ngspice printed no {', '.join(missing)}")
    return values


def showmod(device):
    return f"showmod {device['instance']} : {' '.join(MODEL)}"


def show(device):
    return f"show {device['instance']} : {' '.join(INSTANCE)}"


def printed(session, commands):
    """The lines that ngspice printed for one block of commands, which the session keeps in its log."""
    session.send(commands)
    lines = (session.folder / "ngspice.log").read_text().splitlines()
    marks = {f"{spice.MARKER}-{session.blocks - 1}", f"{spice.MARKER}-{session.blocks}"}
    ends = [index for index, line in enumerate(lines) if line.strip() in marks]
    if len(ends) != 2:
        raise Failure(f"the block ends of ngspice's log {session.folder / 'ngspice.log'} cannot be found")
    return lines[ends[0] + 1:ends[1]]


def sections(lines, count, where):
    """The printed lines of each numbered item of one block."""
    found, current = {}, None
    for line in lines:
        match = re.fullmatch(rf"\s*{SECTION}-(\d+)\s*", line)
        if match:
            current = int(match[1])
            found[current] = []
        elif current is not None:
            found[current].append(line)
    if sorted(found) != list(range(count)):
        raise Failure(f"{where}: ngspice printed {len(found)} of {count} items")
    return [found[index] for index in range(count)]


def shifts(figures, values):
    """The LOD and well-proximity terms that move one instance, by the rule of ACTIVE."""
    lod = values["sa"] > 0 and values["sb"] > 0 and (values["nf"] == 1 or (values["nf"] > 1 and values["sd"] > 0))
    wpe = figures["wpemod"] == 1 and (values["sc"] > 0 or any(values[name] > 0 for name in ("sca", "scb", "scc")))
    terms = [term for term, coefficients in LOD_TERMS.items() if lod and all(figures[name] != 0 for name in coefficients)]
    return terms + [term for term in WPE_TERMS if wpe and figures[term] != 0]


def read(corner, netlists, work):
    """The rows of one library: every device size in use with ngspice's model figures and the values with which each
    of its instances ends. netlists maps a cell's short name to (its subcircuit name, its netlist path)."""
    kinds = subcircuits(corner.process)
    lines = [f"* mostrain stress at {corner.name}", spice.models(corner), f".temp {corner.temp:g}"]
    sizes = {}
    for cell, (name, path) in netlists.items():
        ports, found = instances(name, path)
        lines += [f'.include "{Path(path).resolve()}"', f"x{cell} {' '.join(['0'] * len(ports))} {name}"]
        for device in found:
            key = (device["model"], device["w_um"], device["l_um"])
            path_name = f"m.x{cell}.{device['device'].lower()}.{kinds[device['model']]['element']}"
            sizes.setdefault(key, []).append({"cell": cell, "instance": path_name, **device})
    if not sizes:
        raise Failure("the netlists hold no device")

    # ngspice sets BSIM4's defaults (scref among them) only when an analysis sets the circuit up, so an operating point
    # runs first with every port of every cell on ground
    commands, items = ["op"], []
    for key, found in sorted(sizes.items()):
        items.append(("model", key, found[0]))
        commands += [f"echo {SECTION}-{len(items) - 1}", showmod(found[0])]
        for device in found:
            items.append(("instance", key, device))
            commands += [f"echo {SECTION}-{len(items) - 1}", show(device)]
    with spice.Session(work, "\n".join(lines + [".end"]) + "\n") as session:
        output = printed(session, "\n".join(commands))
    where = f"ngspice at {corner.name} (see {Path(work) / 'ngspice.log'})"

    rows = {}
    for (kind, key, device), section in zip(items, sections(output, len(items), where)):
        if kind == "model":
            figures = parse(section, MODEL, f"{where}, showmod {device['instance']}", showmod(device))
            rows[key] = {"device": key[0], "w_um": key[1], "l_um": key[2], "bin": named(kinds[key[0]], figures),
                         "figures": figures, "instances": []}
            continue
        values = parse(section, INSTANCE, f"{where}, show {device['instance']}", show(device))
        rows[key]["instances"].append({"cell": device["cell"], "device": device["device"], "given": device["given"],
                                       **values, "shifts": shifts(rows[key]["figures"], values)})
    return list(rows.values()), kinds


def compare(card, figures, where):
    """The failures of the second reading, one line for each parameter that the card and ngspice give differently."""
    failures = []
    for name in MODEL:
        expected, found = card[name], figures[name]
        if abs(found - expected) > RELATIVE * max(abs(found), abs(expected)):
            failures.append(f"{where}: {name} is {found:g} in ngspice and {expected:g} in the card")
    return failures


def measure(kit, libraries, build):
    """The rows of every library, the kit's subcircuits, and the second reading of the design finger's bin."""
    build = Path(build)
    result = {"corner": CORNER, "rows": [], "subcircuits": {}, "second": None}
    device, w_um, l_um = SECOND
    for library in libraries:
        corner = kits.corners(library.name)[CORNER]
        netlists = {cell: (library.full(cell), characterise.netlist_path(build, library, "nominal", cell)) for cell in kit.cells}
        rows, kinds = read(corner, netlists, build / "work" / "stress" / library.name)
        result["rows"] += [{"library": library.name, **row} for row in rows]
        result["subcircuits"] |= {name: {key: kind[key] for key in ("element", "model", "passes", "path")}
                                  for name, kind in kinds.items()}
        design = [row for row in rows if row["device"] == device and abs(row["w_um"] - w_um) <= extract.TOLERANCE_UM
                  and abs(row["l_um"] - l_um) <= extract.TOLERANCE_UM]
        if design and result["second"] is None:
            name, card = chosen(kinds[device], w_um, l_um)
            result["second"] = {"library": library.name, "device": device, "w_um": w_um, "l_um": l_um, "bin": name,
                                "path": kinds[device]["path"], "card": card_values(card, MODEL, kinds[device]["path"]),
                                "ngspice": design[0]["figures"]}
    return result


def check(result):
    """The failures of the step, one line each; the terms themselves are reported, not judged."""
    failures = []
    if not result["rows"]:
        failures.append("no device size was read")
    second = result["second"]
    if second is None:
        failures.append(f"no cell uses {SECOND[0]} at W {SECOND[1]:g} L {SECOND[2]:g}, the bin that is read a second time")
    else:
        failures += compare(second["card"], second["ngspice"], f"{second['device']} W {second['w_um']:g} L {second['l_um']:g}")
    return failures


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def answer(result):
    """Whether the kit models a layout-dependent shift in the cells as extracted, and what could switch one on."""
    rows = result["rows"]
    found = [instance for row in rows for instance in row["instances"]]
    given = sum(1 for instance in found if instance["given"])
    lod = sum(1 for instance in found if instance["sa"] > 0 and instance["sb"] > 0)
    wpe = sum(1 for instance in found if instance["sc"] > 0)
    moved = [instance for instance in found if instance["shifts"]]
    facts = (f"{given} of the {len(found)} instances carry sa, sb, sd, sc, sca, scb or scc on their netlist line, {lod} end "
             f"with sa and sb above zero and {wpe} with sc above zero")
    if moved:
        terms = sorted({term for instance in moved for term in instance["shifts"]})
        first = (f"The kit models a layout-dependent shift in these cells as extracted. {facts}, and {len(moved)} of them "
                 f"are moved by {listed(terms)}.")
    else:
        first = f"The kit models no layout-dependent shift in these cells as extracted. {facts}, so no term moves any of them."

    latent = sorted({term for row in rows for term, names in LOD_TERMS.items() if all(row["figures"][name] != 0 for name in names)})
    wells = sorted({term for row in rows for term in WPE_TERMS if row["figures"]["wpemod"] == 1 and row["figures"][term] != 0})
    passing = sorted(device for device, kind in result["subcircuits"].items() if "sc" in kind["passes"])
    second = (f"The bins in use hold non-zero {listed(latent)}, which would act on an instance given sa and sb."
              if latent else "No bin in use holds a non-zero LOD coefficient.")
    third = (f"Bins in use switch on {listed(wells)}" if wells else
             "No bin in use switches a well-proximity term on")
    third += (f", and the subcircuits of {listed(passing)} pass sc." if passing else ", and no subcircuit passes sc.")
    return f"{first} {second} {third}"


def report(result, seconds, failures):
    rows = result["rows"]
    lines = ["| library | device | W (um) | L (um) | instances | bin | given by the netlist | sa and sb above zero "
             "| sc above zero | active terms |", "|---|---|---:|---:|---:|---|---|---:|---:|---|"]
    for row in rows:
        found = row["instances"]
        given = sorted({key for instance in found for key in instance["given"]})
        lod = sum(1 for instance in found if instance["sa"] > 0 and instance["sb"] > 0)
        wpe = sum(1 for instance in found if instance["sc"] > 0)
        terms = sorted({term for instance in found for term in instance["shifts"]})
        lines.append(f"| {row['library']} | {row['device']} | {row['w_um']:g} | {row['l_um']:g} | {len(found)} | {row['bin']} "
                     f"| {', '.join(given) or 'nothing'} | {lod} | {wpe} | {', '.join(terms) or 'none'} |")

    bins = {}
    for row in sorted(rows, key=lambda row: (row["device"], int(row["bin"].rsplit(".", 1)[1]))):
        bins.setdefault(row["bin"], row["figures"])
    table = ["| parameter | " + " | ".join(bins) + " |", "|---|" + "---:|" * len(bins)]
    for name in MODEL:
        table.append(f"| {name} | " + " | ".join(f"{figures[name]:g}" for figures in bins.values()) + " |")

    passes = ["| device | instance parameters passed, with their defaults |", "|---|---|"]
    for device, kind in result["subcircuits"].items():
        passes.append(f"| {device} | " + (", ".join(f"{name} {value:g}" for name, value in kind["passes"].items()) or "none") + " |")

    second = result["second"]
    if failures:
        outcome = f"{len(failures)} failures.\n\n" + "\n".join(f"- {failure}" for failure in failures)
    else:
        outcome = (f"The second reading took {second['bin']} for {second['device']} W {second['w_um']:g} L {second['l_um']:g} "
                   f"by the bounds of the cards in `{kit_relative(second['path'])}`. Every parameter above that its card gives, or leaves "
                   f"at BSIM4's default, is within a relative {RELATIVE:g} of ngspice's figure.")
    return (f"# Stress cards\n\nWritten by `mostrain stress` in the build{files.revision()}. ngspice read the model of each "
            f"device size of the cells' nominal netlists at corner {result['corner']} of each library, with showmod after "
            f"an operating point, which took {seconds:.1f} s.\n\n{ACTIVE}\n\n{answer(result)}\n\n" + "\n".join(lines)
            + "\n\nThe kit's subcircuits pass these instance parameters to the BSIM4 device. A netlist line overrides "
            "the default.\n\n" + "\n".join(passes)
            + "\n\nThe parameters of each bin in use as ngspice printed them, lengths in m.\n\n" + "\n".join(table)
            + f"\n\n{outcome}\n")


def run(kit, libraries, build):
    """Read, write build/checks/stress_cards.json and .md, print the answer, and fail naming each failure."""
    build = Path(build)
    began = time.monotonic()
    result = measure(kit, libraries, build)
    seconds = time.monotonic() - began
    failures = check(result)
    files.replace(build / "checks" / "stress_cards.json", json.dumps(result, indent=1) + "\n")
    files.replace(build / "checks" / "stress_cards.md", report(result, seconds, failures))
    print(answer(result), flush=True)
    print(f"stress: {len(result['rows'])} device sizes read in {seconds:.1f} s", flush=True)
    if failures:
        raise Failure(f"stress: {len(failures)} failures: " + "; ".join(failures))
    return result
