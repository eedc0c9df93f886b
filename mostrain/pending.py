import re
from pathlib import Path

from mostrain.errors import Failure

PATH = Path(__file__).resolve().parent.parent / "signoff" / "pending"
ACCURACY = ("arcs", "reference")
TOOL = "tool:"
KEY = re.compile(r"[\w*.-]+:[\w*.-]+(?::\S+)?")


def rows(path=PATH):
    """The open items as (key, reason). An accuracy gate (a delay, slew or kit median) may never stand here, unless the
    reason starts with 'tool:', where signoff itself misjudges the item and a check of the project's own stands in."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise Failure(f"{path} is missing") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not KEY.fullmatch(key):
            raise Failure(f"{path}:{number}: {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if len(reason.split()) < 3:
            raise Failure(f"{path}:{number}: {key} needs its reason, in three words or more")
        name, check, *item = key.split(":", 2)
        if name != "mostrain" and check in ACCURACY and not reason.strip().startswith(TOOL):
            raise Failure(f"{path}:{number}: {key} is an accuracy gate, which may not stand on the pending list")
        # a row of the path level names a part that is not built, never a timed path of a library
        if name == "mostrain" and check == "paths" and item and "/" in item[0]:
            raise Failure(f"{path}:{number}: {key} is a timed path, which may not stand on the pending list")
        found.append((key, reason.strip()))
    return found
