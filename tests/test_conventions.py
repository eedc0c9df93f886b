from pathlib import Path

import pytest

from mostrain import conventions
from mostrain import kit as kits
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "headers"
KIT = kits.load()
EDGES = ("rise", "fall")


def case(name):
    return kits.Library(name="case", prefix="case", gds="", netlist="", liberty=str(CASES / "{corner}"), header=name, shipped={})


@pytest.mark.parametrize("library, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_kit_headers_give_thresholds_units_and_derate(library, derate):
    found = conventions.read(KIT.library(library))
    assert found.input_threshold == found.output_threshold == {"rise": 0.5, "fall": 0.5}
    assert found.slew_lower == {"rise": 0.2, "fall": 0.2}
    assert found.slew_upper == {"rise": 0.8, "fall": 0.8}
    assert found.slew_derate == derate
    assert (found.time, found.capacitance, found.voltage, found.leakage) == (1e-9, 1e-12, 1.0, 1e-9)
    for edge in EDGES:
        assert found.ramp(100e-12, edge) == pytest.approx(100e-12 * derate / 0.6, rel=1e-12, abs=0)


def test_own_header_gives_each_edge_its_own_figures():
    found = conventions.read(case("good.lib"))
    assert found.input_threshold == {"rise": 0.4, "fall": 0.6}
    assert found.output_threshold == {"rise": 0.45, "fall": 0.55}
    assert found.slew_lower == {"rise": 0.1, "fall": 0.3}
    assert found.slew_upper == {"rise": 0.9, "fall": 0.7}
    assert found.slew_derate == 0.8
    assert (found.time, found.capacitance, found.voltage, found.leakage) == (1e-12, 1e-15, 1.0, 1e-12)
    assert found.ramp(100e-12, "rise") == pytest.approx(100e-12 * 0.8 / 0.8, rel=1e-12, abs=0)
    assert found.ramp(100e-12, "fall") == pytest.approx(100e-12 * 0.8 / 0.4, rel=1e-12, abs=0)


# Each case differs from good.lib in the one place its name says.
@pytest.mark.parametrize("name, message", [
    ("no_derate.lib", "states no slew_derate_from_library"),
    ("garbled_unit.lib", "time_unit '1 furlong' is not a unit of s"),
    ("upper_below_lower.lib", "slew_upper_threshold_pct_fall is not above the lower one"),
    ("upper_equals_lower.lib", "slew_upper_threshold_pct_fall is not above the lower one"),
    ("derate_past_one.lib", r"slew_derate_from_library 1.01 is outside \(0, 1\]"),
    ("threshold_at_100.lib", "slew_upper_threshold_pct_rise 100.0 is not a percentage between 0 and 100"),
    ("not_liberty.lib", "has a header that cannot be parsed"),
    ("missing.lib", "missing.lib is missing"),
    ("truncated.lib.gz", "truncated.lib.gz cannot be read"),
])
def test_bad_headers_fail_on_one_line(name, message):
    with pytest.raises(Failure, match=message) as caught:
        conventions.read(case(name))
    assert "\n" not in str(caught.value)
    assert name in str(caught.value)


def test_kit_header_of_an_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(Failure, match="PDK_ROOT is not set"):
        conventions.read(KIT.library("hd"))


def test_header_is_read_from_the_library_group_only():
    group = conventions.header(case("good.lib").header_path())
    assert group.get("slew_derate_from_library") is not None
    assert not group.get_groups("cell")
