import re

import pytest

from mostrain import characterise
from mostrain import kit as kits
from mostrain.conventions import Conventions

KIT = kits.load()
CORNER = kits.Corner("tt_025", "tt", 1.8, 25.0)
PERCENT, SECONDS = 5.0, 2e-12

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0, 100.0]
TABLE = [[1.0, 2.0, 3.0, 4.0],
         [5.0, 7.0, 11.0, 13.0],
         [17.0, 19.0, 23.0, 29.0]]


# Worked by hand from the four corners around each point, with u the share
# along the slew axis and v the share along the load axis.
@pytest.mark.parametrize("slew, load, value", [
    # last interval of both axes, u 0.75, v 0.2: 0.25*0.8*11 + 0.75*0.8*23 + 0.25*0.2*13 + 0.75*0.2*29
    (3.5, 60.0, 21.0),
    # first interval of both axes, u 0.5, v 0.2: 0.5*0.8*1 + 0.5*0.8*5 + 0.5*0.2*2 + 0.5*0.2*7
    (1.5, 12.0, 3.3),
    # last slew interval, first load interval, u 0.25, v 0.5: 0.75*0.5*5 + 0.25*0.5*17 + 0.75*0.5*7 + 0.25*0.5*19
    (2.5, 15.0, 9.0),
    # on grid points
    (2.0, 50.0, 11.0),
    (4.0, 100.0, 29.0),
    (1.0, 10.0, 1.0),
    # past the last slew, u 1.5 on the last load: -0.5*13 + 1.5*29
    (5.0, 100.0, 37.0),
    # before the first slew, u -0.5 on the first load: 1.5*1 - 0.5*5
    (0.5, 10.0, -1.0),
])
def test_interpolate_is_bilinear_in_the_index_values(slew, load, value):
    assert characterise.interpolate(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(value, rel=1e-12, abs=1e-12)


# Half the arc bound is the larger of 2.5 % of the direct value and 1 ps.
@pytest.mark.parametrize("direct, interpolated, missed", [
    (1000e-12, 1025.01e-12, True),
    (1000e-12, 1024.99e-12, False),
    (1000e-12, 974.99e-12, True),
    (1000e-12, 975.01e-12, False),
    (-100e-12, -102.51e-12, True),
    (-100e-12, -102.49e-12, False),
    (10e-12, 11.01e-12, True),
    (10e-12, 10.99e-12, False),
    (10e-12, 8.99e-12, True),
    (10e-12, 9.01e-12, False),
    (0.0, 1.01e-12, True),
    (0.0, 0.99e-12, False),
])
def test_misses_takes_half_of_the_larger_bound(direct, interpolated, missed):
    assert characterise.misses(direct, interpolated, PERCENT, SECONDS) is missed


@pytest.mark.parametrize("values, value, index", [
    ([1.0, 2.0], 2.0, 1),
    ([2.0, 1.0], 2.0, 0),
    ([-3e-12, -1e-12], -1e-12, 1),
    ([-1e-12, -3e-12], -1e-12, 0),
    ([1.0, 3.0, 2.0], 3.0, 1),
    ([5.0], 5.0, 0),
])
def test_largest_gives_the_value_and_the_state_that_gave_it(values, value, index):
    assert characterise.largest(values) == (value, index)


PWL = re.compile(r"alter @v(\w+)\[pwl\] = \[ ([^\]]*) \]")


class Bench:
    """Answers the blocks that a Job sends as ngspice would, from a model linear in ramp and load.

    The model is that of xnor2_1, whose side state for either pin is the other pin's level.
    One side state is the slower one and the other has the longer transition, the larger energy
    and the larger input capacitance; one output edge has the steeper transition slope."""

    def __init__(self, vdd, slow_state, slow_edge):
        self.vdd, self.slow_state, self.slow_edge = vdd, slow_state, slow_edge

    def delay(self, other, edge, ramp, load):
        return (30e-12 if other == self.slow_state else 20e-12) + (5e-12 if edge == "fall" else 0.0) + 0.5 * ramp + 1e3 * load

    def raw(self, other, edge, ramp, load):
        return (10e-12 if other == self.slow_state else 15e-12) + 0.2 * ramp + (1.5e3 if edge == self.slow_edge else 1e3) * load

    def energy(self, other, edge):
        return {"rise": (40e-15, 70e-15), "fall": (10e-15, 25e-15)}[edge][other != self.slow_state]

    def capacitance(self, other, input_edge):
        return (2e-15 if other == self.slow_state else 3e-15) + (0.1e-15 if input_edge == "rise" else 0.0)

    def leakage(self, levels):
        return 1e-12 * (1 + 2 * levels["a"] + levels["b"])

    def send(self, commands):
        values = {}
        for block in commands.split("destroy all"):
            levels, ramp = {}, None
            for pin, numbers in PWL.findall(block):
                numbers = [float(number) for number in numbers.split()]
                if len(numbers) == 4:
                    levels[pin] = round(numbers[1] / self.vdd)
                else:
                    ramp, input_edge = numbers[4] - numbers[2], "rise" if numbers[5] > numbers[1] else "fall"
            if leakage := re.search(r"let (\w+)_power", block):
                values[f"{leakage[1]}_power"] = self.leakage(levels)
                continue
            if ramp is None:
                continue
            name = re.search(r"meas tran (\w+)_input", block)[1]
            edge = re.search(r"_middle when v\(\w+\)=\S+ (rise|fall)=1", block)[1]
            load = float(re.search(r"alter c\w+ = (\S+)", block)[1])
            stop = float(re.search(r"tran \S+ (\S+) 0", block)[1])
            (other,) = levels.values()
            start = characterise.LEAD + ramp / 2
            middle = start + self.delay(other, edge, ramp, load)
            raw = self.raw(other, edge, ramp, load)
            energy = self.energy(other, edge) + (load * self.vdd ** 2 if edge == "rise" else 0.0)
            # as in ngspice, a crossing after the end of the run gives no value and the output has not settled
            crossings = {"input": start, "middle": middle, "lower": middle - raw / 2, "upper": middle + raw / 2}
            values |= {f"{name}_{key}": time for key, time in crossings.items() if time < stop}
            settled = middle + raw < stop
            values |= {f"{name}_final": (self.vdd if edge == "rise" else 0.0) if settled else self.vdd / 2,
                       f"{name}_supply": -energy / self.vdd, f"{name}_charge": self.capacitance(other, input_edge) * self.vdd}
        return values


def conventions(derate):
    half = {"rise": 0.5, "fall": 0.5}
    return Conventions(source="test", time=1e-9, capacitance=1e-12, voltage=1.0, leakage=1e-9, input_threshold=half,
                       output_threshold=half, slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                       slew_derate=derate)


GRID = {"fastest_ns": 0.01, "max_transition_ns": 1.5, "lightest_pf": 0.0005, "slews": 3, "loads": 3}


# pytest.approx keeps an absolute tolerance of 1e-12 unless it is given one, which
# would pass any two figures in seconds, farads or joules, so each sets abs=0.
@pytest.mark.parametrize("slow_state, slow_edge, derate", [
    (0, "rise", 1.0),
    (1, "rise", 0.75),
    (0, "fall", 0.75),
    (1, "fall", 1.0),
])
def test_job_keeps_the_slowest_side_state_and_the_largest_figures(slow_state, slow_edge, derate):
    found = conventions(derate)
    bench = Bench(CORNER.vdd, slow_state, slow_edge)
    result = characterise.Job(bench, KIT.cell("xnor2_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run()
    assert result["misses"] == [] and result["loose_centres"] == []

    # the heaviest load: the other state's 15 ps base on the slow edge's 1.5 kohm slope reaches 1.5 ns first
    fastest_ramp = found.ramp(10e-12, "rise")
    heaviest = (1.5e-9 * derate - 15e-12 - 0.2 * fastest_ramp) / 1.5e3
    axes = result["outputs"]["Y"]
    assert axes["max_capacitance"] == pytest.approx(heaviest, rel=1e-3, abs=0)
    assert axes["loads"][-1] == axes["max_capacitance"]

    assert [(entry["when"], entry["power"]) for entry in result["leakage"]] == [
        ("!A&!B", 1e-12), ("!A&B", 2e-12), ("A&!B", 3e-12), ("A&B", 4e-12)]
    for arc in result["arcs"]:
        assert arc["timing_sense"] == "non_unate"
        other = "B" if arc["related_pin"] == "A" else "A"
        assert arc["states"] == [f"!{other}", other]
        for edge in ("rise", "fall"):
            for i, slew in enumerate(axes["slews"]):
                ramp = found.ramp(slew, "rise")
                for j, load in enumerate(axes["loads"]):
                    assert arc[f"cell_{edge}"][i][j] == pytest.approx(bench.delay(slow_state, edge, ramp, load), rel=1e-5, abs=0)
                    assert arc[f"cell_{edge}_state"][i][j] == slow_state
                    assert arc[f"{edge}_transition"][i][j] == pytest.approx(bench.raw(1 - slow_state, edge, ramp, load) / derate, rel=1e-5, abs=0)
                    # energy goes with the slowest state even where the other state draws more
                    assert arc[f"{edge}_power"][i][j] == pytest.approx(bench.energy(slow_state, edge), rel=1e-5, abs=0)

    for pin in ("A", "B"):
        assert result["capacitance"][pin]["rise"] == pytest.approx(bench.capacitance(1 - slow_state, "rise"), rel=1e-9, abs=0)
        assert result["capacitance"][pin]["fall"] == pytest.approx(bench.capacitance(1 - slow_state, "fall"), rel=1e-9, abs=0)


def reaching(transitions_ns):
    """A job on inv_8 whose cache holds the given rise and fall transitions at the fastest slew, one list per edge."""
    job = characterise.Job.__new__(characterise.Job)
    job.grid, job.cell = GRID, KIT.cell("inv_8")
    job.sensitisations = characterise.arcs(job.cell)
    job.cache = {}
    for edge, values in transitions_ns.items():
        for load, value in zip(LOADS, values):
            job.cache[(job.sensitisations[0], edge, SLEWS[0], load)] = {"transition": value * 1e-9}
    return job


@pytest.mark.parametrize("rise, fall, load", [
    # the fall edge is the slower one and crosses 1.5 ns in the last interval, a quarter of the way: 50 + 0.25 * 50
    ([0.2, 0.4, 0.8, 1.2], [0.3, 0.6, 1.3, 2.1], 62.5),
    # the same with the edges exchanged
    ([0.3, 0.6, 1.3, 2.1], [0.2, 0.4, 0.8, 1.2], 62.5),
    # a crossing in the first interval, at 0.3 of the way: 10 + 0.3 * 10
    ([1.2, 2.2, 3.0, 4.0], [0.1, 0.2, 0.3, 0.4], 13.0),
    # no load reaches the maximum, so the heaviest load stands
    ([0.2, 0.4, 0.8, 1.2], [0.3, 0.6, 1.0, 1.49], 100.0),
])
def test_a_fixed_grid_reads_max_capacitance_from_its_own_table(rise, fall, load):
    job = reaching({"rise": rise, "fall": fall})
    assert job.reach("Y", SLEWS, LOADS) == pytest.approx(load, rel=1e-9)


def test_a_transition_past_the_maximum_at_the_lightest_load_fails():
    job = reaching({"rise": [1.6, 2.0, 3.0, 4.0], "fall": [0.1, 0.2, 0.3, 0.4]})
    with pytest.raises(characterise.Failure, match="lightest load"):
        job.reach("Y", SLEWS, LOADS)
