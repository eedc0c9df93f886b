import dataclasses
import re

from mostrain import kit as kits
from mostrain.errors import Failure

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
EDGES = ("rise", "fall")


@dataclasses.dataclass(frozen=True)
class Conventions:
    """Thresholds as shares of the swing, units as their size in SI units."""

    source: str
    time: float
    capacitance: float
    voltage: float
    leakage: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float

    def ramp(self, slew, edge):
        """The 0 to 100 % time of a straight ramp whose threshold-to-threshold time is slew times the derate."""
        return slew * self.slew_derate / (self.slew_upper[edge] - self.slew_lower[edge])


def unit(text, symbol, name, source):
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([munpf]?){symbol}\s*", text, re.I)
    if not match:
        raise Failure(f"{source}: {name} {text!r} is not a unit of {symbol}")
    return float(match[1]) * PREFIXES[match[2].lower()]


def header(path):
    """The library group of a Liberty file with its cells cut away, read by liberty-parser."""
    from liberty.parser import parse_liberty

    try:
        text = kits.read_text(path)
    except FileNotFoundError:
        raise Failure(f"shipped Liberty {path} is missing") from None
    except (OSError, UnicodeDecodeError, EOFError) as error:
        raise Failure(f"shipped Liberty {path} cannot be read: {error}") from None
    first = re.search(r"(?m)^\s*cell\s*\(", text)
    try:
        return parse_liberty(text[:first.start()] + "\n}\n" if first else text)
    except Exception as error:
        raise Failure(f"shipped Liberty {path} has a header that cannot be parsed: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None


def read(library):
    path = library.header_path()
    group = header(path)

    def attribute(name):
        value = group.get(name)
        if value is None:
            raise Failure(f"shipped Liberty {path} states no {name}")
        return value

    def share(name):
        try:
            value = float(attribute(name))
        except (TypeError, ValueError):
            raise Failure(f"shipped Liberty {path}: {name} is not a number") from None
        if not 0 < value < 100:
            raise Failure(f"shipped Liberty {path}: {name} {value} is not a percentage between 0 and 100")
        return value / 100

    load = attribute("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise Failure(f"shipped Liberty {path}: capacitive_load_unit is not (number, unit)")
    try:
        derate = float(attribute("slew_derate_from_library"))
    except (TypeError, ValueError):
        raise Failure(f"shipped Liberty {path}: slew_derate_from_library is not a number") from None
    if not 0 < derate <= 1:
        raise Failure(f"shipped Liberty {path}: slew_derate_from_library {derate} is outside (0, 1]")
    found = Conventions(
        source=str(path),
        time=unit(str(attribute("time_unit")).strip('"'), "s", "time_unit", path),
        capacitance=float(load[0]) * unit(f"1{str(load[1]).strip(chr(34))}", "f", "capacitive_load_unit", path),
        voltage=unit(str(attribute("voltage_unit")).strip('"'), "v", "voltage_unit", path),
        leakage=unit(str(attribute("leakage_power_unit")).strip('"'), "w", "leakage_power_unit", path),
        input_threshold={edge: share(f"input_threshold_pct_{edge}") for edge in EDGES},
        output_threshold={edge: share(f"output_threshold_pct_{edge}") for edge in EDGES},
        slew_lower={edge: share(f"slew_lower_threshold_pct_{edge}") for edge in EDGES},
        slew_upper={edge: share(f"slew_upper_threshold_pct_{edge}") for edge in EDGES},
        slew_derate=derate,
    )
    for edge in EDGES:
        if found.slew_upper[edge] <= found.slew_lower[edge]:
            raise Failure(f"shipped Liberty {path}: slew_upper_threshold_pct_{edge} is not above the lower one")
    return found
