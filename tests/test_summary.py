import json
import shutil
import statistics
from pathlib import Path

import pytest

from mostrain import summary
from mostrain.errors import Failure

CASES = Path(__file__).parent / "cases" / "summary"


@pytest.fixture
def build(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


# inv_8's relative errors are 10 %, 10 % and 25 %, so the median is 10 %; xnor2_1 has one entry at 5 %. dfrtp_1's rows are
# constraints alone, which the kit median leaves out, one of them with a kit figure of zero.
def test_kit_median_per_cell(build):
    assert summary.kit_medians(build, "hd", "tt_025") == pytest.approx({"sky130_fd_sc_hd__inv_8": 10.0, "sky130_fd_sc_hd__xnor2_1": 5.0},
                                                                       rel=1e-12, abs=0)


# dfrtp_1's constraints differ from the kit's by +20, -30, -10 and 0 ps: the median of the sizes is 15 ps and the largest
# is the setup fall's -30 ps, in either order of the rows.
@pytest.mark.parametrize("order", [1, -1])
def test_constraints_against_the_kit_take_the_largest_difference_in_either_order(build, order):
    path = build / "signoff" / "hd" / "models" / "reference.tt_025.csv"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *rows[::order]]) + "\n")
    found = summary.constraint_errors(build, "hd", "tt_025")
    assert set(found) == {"sky130_fd_sc_hd__dfrtp_1"}
    one = found["sky130_fd_sc_hd__dfrtp_1"]
    assert (one["entries"], one["median_ps"], one["largest_ps"]) == (4, pytest.approx(15.0), pytest.approx(-30.0))
    assert one["where"] == "CLK-D setup_rising fall_constraint 0 0"


def test_signoffs_constraint_median_is_read_and_a_missing_one_fails(build):
    path = build / "signoff" / "hd" / "report.json"
    found = json.loads(path.read_text())
    found["figures"] = {"kit_median_error_tt_025_constraints_pct": 18.5}
    path.write_text(json.dumps(found))
    assert summary.constraint_median(build, "hd", "tt_025") == 18.5
    with pytest.raises(Failure, match="holds no constraint median at tt_100"):
        summary.constraint_median(build, "hd", "tt_100")
    path.write_text("{")
    with pytest.raises(Failure, match="holds no constraint median at tt_025"):
        summary.constraint_median(build, "hd", "tt_025")


# inv_8 misses by 2 % and 3 %. xnor2_1's delay is judged against its slower
# state, 200 ps, so 5 %, and its slews against the range of 125 to 160 ps, so
# 130 ps inside it misses by nothing and 119 ps by 6 ps, 4.8 % of 125 ps.
def test_largest_arc_error_per_cell_in_either_order(build):
    path = build / "signoff" / "hd" / "report.json"
    found = json.loads(path.read_text())
    for items in (found["checks"]["arcs"]["items"], found["checks"]["arcs"]["items"][::-1]):
        found["checks"]["arcs"]["items"] = items
        path.write_text(json.dumps(found))
        errors = summary.arc_errors(build, "hd")
        assert errors["sky130_fd_sc_hd__inv_8"][:2] == pytest.approx((3.0, 3.0), rel=1e-12)
        assert errors["sky130_fd_sc_hd__inv_8"][2] == "sky130_fd_sc_hd__inv_8/tt_m40/slew/A-Y/rise"
        assert errors["sky130_fd_sc_hd__xnor2_1"][:2] == pytest.approx((5.0, 10.0), rel=1e-12)
        found["checks"]["arcs"]["items"] = [item for item in items if "delay/A-Y/rise" not in item["name"]]
        path.write_text(json.dumps(found))
        errors = summary.arc_errors(build, "hd")
        assert errors["sky130_fd_sc_hd__xnor2_1"][:2] == pytest.approx((4.8, 6.0), rel=1e-12)
        assert errors["sky130_fd_sc_hd__xnor2_1"][2] == "sky130_fd_sc_hd__xnor2_1/tt_100/slew/A-Y/rise"


@pytest.mark.parametrize("part, old, new, message", [
    ("models/reference.tt_025.csv", ",11,10", ",11,ten", "kit_ps 'ten' is no number"),
    ("models/reference.tt_025.csv", ",11,10", ",11,0", "a kit figure of zero"),
    ("models/reference.tt_025.csv", "own_ps", "own", "has no column own_ps"),
    ("report.json", '"arcs"', '"arks"', "holds no arcs check"),
    ("report.json", '"ngspice_ps": [100.0]', '"ngspice_ps": "fast"', "cannot be read"),
])
def test_garbled_input_fails(build, part, old, new, message):
    path = build / "signoff" / "hd" / part
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(Failure, match=message):
        summary.kit_medians(build, "hd", "tt_025")
        summary.arc_errors(build, "hd")


@pytest.mark.parametrize("part, message", [("models/reference.tt_025.csv", "reference table .* is missing"),
                                           ("report.json", "sign-off report .* is missing")])
def test_missing_input_fails(build, part, message):
    (build / "signoff" / "hd" / part).unlink()
    with pytest.raises(Failure, match=message):
        summary.kit_medians(build, "hd", "tt_025")
        summary.arc_errors(build, "hd")


# The first check misses by 2 ps of 100 ps, 0.4 of the 5 % bound, against an
# estimate of 0.1; the second by -0.5 ps under the 2 ps floor, -0.25 of the
# bound, against -0.5. So the largest check is 0.4 and the largest difference 0.3.
def test_job_figures_take_the_largest_check_and_distance_from_its_estimate_in_either_order(build):
    path = build / "tables" / "hd" / "nominal" / "tt_025" / "sky130_fd_sc_hd__inv_8.json"
    found = json.loads(path.read_text())
    for checks in (found["checks"], found["checks"][::-1]):
        path.write_text(json.dumps(found | {"checks": checks}))
        figures = summary.job(build, "hd", "tt_025", "sky130_fd_sc_hd__inv_8")
        assert (figures["checks"], figures["largest_check"], figures["off_estimate"]) == (2, pytest.approx(0.4, rel=1e-9), pytest.approx(0.3, rel=1e-9))


@pytest.mark.parametrize("change, message", [({"checks": []}, "records no check"), ({"checks": [["A"]]}, "cannot be read"),
                                             ({"checks": None}, "cannot be read")])
def test_a_job_without_readable_checks_fails(build, change, message):
    path = build / "tables" / "hd" / "nominal" / "tt_025" / "sky130_fd_sc_hd__inv_8.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | change))
    with pytest.raises(Failure, match=message):
        summary.job(build, "hd", "tt_025", "sky130_fd_sc_hd__inv_8")


def test_a_hooks_job_is_read_from_its_own_table(build):
    """The hook's table holds only the second check of the nominal case, -0.25 of the bound against an estimate of -0.5."""
    nominal = build / "tables" / "hd" / "nominal" / "tt_025" / "sky130_fd_sc_hd__inv_8.json"
    hooked = build / "tables" / "hd" / "mulu0" / "tt_025" / "sky130_fd_sc_hd__inv_8.json"
    with pytest.raises(Failure, match="mulu0/tt_025/sky130_fd_sc_hd__inv_8.json is missing"):
        summary.job(build, "hd", "tt_025", "sky130_fd_sc_hd__inv_8", "mulu0")
    hooked.parent.mkdir(parents=True)
    found = json.loads(nominal.read_text())
    hooked.write_text(json.dumps(found | {"checks": found["checks"][1:]}))
    figures = summary.job(build, "hd", "tt_025", "sky130_fd_sc_hd__inv_8", "mulu0")
    assert (figures["checks"], figures["largest_check"], figures["off_estimate"]) == (1, pytest.approx(0.25, rel=1e-9), pytest.approx(0.25, rel=1e-9))


FLOP_CASE = Path(__file__).parent / "cases" / "audit" / "dfrtp" / "nominal.json"
FLOP = "sky130_fd_sc_hd__dfrtp_1"


def flop_job(build, change=None):
    """The inv_8 case's job figures with the arcs of the audit tests' dfrtp case (hd dfrtp_1 trimmed to 2 by 2 tables with
    made-up figures), whose clear arc makes the fall alone."""
    inverter = json.loads((build / "tables" / "hd" / "nominal" / "tt_025" / "sky130_fd_sc_hd__inv_8.json").read_text())
    arcs = json.loads(FLOP_CASE.read_text())["arcs"]
    if change:
        change(arcs)
    (build / "tables" / "hd" / "nominal" / "tt_025" / f"{FLOP}.json").write_text(json.dumps(inverter | {"arcs": arcs}))
    return summary.job(build, "hd", "tt_025", FLOP)


def test_a_flip_flops_kept_states_are_read_on_the_edges_that_each_arc_makes(build):
    figures = flop_job(build)
    assert figures["kept"] == ["CLK rising_edge rise D&RESET_B", "CLK rising_edge fall !D&RESET_B", "RESET_B clear fall !CLK&!D"]
    row = {"library": "hd", "cell": "dfrtp_1", "jobs": {"tt_025": figures}, "hooks": {}, "error": (1.0, 1.0, "an item"), "medians": {}}
    assert "| CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&!D |" in summary.markdown([row], "")


def clear_index(arcs):
    return next(arc for arc in arcs if arc["timing_type"] == "clear")["index"]


@pytest.mark.parametrize("change, message", [
    (lambda arcs: clear_index(arcs).update(fell=clear_index(arcs).pop("fall")), "an arc from RESET_B names the output edges fell, not rise or fall"),
    (lambda arcs: clear_index(arcs).clear(), "an arc from RESET_B names the output edges none"),
    (lambda arcs: clear_index(arcs).update(rise=clear_index(arcs)["fall"]), "cannot be read \\('kept_rise'\\)"),
    (lambda arcs: arcs[0].pop("index"), "cannot be read \\('index'\\)"),
])
def test_a_garbled_or_missing_edge_of_a_flip_flop_fails(build, change, message):
    with pytest.raises(Failure, match=message):
        flop_job(build, change)


DISABLE = Path(__file__).parent / "cases" / "disable" / "mostrain_hd_nominal__tt_025.lib"
EINVP_2 = "sky130_fd_sc_hd__einvp_2"


def scaled_disable(tmp_path, factor, split=False):
    """A copy of the disable case whose three_state_disable tables are scaled, and split by output edge as a shipped
    library may write them."""
    import re

    content = DISABLE.read_text()
    at = content.index('timing_type : "three_state_disable"')
    start, end = content.rindex("timing () {", 0, at), content.index("\n            }\n", at) + len("\n            }")
    group = re.sub(r'values\("[^;]*\);', lambda match: re.sub(r"-?\d+\.\d+(?:e[-+]?\d+)?", lambda number: f"{factor * float(number[0]):.9g}", match[0]),
                   content[start:end])
    if split:
        rise = re.sub(r"cell_fall \([^)]*\) \{[^}]*\}", "", group).replace('"three_state_disable"', '"three_state_disable_rise"')
        fall = re.sub(r"cell_rise \([^)]*\) \{[^}]*\}", "", group).replace('"three_state_disable"', '"three_state_disable_fall"')
        group = rise + "\n" + fall
    path = tmp_path / f"kit_{factor:g}_{split}.lib"
    path.write_text(content[:start] + group + content[end:])
    return path


# A kit at twice the table differs by the table's own value at every entry, so the median is 50 % and the largest
# difference is the table's largest value with its sign turned, at that entry.
@pytest.mark.parametrize("split", [False, True], ids=["one group", "split by edge"])
def test_disable_tables_against_a_kit_at_twice_them(tmp_path, split):
    from mostrain import disable, kit as kits

    own, _ = disable.read_cell(DISABLE, EINVP_2, "Z", "TE")
    found = summary.compared_disables(DISABLE, scaled_disable(tmp_path, 2, split), kits.load().cell("einvp_2"), EINVP_2)
    assert [one["arc"] for one in found] == ["TE to Z rise", "TE to Z fall"]
    for one, edge in zip(found, ("rise", "fall")):
        slews, loads, values = own[edge]
        flat = [value for row in values for value in row]
        assert one["entries"] == len(flat)
        assert one["median_pct"] == pytest.approx(50.0, rel=1e-6)
        assert one["median_ps"] == pytest.approx(statistics.median(flat) * 1e12, rel=1e-6)
        assert one["largest_ps"] == pytest.approx(-max(flat) * 1e12, rel=1e-6)


def test_a_kit_disable_figure_of_zero_fails(tmp_path):
    from mostrain import kit as kits

    with pytest.raises(Failure, match="zero gives no relative error"):
        summary.compared_disables(DISABLE, scaled_disable(tmp_path, 0), kits.load().cell("einvp_2"), EINVP_2)


def test_the_disable_table_stands_in_the_summary(build):
    figures = flop_job(build)
    disables = [{"arc": "TE to Z rise", "entries": 49, "median_ps": 5.04, "median_pct": 26.3, "largest_ps": -14.98, "where": "slew 1500 ps, load 137.9 fF"}]
    row = {"library": "hd", "cell": "einvp_2", "jobs": {"tt_025": figures}, "hooks": {}, "error": (1.0, 1.0, "an item"), "medians": {},
           "disable": {"tt_025": disables}}
    assert "| hd | einvp_2 | tt_025 | TE to Z rise | 49 | 5.0 ps | 26.3 | -15.0 ps | slew 1500 ps, load 137.9 fF |" in summary.markdown([row], "")
