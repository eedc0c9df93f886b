import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TABLE = Path("tables", "hd", "nominal", "tt_025", "sky130_fd_sc_hd__inv_8.json")
LIBRARY = Path("lib", "hd", "nominal", "mostrain_hd_nominal__tt_025.lib")


def mostrain(*arguments):
    return subprocess.run([sys.executable, "-m", "mostrain", *arguments], cwd=ROOT, capture_output=True, text=True)


def earlier(build, *paths):
    """Earlier results in the build folder: a table, a Liberty file and whatever else is named."""
    contents = {}
    for path, source in ((TABLE, CASES / "tables" / "sky130_fd_sc_hd__inv_8.json"), (LIBRARY, None), *paths):
        target = build / path
        target.parent.mkdir(parents=True, exist_ok=True)
        if source:
            shutil.copyfile(source, target)
        else:
            target.write_text("earlier\n")
        contents[target] = target.read_bytes()
    return contents


def assert_failed(done, message, contents):
    lines = done.stderr.splitlines()
    assert done.returncode != 0
    assert len(lines) == 1 and lines[0].startswith("mostrain: "), done.stderr
    assert message in lines[0]
    for path, content in contents.items():
        assert path.read_bytes() == content, f"{path} changed"


def test_unknown_cell(tmp_path):
    contents = earlier(tmp_path)
    done = mostrain("--build", str(tmp_path), "characterise", "--library", "hd", "--cell", "nand9", "--corner", "tt_025")
    assert_failed(done, "unknown cell nand9 (known: a2bb2oi_1, mux2i_1, xnor2_1, einvp_2, inv_8, dfrtp_1)", contents)


def test_missing_gds(tmp_path):
    contents = earlier(tmp_path, (Path("fingers", "nokit", "nokit__inv_8.csv"), None))
    done = mostrain("--cells-file", str(Path("tests", "cases", "cli", "nokit.toml")), "--build", str(tmp_path), "-j", "1",
                    "measure", "--library", "nokit", "--cell", "inv_8")
    assert_failed(done, "measure nokit inv_8: GDS file ", contents)
    assert "nokit/gds/nokit.gds is missing" in done.stderr


def test_garbled_shipped_header(tmp_path):
    contents = earlier(tmp_path)
    done = mostrain("--cells-file", str(Path("tests", "cases", "cli", "garbled_header.toml")), "--build", str(tmp_path),
                    "liberty", "--library", "hd", "--corner", "tt_025")
    assert_failed(done, "shipped Liberty tests/cases/headers/not_liberty.lib has a header that cannot be parsed", contents)


@pytest.mark.flow
def test_failing_ngspice_run(tmp_path):
    netlist = Path("netlists", "hd", "nominal", "sky130_fd_sc_hd__inv_8.spice")
    contents = earlier(tmp_path, (netlist, CASES / "cli" / "broken_inv_8.spice"))
    done = mostrain("--build", str(tmp_path), "-j", "1", "characterise", "--library", "hd", "--cell", "inv_8", "--corner", "tt_025", "--hook", "nominal")
    assert_failed(done, "characterise hd inv_8 tt_025 nominal: ngspice: ", contents)
    assert "sky130_fd_pr__pfet_nosuch" in done.stderr


def test_a_hook_check_with_only_nominal_asked_for_says_so(tmp_path):
    done = mostrain("--build", str(tmp_path), "audit", "--hook", "nominal")
    assert done.returncode == 0
    assert "audit: no hook other than nominal was asked for, so there is nothing to judge" in done.stdout


def waited(folder, label, seconds, lanes):
    """A scheduled item that records when it ran and on how many cores, and fails where its label says so."""
    import time

    from mostrain.errors import Failure

    began = time.monotonic()
    time.sleep(seconds)
    Path(folder, label).write_text(f"{began} {time.monotonic()} {lanes}\n")
    if label.startswith("failing"):
        raise Failure(f"{label} failed")
    return "done"


def scheduler(jobs):
    from mostrain import cli

    class Arguments:
        build, sample, library = Path("build"), False, None

    Arguments.jobs = jobs
    return cli.Flow(cli.kits.load(), Arguments)


def test_the_scheduler_gives_the_dearest_item_the_free_cores_first_and_counts_sessions(tmp_path):
    work = [("cheap", waited, (tmp_path, "cheap", 0.1), 1, 5), ("dear", waited, (tmp_path, "dear", 0.6), 4, 10),
            ("middle", waited, (tmp_path, "middle", 0.1), 2, 7)]
    scheduler(3).scheduled("test", work)
    ran = {label: [float(word) for word in (tmp_path / label).read_text().split()] for label in ("cheap", "dear", "middle")}
    # the dear item takes all three cores, and the other two share them only after it ends
    assert ran["dear"][2] == 3 and ran["middle"][2] == 2 and ran["cheap"][2] == 1
    assert ran["dear"][1] <= min(ran["middle"][0], ran["cheap"][0])


def test_a_scheduled_failure_is_raised_after_every_item_ran(tmp_path):
    from mostrain.errors import Failure

    work = [("failing", waited, (tmp_path, "failing", 0.1), 1, 10), ("later", waited, (tmp_path, "later", 0.3), 1, 5)]
    with pytest.raises(Failure, match="test failing: failing failed"):
        scheduler(1).scheduled("test", work)
    assert (tmp_path / "later").is_file()


def cell_table(tmp_path, old, new):
    """The project's cell table with one line changed, written to tmp_path."""
    text = (ROOT / "cells.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new))
    return path


SAMPLE_CORNERS = '[sample.corners]\nhd = ["tt_025"]\n'


@pytest.mark.parametrize("new, message", [
    ('[sample.corners]\nhd = ["tt_025", "tt_999"]\n', "the sample's corners of hd name tt_999, not corners of its locked limits"),
    ('[sample.corners]\nnokit = ["tt_025"]\n', "the sample's corners name library nokit, which the cell table lacks"),
    ('[sample.corners]\nhd = []\n', "the sample's corners of hd name none, not corners of its locked limits"),
    ('[sample.corners]\nhd = 25\n', "lacks or misstates"),
    ('[sample]\ncorners = "tt_025"\n', "lacks or misstates"),
], ids=["unknown corner", "unknown library", "no corner", "not a list", "not a table"])
def test_sample_corners_must_be_locked_corners_of_a_library_of_the_table(tmp_path, new, message):
    from mostrain import kit as kits
    from mostrain.errors import Failure

    with pytest.raises(Failure, match=message):
        kits.load(cell_table(tmp_path, SAMPLE_CORNERS, new))


def test_sample_corners_narrow_the_sample_alone():
    from mostrain import kit as kits

    kit = kits.load()
    every = kits.corners("hd")
    assert len(every) == 4
    assert kit.corners("hd", sample=True) == {"tt_025": every["tt_025"]}
    assert kit.corners("hd", sample=False) == kit.corners("hd") == every
    # a library without sample corners keeps all of them
    assert kit.corners("hdll", sample=True) == kits.corners("hdll")


def test_a_table_without_sample_corners_keeps_every_corner(tmp_path):
    from mostrain import kit as kits

    kit = kits.load(cell_table(tmp_path, SAMPLE_CORNERS, ""))
    assert kit.sample_corners == {}
    assert kit.corners("hd", sample=True) == kits.corners("hd")


def test_the_sample_corners_of_hd_are_those_of_the_limits_that_its_signoff_includes():
    from mostrain import files
    from mostrain import kit as kits

    configuration = files.toml(ROOT / "signoff" / "ci_hd_tt_025.toml")
    limits = files.toml(ROOT / configuration["include"])
    assert list(kits.load().sample_corners["hd"]) == [corner["name"] for corner in limits["corner"]]
    assert [corner["name"] for corner in configuration["corner"]] == [corner["name"] for corner in limits["corner"]]


@pytest.mark.parametrize("sample, names", [(True, ["tt_025"]), (False, ["tt_m40", "tt_025", "tt_100", "tt_125"])])
def test_the_flow_runs_the_sample_at_its_corners(sample, names):
    from mostrain import cli

    class Arguments:
        build, library, jobs, corner = Path("build"), None, 1, None

    Arguments.sample = sample
    flow = cli.Flow(cli.kits.load(), Arguments)
    assert [corner.name for corner in flow.corners(flow.kit.library("hd"))] == names
    assert len(flow.corners(flow.kit.library("hdll"))) == 4


def test_a_corner_outside_the_sample_is_refused_under_sample():
    from mostrain import cli
    from mostrain.errors import Failure

    class Arguments:
        build, library, jobs, corner, sample = Path("build"), None, 1, ["tt_100"], True

    flow = cli.Flow(cli.kits.load(), Arguments)
    with pytest.raises(Failure, match=r"unknown corner tt_100 \(known: tt_025\)"):
        flow.corners(flow.kit.library("hd"))


def test_a_flip_flop_is_ranked_by_its_constraint_runs_on_the_first_grid():
    from mostrain import cli, sequential

    kit = cli.kits.load()
    flop = kit.cell("dfrtp_1")
    fewer = kit.grid | {"slews": 3}
    # each constraint side state runs slews squared bisections and each pulse side state slews
    assert sequential.runs(flop, kit.grid) == (8 * 25 + 6 * 5) * (sequential.HALVINGS + 2)
    assert sequential.runs(flop, fewer) == (8 * 9 + 6 * 3) * (sequential.HALVINGS + 2)
    difference = cli.cost(flop, ["nominal"], kit.grid) - cli.cost(flop, ["nominal"], fewer)
    assert difference == pytest.approx((sequential.runs(flop, kit.grid) - sequential.runs(flop, fewer)) / cli.TRANSIENTS_PER_STATE
                                       * cli.COST["nominal"], rel=1e-12)
    inverter = kit.cell("inv_8")
    assert cli.cost(inverter, ["nominal"], kit.grid) == cli.cost(inverter, ["nominal"], fewer)
