import os
import re
from pathlib import Path

from mostrain import files
from mostrain.errors import Failure

DEVICES = ("nfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8")
PREFIX = "sky130_fd_pr__"
HOOKED = "mostrain_hooked__"
REPLICA = "mostrain_replica__"
PARAMETERS = "mulu0=1 added_delvto=0"

# BSIM4 keeps the gate-edge sidewall junction (cjswgs times the width) even at
# zero area and perimeter, so every junction term goes, aliases included.
CHARGELESS = {
    "xpart": "-1",
    **dict.fromkeys(("cgso", "cgdo", "cgbo", "cgsl", "cgdl", "cf"), "0"),
    **dict.fromkeys(("cjs", "cjd", "cjsws", "cjswd", "cjswgs", "cjswgd"), "0"),
    **dict.fromkeys(("jss", "jsd", "jsws", "jswd", "jswgs", "jswgd"), "0"),
}
ALIASES = ("cj", "cjsw", "cjswg", "js", "jsw", "jswg")
ASSIGNMENT = r"(?<![\w.])({names})\s*=\s*(\{{[^{{}}]*\}}|[^\s{{}}]+)"


def sources(process):
    """The kit files that hold each device's subcircuit. The special nfet lives only in a file of its own per process."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set, so the kit's device models cannot be found")
    fet = Path(root, "sky130A/libs.tech/combined/continuous/models_fet.spice")
    special = Path(root, f"sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice")
    return {"nfet_01v8": fet, "pfet_01v8_hvt": fet, "special_nfet_01v8": special}


def logical(text):
    """The lines of a SPICE text with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise Failure("a continuation line opens the text")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name, where):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise Failure(f"{where} has no subcircuit {name}")
    return logical(match[0])


def copy(lines, device, kind):
    """A renamed copy of one kit subcircuit: hooked (mulu0 and an added delvto) or the capacitance-free replica."""
    kit_name, prefix = PREFIX + device, HOOKED if kind == "hooked" else REPLICA
    models = {line.split()[1].rsplit(".", 1)[0] for line in lines if line.lower().startswith(".model")}
    if not models:
        raise Failure(f"{kit_name} holds no model card")
    renamed = {model: f"{prefix}{model}" for model in models}
    body, devices = [], 0
    for line in lines:
        words = line.split()
        lowered = words[0].lower()
        if lowered == ".subckt":
            line = f".subckt {prefix}{device} {' '.join(words[2:])}" + (f" {PARAMETERS}" if kind == "hooked" else "")
        elif lowered == ".ends":
            line = f".ends {prefix}{device}"
        elif lowered == ".model":
            base, _, bin_number = words[1].rpartition(".")
            if not base:
                base, bin_number = words[1], ""
            line = " ".join([".model", renamed[base] + (f".{bin_number}" if bin_number else ""), *words[2:]])
            if kind == "replica":
                line = chargeless(line)
        elif lowered.startswith("m"):
            devices += 1
            if len(words) < 6 or words[5] not in renamed:
                raise Failure(f"{kit_name}: the device line does not name one of its own models")
            words[5] = renamed[words[5]]
            line = " ".join(words)
            if kind == "hooked":
                line = hook(line, kit_name)
        body.append(line)
    if devices != 1:
        raise Failure(f"{kit_name} holds {devices} device lines where one was expected")
    return body


def hook(line, kit_name):
    found = re.search(r"(?i)(?<![\w.])delvto\s*=\s*\{", line)
    if found:
        depth, end = 1, found.end()
        while depth and end < len(line):
            depth += {"{": 1, "}": -1}.get(line[end], 0)
            end += 1
        if depth:
            raise Failure(f"{kit_name}: the delvto expression has no closing brace")
        line = f"{line[:end - 1]}+added_delvto{line[end - 1:]}"
    else:
        line += " delvto = {added_delvto}"
    if re.search(r"(?i)(?<![\w.])mulu0\s*=", line):
        raise Failure(f"{kit_name} already sets mulu0 on its device line")
    return line + " mulu0 = {mulu0}"


def chargeless(card):
    names = "|".join(sorted((*CHARGELESS, *ALIASES), key=len, reverse=True))
    card = re.sub(ASSIGNMENT.format(names=names), "", card, flags=re.I)
    return " ".join(card.split() + [f"{name} = {value}" for name, value in CHARGELESS.items()])


def generate(build, process="tt"):
    """Write build/devices/hooks.spice with the hooked copy and the replica of every device the cells use."""
    texts = {}
    blocks = [f"* hooked copies and capacitance-free replicas of the kit's device subcircuits, written by mostrain devices\n"
              f"* from {', '.join(sorted({str(path) for path in sources(process).values()}))}; not for committing"]
    for device, path in sources(process).items():
        if path not in texts:
            try:
                texts[path] = path.read_text()
            except FileNotFoundError:
                raise Failure(f"the kit's device file {path} is missing") from None
        lines = subcircuit(texts[path], PREFIX + device, path)
        for kind in ("hooked", "replica"):
            blocks.append("\n".join(copy(lines, device, kind)))
    path = Path(build, "devices", "hooks.spice")
    files.replace(path, "\n\n".join(blocks) + "\n")
    return path


def devices(kit, build):
    path = generate(build)
    return f"{path} ({len(DEVICES)} devices, hooked and replica)"
