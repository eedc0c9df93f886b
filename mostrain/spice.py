import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from mostrain.errors import Failure

DECKS = Path(__file__).resolve().parent.parent / "decks"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:[0-9.]+(?:e[-+]?\d+)?|nan|inf))(?:\s|$)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|unknown subckt|"
                   r"interrupted due to error|is not a valid .* line", re.I)
# a 'when', 'find at' or 'trig' that never happens inside the run; the caller sees no value and widens the window
UNCROSSED = re.compile(r"^\s*error: measure\s+\S+\s+\S+\s*:\s*out of interval\s*$", re.I)
MARKER = "mostrain-block-end"
# the files of the kit's library section that the cells' devices need
KEPT = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice")


def template(name):
    path = DECKS / name
    try:
        return path.read_text()
    except FileNotFoundError:
        raise Failure(f"deck template {path} is missing") from None


def models(corner):
    """The kit's device models of a process corner, each file included where it lies in the kit.

    The kit's library section of the process also loads its legacy discrete, RF, resistor, capacitor, diode and bipolar
    models, which takes 8 to 12 s a session and which no device of the cells uses. The deck takes the section's
    parameters, its global options and its continuous FET models, and the special nfet's model and mismatch files that
    the section's corner file includes, which load in a fifth of a second and give the same figures
    (doc/method.rst, Measurements)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set, so the device models cannot be found")
    folder = Path(root, "sky130A/libs.tech/combined")
    path = folder / "sky130.lib.spice"
    try:
        section = re.search(rf"(?ims)^\.lib\s+{re.escape(corner.process)}\s*$(.*?)^\.endl\b", path.read_text())
    except FileNotFoundError:
        raise Failure(f"the kit's combined models {path} are missing") from None
    if not section:
        raise Failure(f"{path} has no library section {corner.process}")
    lines, included = [], []
    for line in section[1].splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            lines.append(line.strip())
        elif len(words) == 2 and words[0].lower() == ".include":
            name = words[1].strip('"')
            if KEPT.fullmatch(name):
                lines.append(f'.include "{folder / name}"')
                included.append(name)
            elif name == f"corners/{corner.process}.spice":
                lines += special(folder / name)
    if "continuous/models_fet.spice" not in included:
        raise Failure(f"the library section {corner.process} of {path} includes no continuous FET models")
    return "\n".join(lines)


def special(path):
    """The includes of a corner file that hold the special nfet, each resolved to where it lies."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Failure(f"the kit's corner file {path} is missing") from None
    found = [Path(path.parent, name).resolve() for name in re.findall(r'(?im)^\.include\s+"?([^"\s]*special_nfet_01v8__[^"\s]*)"?', text)]
    if not found:
        raise Failure(f"{path} includes no model of the special nfet")
    return [f'.include "{one}"' for one in found]


class Session:
    """One ngspice process in pipe mode. The deck and its models are loaded once; control blocks are sent in turn."""

    def __init__(self, folder, deck):
        if not shutil.which("ngspice"):
            raise Failure("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "ngspice.log", "w")
        self.blocks = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("source deck.sp")

    def send(self, commands):
        """Run control commands and return {name: value} of every 'name = value' line they print."""
        self.blocks += 1
        marker = f"{MARKER}-{self.blocks}"
        broken = []

        # a writer thread, so a long block cannot fill one pipe while ngspice fills the other
        def write():
            try:
                self.process.stdin.write(f"{commands}\necho {marker}\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                broken.append(True)

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        values, errors = {}, []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            if UNCROSSED.match(line):
                continue
            if ERROR.search(line):
                errors.append(line.strip())
            elif match := VALUE.match(line):
                values[match[1].lower()] = float(match[2])
        else:
            self.log.flush()
            raise Failure(f"ngspice ended early; see {self.folder / 'ngspice.log'}")
        writer.join()
        self.log.flush()
        if broken:
            raise Failure(f"ngspice stopped reading commands; see {self.folder / 'ngspice.log'}")
        if errors:
            raise Failure(f"ngspice: {errors[0]} (see {self.folder / 'ngspice.log'})")
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None and exception[0] is not None:
            self.process.kill()
            self.process.wait()
            self.log.close()
            return False
        self.close()
        return False
