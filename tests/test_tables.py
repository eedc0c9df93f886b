import re

import pytest

from mostrain import characterise
from mostrain import kit as kits
from mostrain.conventions import Conventions

KIT = kits.load()
CORNER = kits.Corner("tt_025", "tt", 1.8, 25.0)
PERCENT, SECONDS = 5.0, 2e-12

PWL = re.compile(r"alter @v(\w+)\[pwl\] = \[ ([^\]]*) \]")


class Bench:
    """Answers the blocks that a Job sends as ngspice would, from a model linear in ramp and load.

    The model is that of mux2i_1. A data input's side state is the other data input's level, and one of
    the two is the slower; the faster one has the longer transition, the larger energy and the larger
    input capacitance. The select input has one state per sense. One output edge has the steeper
    transition slope."""

    def __init__(self, vdd, slow_state, slow_edge):
        self.vdd, self.slow_state, self.slow_edge = vdd, slow_state, slow_edge

    @staticmethod
    def other(levels):
        return levels["a1"] if "a1" in levels else levels["a0"]

    def slow(self, levels):
        return self.other(levels) == self.slow_state

    def delay(self, levels, edge, ramp, load):
        return (30e-12 if self.slow(levels) else 20e-12) + (5e-12 if edge == "fall" else 0.0) + 0.5 * ramp + 1e3 * load

    def raw(self, levels, edge, ramp, load):
        return (10e-12 if self.slow(levels) else 15e-12) + 0.2 * ramp + (1.5e3 if edge == self.slow_edge else 1e3) * load

    def energy(self, levels, edge):
        return {"rise": (40e-15, 70e-15), "fall": (10e-15, 25e-15)}[edge][not self.slow(levels)]

    def capacitance(self, levels, input_edge):
        return (2e-15 if self.slow(levels) else 3e-15) + (0.1e-15 if input_edge == "rise" else 0.0)

    def leakage(self, levels):
        return 1e-12 * (1 + 4 * levels["a0"] + 2 * levels["a1"] + levels["s"])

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
                    self.ramped = pin
            if leakage := re.search(r"let (\w+)_power", block):
                values[f"{leakage[1]}_power"] = self.leakage(levels)
                continue
            if ramp is None:
                continue
            name = re.search(r"meas tran (\w+)_input", block)[1]
            edge = re.search(r"_middle when v\(\w+\)=\S+ (rise|fall)=1", block)[1]
            load = float(re.search(r"alter c\w+ = (\S+)", block)[1])
            stop = float(re.search(r"tran \S+ (\S+) 0", block)[1])
            start = characterise.LEAD + ramp / 2
            middle = start + self.delay(levels, edge, ramp, load)
            raw = self.raw(levels, edge, ramp, load)
            energy = self.energy(levels, edge) + (load * self.vdd ** 2 if edge == "rise" else 0.0)
            # as in ngspice, a crossing after the end of the run gives no value and the output has not settled
            crossings = {"input": start, "middle": middle, "lower": middle - raw / 2, "upper": middle + raw / 2}
            values |= {f"{name}_{key}": time for key, time in crossings.items() if time < stop}
            settled = middle + raw < stop
            values |= {f"{name}_final": (self.vdd if edge == "rise" else 0.0) if settled else self.vdd / 2,
                       f"{name}_supply": -energy / self.vdd, f"{name}_charge": self.capacitance(levels, input_edge) * self.vdd}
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
def test_job_keeps_the_slowest_side_state_and_its_figures(slow_state, slow_edge, derate):
    found = conventions(derate)
    bench = Bench(CORNER.vdd, slow_state, slow_edge)
    result = characterise.Job(bench, KIT.cell("mux2i_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run()["nominal"]
    assert result["misses"] == [] and result["loose"] == []

    # the heaviest load: the faster state's 15 ps base on the slow edge's 1.5 kohm slope reaches 1.5 ns first
    fastest_ramp = found.ramp(10e-12, "rise")
    heaviest = (1.5e-9 * derate - 15e-12 - 0.2 * fastest_ramp) / 1.5e3
    largest = result["outputs"]["Y"]["max_capacitance"]
    assert largest == pytest.approx(heaviest, rel=1e-3, abs=0)
    # the model is linear in ramp and load, so the first index values stand for every related pin and edge
    assert len(result["grids"]) == 3 * 2
    for axes in result["grids"]:
        assert axes["loads"][-1] == largest
        assert (len(axes["slews"]), len(axes["loads"])) == (GRID["slews"], GRID["loads"])

    assert [(entry["when"], entry["power"]) for entry in result["leakage"]] == [
        ("!A0&!A1&!S", 1e-12), ("!A0&!A1&S", 2e-12), ("!A0&A1&!S", 3e-12), ("!A0&A1&S", 4e-12),
        ("A0&!A1&!S", 5e-12), ("A0&!A1&S", 6e-12), ("A0&A1&!S", 7e-12), ("A0&A1&S", 8e-12)]

    assert [(arc["related_pin"], arc["timing_sense"]) for arc in result["arcs"]] == [
        ("A0", "negative_unate"), ("A1", "negative_unate"), ("S", "negative_unate"), ("S", "positive_unate")]
    for arc in result["arcs"]:
        side = {"A0": "A1", "A1": "A0"}.get(arc["related_pin"])
        levels = {"a0": 0, "a1": 1} if arc["timing_sense"] == "negative_unate" else {"a0": 1, "a1": 0}
        if side:
            # the faster state is dropped at screening, so only the slow one is run on the grid
            slow = side if slow_state else f"!{side}"
            assert arc["kept_rise"] == arc["kept_fall"] == [when for when in arc["states"] if slow in when.split("&")]
            levels = {side.lower(): slow_state}
        for edge in ("rise", "fall"):
            axes = arc["index"][edge]
            for i, slew in enumerate(axes["slews"]):
                ramp = found.ramp(slew, "rise")
                for j, load in enumerate(axes["loads"]):
                    assert arc[f"cell_{edge}"][i][j] == pytest.approx(bench.delay(levels, edge, ramp, load), rel=1e-5, abs=0)
                    # the transition is the slow state's, although the faster state's is longer
                    assert arc[f"{edge}_transition"][i][j] == pytest.approx(bench.raw(levels, edge, ramp, load) / derate, rel=1e-5, abs=0)

    # one internal power group per related pin, with the energy of the slowest kept state; for S that is
    # the state of either sense whose A1 level is the slow one
    assert [(entry["pin"], entry["related_pin"]) for entry in result["power"]] == [("Y", "A0"), ("Y", "A1"), ("Y", "S")]
    for entry in result["power"]:
        for edge in ("rise", "fall"):
            for row in entry[f"{edge}_power"]:
                assert row == pytest.approx([bench.energy({"a1": slow_state}, edge)] * len(row), rel=1e-5, abs=0)

    # input capacitance is the largest over every side state, the dropped ones too
    for pin in ("A0", "A1"):
        assert result["capacitance"][pin]["rise"] == pytest.approx(bench.capacitance({"a1": 1 - slow_state}, "rise"), rel=1e-9, abs=0)
        assert result["capacitance"][pin]["fall"] == pytest.approx(bench.capacitance({"a1": 1 - slow_state}, "fall"), rel=1e-9, abs=0)

    # transients per written entry count every run: heaviest load, screening, grid, centres and capacitance
    assert result["transients"] == sum(result["spent"].values())
    assert result["entries"] == 4 * 2 * GRID["slews"] * GRID["loads"]


class Reading:
    """A written source of one timing group whose rise and fall transitions at the fastest slew are given in ns."""

    def __init__(self, transitions_ns):
        self.keys = [("nominal", 0, edge, quantity) for edge in transitions_ns for quantity in ("delay", "transition")]
        self.transitions = transitions_ns

    def value(self, key, slew, load):
        assert slew == SLEWS[0]
        return self.transitions[key[2]][LOADS.index(load)] * 1e-9 if key[3] == "transition" else 0.0


SLEWS = [1e-11, 1e-10, 1e-9]
LOADS = [10.0, 20.0, 50.0, 100.0]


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
    job = characterise.Job(None, KIT.cell("inv_8"), conventions(1.0), CORNER, GRID, (PERCENT, SECONDS))
    assert job.reach(Reading({"rise": rise, "fall": fall}), SLEWS, LOADS) == pytest.approx(load, rel=1e-9)


def test_a_transition_past_the_maximum_at_the_lightest_load_fails():
    job = characterise.Job(None, KIT.cell("inv_8"), conventions(1.0), CORNER, GRID, (PERCENT, SECONDS))
    with pytest.raises(characterise.Failure, match="lightest load"):
        job.reach(Reading({"rise": [1.6, 2.0, 3.0, 4.0], "fall": [0.1, 0.2, 0.3, 0.4]}), SLEWS, LOADS)


class Bent(Bench):
    """The mux2i_1 bench with a delay that bends with the input ramp, as a hook that changes the curve's shape might."""

    def delay(self, levels, edge, ramp, load):
        return super().delay(levels, edge, ramp, load) + 4e8 * ramp ** 2


class Counted:
    def __init__(self, bench):
        self.bench, self.blocks = bench, []

    def send(self, commands):
        self.blocks.append(commands)
        return self.bench.send(commands)


def test_nominal_and_a_hook_share_every_index_value_that_either_needs():
    """Design review RC3: the hook's bent delay needs more slews than the straight nominal one, and nominal runs them too."""
    found = conventions(1.0)
    plain = characterise.Job(Bench(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run()["nominal"]
    sessions = {"nominal": Counted(Bench(CORNER.vdd, 0, "rise")), "delvto": Counted(Bent(CORNER.vdd, 0, "rise"))}
    results = characterise.Job(sessions, KIT.cell("mux2i_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run()

    alone = plain["grids"][0]
    nominal, hooked = (results[variant]["grids"][0] for variant in ("nominal", "delvto"))
    assert (alone["related_pin"], alone["edge"]) == (hooked["related_pin"], hooked["edge"]) == ("A0", "rise")
    assert len(alone["slews"]) == GRID["slews"]
    assert len(hooked["slews"]) > GRID["slews"]
    assert results["nominal"]["grids"] == results["delvto"]["grids"]
    assert sessions["nominal"].blocks == sessions["delvto"].blocks
    assert results["nominal"]["transients"] == results["delvto"]["transients"]
    assert results["nominal"]["variants"] == results["delvto"]["variants"] == ["nominal", "delvto"]

    # every entry of both tables is a run of its own at the shared index values
    bench = Bent(CORNER.vdd, 0, "rise")
    arc = next(arc for arc in results["delvto"]["arcs"] if arc["related_pin"] == "A0")
    for i, slew in enumerate(hooked["slews"]):
        ramp = found.ramp(slew, "rise")
        for j, load in enumerate(hooked["loads"]):
            assert arc["cell_rise"][i][j] == pytest.approx(bench.delay({"a1": 0}, "rise", ramp, load), rel=1e-5, abs=0)


class Selected(Bench):
    """The mux2i_1 bench whose delays from the select input alone bend with the input ramp, on its rise edge only."""

    def delay(self, levels, edge, ramp, load):
        bend = 4e8 * ramp ** 2 if self.ramped == "s" and edge == "rise" else 0.0
        return super().delay(levels, edge, ramp, load) + bend


def test_each_related_pin_and_output_edge_has_index_values_of_its_own():
    result = characterise.Job(Selected(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), conventions(1.0), CORNER, GRID,
                              (PERCENT, SECONDS)).run()["nominal"]
    grids = {(axes["related_pin"], axes["edge"]): (axes["slews"], axes["loads"]) for axes in result["grids"]}
    assert len(grids["S", "rise"][0]) > GRID["slews"]
    assert grids["A0", "rise"] == grids["A1", "rise"] == grids["S", "fall"] != grids["S", "rise"]
    assert len(grids["A0", "rise"][0]) == GRID["slews"]

    # both senses of S, and its power group, carry the index values of S on each edge
    arcs = [arc for arc in result["arcs"] if arc["related_pin"] == "S"]
    power = next(entry for entry in result["power"] if entry["related_pin"] == "S")
    assert [arc["timing_sense"] for arc in arcs] == ["negative_unate", "positive_unate"]
    for edge in ("rise", "fall"):
        for holder in (*arcs, power):
            assert (holder["index"][edge]["slews"], holder["index"][edge]["loads"]) == grids["S", edge]
        assert len(arcs[0][f"cell_{edge}"]) == len(grids["S", edge][0])


def test_a_hook_on_fixed_index_values_without_checks_runs_the_table_alone():
    """The fault rebuilds leave out the centre and edge checks, which judge a table but change none of its entries."""
    found = conventions(1.0)
    placed = characterise.Job(Counted(Bench(CORNER.vdd, 0, "rise")), KIT.cell("mux2i_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run()["nominal"]
    fixed = {(axes["pin"], axes["related_pin"], axes["edge"]): axes for axes in placed["grids"]}
    results = {}
    for checks in (True, False):
        results[checks] = characterise.Job(Bench(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), found, CORNER, GRID,
                                           (PERCENT, SECONDS)).run(fixed, checks=checks)["nominal"]
    assert results[False]["checks"] is None and results[True]["checks"]
    assert "centres" in results[True]["spent"] and "centres" not in results[False]["spent"]
    assert results[False]["arcs"] == results[True]["arcs"]


def test_index_values_are_never_placed_without_their_checks():
    job = characterise.Job(Bench(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), conventions(1.0), CORNER, GRID, (PERCENT, SECONDS))
    with pytest.raises(characterise.Failure, match="only be placed with their checks"):
        job.run(checks=False)


NETLIST = """.subckt cell VGND VPWR A B VPB VNB Y
X0 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VPWR inner Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_inner_nets_are_the_internal_nets_that_drive_a_gate(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    ports = ["VGND", "VPWR", "A", "B", "VPB", "VNB", "Y"]
    # mid is internal but drives no gate, and the ports are no inner nets
    assert characterise.inner_nets(path, "cell", ports) == ["inner"]
    with pytest.raises(characterise.Failure, match="is missing"):
        characterise.inner_nets(tmp_path / "absent.spice", "cell", ports)


def test_a_hook_on_fixed_index_values_runs_the_entries_that_a_check_reads_alone():
    """The fault rebuilds run the entries that their check reads and leave every other entry empty."""
    found = conventions(1.0)
    placed = characterise.Job(Bench(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run()["nominal"]
    fixed = {(axes["pin"], axes["related_pin"], axes["edge"]): axes for axes in placed["grids"]}
    corners = ("corners", lambda slews, loads: [(0, len(loads) - 1), (len(slews) - 1, 0)])
    result = characterise.Job(Bench(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), found, CORNER, GRID,
                              (PERCENT, SECONDS)).run(fixed, checks=False, entries=corners)["nominal"]
    assert result["partial"] == "corners" and result["checks"] is None
    assert result["entries"] == 4 * 2 * 2
    for whole, alone in zip(placed["arcs"], result["arcs"]):
        for edge in ("rise", "fall"):
            for name in (f"cell_{edge}", f"{edge}_transition", f"cell_{edge}_state"):
                wanted = [[whole[name][i][j] if (i, j) in ((0, 2), (2, 0)) else None for j in range(3)] for i in range(3)]
                assert alone[name] == wanted
    assert result["outputs"]["Y"]["max_capacitance"] is None
    with pytest.raises(characterise.Failure, match="no centre and edge checks"):
        characterise.Job(Bench(CORNER.vdd, 0, "rise"), KIT.cell("mux2i_1"), found, CORNER, GRID, (PERCENT, SECONDS)).run(
            fixed, checks=True, entries=corners)
