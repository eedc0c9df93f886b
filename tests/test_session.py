import re

import pytest

from mostrain import characterise, spice
from mostrain import kit as kits
from mostrain.conventions import Conventions
from mostrain.errors import Failure

CORNER = kits.Corner("tt_025", "tt", 1.8, 25.0)
HALF = {"rise": 0.5, "fall": 0.5}
CONVENTIONS = Conventions(source="test", time=1e-9, capacitance=1e-12, voltage=1.0, leakage=1e-9, input_threshold=HALF,
                          output_threshold=HALF, slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                          slew_derate=1.0)
GRID = {"fastest_ns": 0.01, "max_transition_ns": 1.5, "lightest_pf": 0.0005, "slews": 3, "loads": 3}
FAKE = kits.Cell(name="fake", inputs=("A",), outputs={"Y": "A"}, three_state={}, clock="", ff={})

# A fake cell with no device models: the input drives the output through a
# resistor, an optional resistor to ground divides the swing, and the load
# capacitor sets the time constant.
DECK = """* fake cell for the session tests
vvpwr vpwr 0 1.8
va a 0 pwl(0 0 1 0)
rseries a y {series}
{divider}
cy y 0 1f
.option reltol=1e-5
.end
"""
SLEW, LOAD = 100e-12, 1e-12


class Recorder:
    def __init__(self, session):
        self.session, self.sent = session, []

    def send(self, commands):
        self.sent.append(commands)
        return self.session.send(commands)

    def stops(self):
        return [float(stop) for text in self.sent for stop in re.findall(r"^tran \S+ (\S+) 0", text, re.M)]


def run(folder, series, divider=""):
    """The job, its one point, the commands sent and the point's first window. A failed run leaves the job in job.failure."""
    with spice.Session(folder, DECK.format(series=series, divider=divider)) as session:
        recorder = Recorder(session)
        job = characterise.Job(recorder, FAKE, CONVENTIONS, CORNER, GRID, (5.0, 2e-12))
        point = (job.sensitisations[0], "rise", SLEW, LOAD)
        first = job.window(*point)
        try:
            job.simulate([point], "grid")
            job.failure = None
        except Failure as error:
            job.failure = error
        return job, point, recorder, first


def test_fake_cell_settles_in_its_first_window(tmp_path):
    job, point, recorder, first = run(tmp_path, "1k")
    assert job.failure is None
    assert job.transients == 1 and recorder.stops() == [pytest.approx(first, rel=1e-5, abs=0)]
    result = job.cache[point]["nominal"]
    # 1 kohm into 1 pF after a 167 ps ramp: the 50 % point comes 0.694 ns after the
    # ramp's middle and the 20-80 % time is ln 4 time constants. The run's largest
    # step is a fiftieth of its 31 ns window, so the crossings are good to about 1 %.
    assert result["delay"] == pytest.approx(0.694e-9, rel=0.01, abs=0)
    assert result["transition"] == pytest.approx(1.386e-9, rel=0.01, abs=0)


# The first window of this point is about 31 ns and each widening doubles it;
# the output settles to 1 % after 4.6 time constants, so 100 kohm into 1 pF
# settles at the fourth widening (the last allowed) and 120 kohm does not.
def test_unsettled_point_is_widened_until_it_settles(tmp_path):
    job, point, recorder, first = run(tmp_path, "100k")
    assert job.failure is None
    assert characterise.WIDENINGS == 4
    assert job.transients == 5
    assert recorder.stops() == pytest.approx([first * 2 ** count for count in range(5)], rel=1e-5, abs=0)
    assert job.cache[point]["nominal"]["stop"] == pytest.approx(16 * first, rel=1e-5, abs=0)
    assert job.cache[point]["nominal"]["delay"] == pytest.approx(69.3e-9, rel=0.01, abs=0)


def test_point_that_needs_one_widening_too_many_fails(tmp_path):
    job, point, recorder, first = run(tmp_path, "120k")
    assert str(job.failure) == "A to Y rise at slew 0.1 ns, load 1 pF did not settle within 4 widenings of its window"
    assert recorder.stops() == pytest.approx([first * 2 ** count for count in range(5)], rel=1e-5, abs=0)
    assert point not in job.cache


def test_measurement_that_never_crosses_is_retried_and_then_fails(tmp_path):
    # the divider holds the output at a third of the swing, below the middle threshold
    job, point, recorder, first = run(tmp_path, "10k", "rdivider y 0 5k")
    assert "did not settle within 4 widenings" in str(job.failure)
    assert recorder.stops() == pytest.approx([first * 2 ** count for count in range(5)], rel=1e-5, abs=0)
    assert job.transients == 5 and point not in job.cache


def test_uncrossed_measurement_gives_no_value(tmp_path):
    with spice.Session(tmp_path, DECK.format(series="10k", divider="rdivider y 0 5k")) as session:
        values = session.send("alter @va[pwl] = [ 0 0 1e-11 0 1e-10 1.8 1e-7 1.8 ]\ntran 1e-10 2e-8 0 1e-10\n"
                              "meas tran x_middle when v(y)=0.9 rise=1\nmeas tran x_final find v(y) at=1.9e-8\n"
                              "meas tran x_late find v(y) at=5e-8")
    assert "x_middle" not in values and "x_late" not in values
    assert values["x_final"] == pytest.approx(1.8 / 3, rel=1e-3, abs=0)


def test_measurement_of_a_missing_vector_fails(tmp_path):
    with spice.Session(tmp_path, DECK.format(series="1k", divider="")) as session:
        with pytest.raises(Failure, match=r"ngspice: .*no such vector as 'v\(nowhere\)'") as caught:
            session.send("tran 1e-10 2e-8\nmeas tran x when v(nowhere)=0.9 rise=1")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("deck, commands, message", [
    (DECK.format(series="1k", divider="xbroken y 0 nosuchcell"), None, "ngspice: .*nosuchcell"),
    (DECK.format(series="1k", divider=""), "frobnicate", "ngspice: .*frobnicate: no such command"),
    (DECK.format(series="1k", divider=""), "quit", "ngspice ended early"),
])
def test_deck_or_command_with_an_error_fails_on_one_line(tmp_path, deck, commands, message):
    with pytest.raises(Failure, match=message) as caught:
        with spice.Session(tmp_path, deck) as session:
            session.send(commands)
    assert "\n" not in str(caught.value)


def test_run_folder_holds_one_thread_and_the_hsa_behaviour(tmp_path):
    with spice.Session(tmp_path, DECK.format(series="1k", divider="")):
        pass
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines and "set ngbehavior=hsa" in lines


def test_ngspice_absent_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Failure, match="ngspice is not on PATH"):
        spice.Session(tmp_path / "run", DECK.format(series="1k", divider=""))
    assert not (tmp_path / "run").exists()
