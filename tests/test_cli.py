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
