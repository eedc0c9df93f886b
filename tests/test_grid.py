import itertools
import math

import pytest

from mostrain import grid

BOUND = (5.0, 2e-12)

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
    assert grid.interpolate(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(value, rel=1e-12, abs=1e-12)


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
    assert grid.misses(direct, interpolated, BOUND) is missed


# A parabola's second difference is exact on any spacing, so the estimated
# miss at an interval's middle is -h^2 f''/8 there: f = 3 x^2 has f'' = 6.
def test_interval_errors_of_a_parabola_are_exact():
    axis = [1.0, 2.0, 4.0, 7.0]
    values = [3 * x * x for x in axis]
    errors = grid.interval_errors(axis, values)
    assert errors == pytest.approx([-6 * h * h / 8 for h in (1.0, 2.0, 3.0)], rel=1e-12, abs=0)
    middle = 3.0
    assert errors[1] == pytest.approx(3 * middle ** 2 - (values[1] + values[2]) / 2, rel=1e-12, abs=0)


def test_interval_error_takes_the_larger_curvature_of_its_ends_in_either_order():
    axis = [0.0, 1.0, 2.0, 3.0, 4.0]
    bent_left = [0.0, 0.0, 0.0, 1.0, 2.0]
    bent_right = [2.0, 1.0, 0.0, 0.0, 0.0]
    # one node bends by a second difference of 1 over unit steps, f'' = 1, so h^2 f''/8 = 0.125
    assert grid.interval_errors(axis, bent_left) == pytest.approx([0.0, -0.125, -0.125, 0.0], abs=1e-12)
    assert grid.interval_errors(axis, bent_right) == pytest.approx([0.0, -0.125, -0.125, 0.0][::-1], abs=1e-12)


def test_second_differences_need_three_values():
    with pytest.raises(ValueError):
        grid.second_derivatives([1.0, 2.0], [1.0, 2.0])


class Surface:
    """A table source from a function of slew and load, counting runs by purpose."""

    def __init__(self, function, keys=("delay",)):
        self.function = function
        self.keys = [("arc", "rise", key) for key in keys]
        self.ran = {}

    def run(self, points, purpose):
        for point in points:
            self.ran.setdefault(point, purpose)

    def value(self, key, slew, load):
        assert (slew, load) in self.ran, f"{slew}, {load} was read before it was run"
        return self.function(slew, load)

    def count(self, purpose):
        return sum(1 for one in self.ran.values() if one == purpose)


# The figures below stay under 40 ps, where the 2 ps floor of the bound holds,
# so a quarter of the bound is 0.5 ps everywhere. Index values are positive, as
# slews and loads are, since new values split an interval geometrically. On unit steps f = a s^2 has an
# estimated miss of a/4 at every interval's middle.
@pytest.mark.parametrize("curvature, split", [
    (1.96e-12, False),
    (2.04e-12, True),
])
def test_place_splits_an_interval_just_past_a_quarter_of_the_bound(curvature, split):
    surface = Surface(lambda slew, load: curvature * slew ** 2)
    placer = grid.Grid(surface, BOUND)
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    placer.run(slews, loads)
    placed = placer.place(slews, loads)
    # each interval is split in two parts of equal ratio
    if split:
        assert placed == ([1.0, 1.414, 2.0, 2.449, 3.0], loads)
    else:
        assert placed == (slews, loads)


def test_subdivide_and_widen_keep_the_count_limit():
    assert grid.subdivide(1.0, 16.0, 4) == [2.0, 4.0, 8.0]
    axis = [1.0, 16.0, 256.0]
    assert grid.widen(axis, {0: 4, 1: 2}, 16) == [1.0, 2.0, 4.0, 8.0, 16.0, 64.0, 256.0]
    # the interval that needs the most parts comes first; one that would pass the limit is left
    assert grid.widen(axis, {0: 2, 1: 4}, 6) == [1.0, 16.0, 32.0, 64.0, 128.0, 256.0]
    assert grid.widen(axis, {0: 4, 1: 2}, 6) == [1.0, 2.0, 4.0, 8.0, 16.0, 256.0]


# The case of the design review (RC2): curvatures of opposite sign along slew
# and load cancel at a cell's centre, so a centre alone passes while the edge
# middles miss. On unit steps f = c (s^2 - l^2) misses by nothing at a centre,
# by c/4 at each edge middle, and its estimate along either axis is c/4.
@pytest.mark.parametrize("curvature, edges", [
    (1.96e-12, False),
    (2.04e-12, True),
])
def test_edges_are_run_where_an_estimate_passes_a_quarter_of_the_bound(curvature, edges):
    surface = Surface(lambda slew, load: curvature * (slew ** 2 - load ** 2))
    placer = grid.Grid(surface, BOUND)
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    placer.run(slews, loads)
    findings, _ = placer.check(slews, loads)
    # the centres are estimated to miss by nothing, so only the spot check of the first cell runs
    centres = [one for one in findings if one["at"] == "centre"]
    assert [one["cell"] for one in centres] == [(0, 0)] and abs(centres[0]["direct"] - centres[0]["interpolated"]) < 1e-18
    middles = [one for one in findings if one["at"] == "edge"]
    if edges:
        # every cell runs its two slew edges and its two load edges, each c/4 off
        assert len(middles) == 16
        assert all(abs(abs(one["direct"] - one["interpolated"]) - curvature / 4) < 1e-18 for one in middles)
        assert surface.count("edges") == 12
    else:
        assert middles == [] and surface.count("edges") == 0


# A kink at s = 1.5 ps hides from second differences, which put a quarter of
# its true miss on the slew axis, while a load curvature of the other sign
# cancels part of the centre's miss. On unit steps f = k |s - 1.5| - 1.6 ps l^2
# misses by -k/2 at a slew edge middle, estimated -k/8, and by +0.4 ps at a
# load edge middle; the centre holds -k/2 + 0.4 ps. With k = 2.4 ps the centre
# (0.4 of the bound) and the smaller estimate (0.15) pass half the bound
# together, so the edges are run and the slew edge misses by 0.6 of the bound.
@pytest.mark.parametrize("kink, edges", [
    (2.0e-12, False),
    (2.4e-12, True),
])
def test_edges_are_run_where_opposite_curvatures_may_hide_a_miss(kink, edges):
    surface = Surface(lambda slew, load: kink * abs(slew - 1.5) - 1.6e-12 * load ** 2)
    placer = grid.Grid(surface, BOUND)
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    placer.run(slews, loads)
    findings, _ = placer.check(slews, loads)
    first = [one for one in findings if one["cell"] == (0, 0)]
    (centre,) = [one for one in first if one["at"] == "centre"]
    assert centre["direct"] - centre["interpolated"] == pytest.approx(-kink / 2 + 0.4e-12, rel=1e-9, abs=0)
    slew_edges = [one for one in first if one["at"] == "edge" and one["axis"] == "slew"]
    if edges:
        assert [one["share"] for one in slew_edges] == pytest.approx([0.6, 0.6], rel=1e-9, abs=0)
        assert placer.mend(slews, loads, findings, placer.estimates(slews, loads))[0] == [1.0, 1.414, 2.0, 3.0]
    else:
        assert slew_edges == []


def test_a_centre_miss_splits_the_axis_whose_estimate_is_larger():
    surface = Surface(lambda slew, load: 0.0)
    placer = grid.Grid(surface, BOUND)
    slews, loads = [1.0, 2.0, 4.0], [1.0, 2.0, 4.0]
    placer.run(slews, loads)
    estimates = {surface.keys[0]: grid.Estimates(along_slew=[[0.1, 0.1, 0.1], [0.0, 0.0, 0.0]],
                                                 along_load=[[0.3, 0.0], [0.3, 0.0], [0.0, 0.0]])}
    miss = {"key": surface.keys[0], "cell": (0, 0), "at": "centre", "axis": None, "share": 0.6}
    assert placer.mend(slews, loads, [miss], estimates) == (slews, [1.0, 1.414, 2.0, 4.0])
    estimates[surface.keys[0]] = grid.Estimates(along_slew=[[0.3, 0.3, 0.0], [0.0, 0.0, 0.0]],
                                                along_load=[[0.1, 0.0], [0.1, 0.0], [0.0, 0.0]])
    assert placer.mend(slews, loads, [miss], estimates) == ([1.0, 1.414, 2.0, 4.0], loads)
    # where neither estimate says which axis bends, both are split
    estimates[surface.keys[0]] = grid.Estimates(along_slew=[[0.01, 0.01, 0.0], [0.0, 0.0, 0.0]],
                                                along_load=[[0.02, 0.0], [0.02, 0.0], [0.0, 0.0]])
    assert placer.mend(slews, loads, [miss], estimates) == ([1.0, 1.414, 2.0, 4.0], [1.0, 1.414, 2.0, 4.0])
    # a check within half the bound splits nothing
    assert placer.mend(slews, loads, [miss | {"share": 0.5}], estimates) == (slews, loads)


def delay(slew, load):
    """A gate-like delay: intrinsic, a share of the input ramp, the load over a drive, and a bend where slow inputs meet light loads."""
    return 15e-12 + 0.35 * slew + 4e3 * load + 2e-12 * math.sqrt(slew / 1e-12 * load / 1e-15) / (1 + load / 2e-14)


def test_refine_meets_half_the_bound_between_all_its_values():
    surface = Surface(delay)
    placer = grid.Grid(surface, BOUND)
    slews, loads, findings = placer.refine(grid.geometric(1e-11, 1.5e-9, 5), grid.geometric(5e-16, 1e-13, 5))
    assert all(one["share"] <= grid.HALF for one in findings)
    assert len(slews) <= grid.MOST_INDICES and len(loads) <= grid.MOST_INDICES
    table = [[delay(slew, load) for load in loads] for slew in slews]

    # unseen points: nine in every cell, none of them a point that the grid ran
    worst = 0.0
    for i, j in itertools.product(range(len(slews) - 1), range(len(loads) - 1)):
        for u, v in itertools.product((0.2, 0.5, 0.8), (0.3, 0.5, 0.7)):
            slew, load = slews[i] + u * (slews[i + 1] - slews[i]), loads[j] + v * (loads[j + 1] - loads[j])
            worst = max(worst, grid.share(delay(slew, load) - grid.interpolate(slews, loads, table, slew, load), delay(slew, load), BOUND))
    assert worst <= grid.HALF


FIVE = [1.0, 2.0, 3.0, 4.0, 5.0]
SPOTS = [(0, 0), (1, 3), (2, 2), (3, 1)]


# On unit steps f = a s^2 misses by -a/4 at every centre, which is also its
# estimate; under the 2 ps floor that is a/8 ps of the bound, and RUN (0.18)
# lies at a = 1.44 ps. Below it only the spot checks run.
@pytest.mark.parametrize("curvature, centres", [(1.40e-12, SPOTS), (1.48e-12, [(i, j) for i in range(4) for j in range(4)])])
def test_centres_run_where_estimated_past_run_and_at_the_spot_checks(curvature, centres):
    surface = Surface(lambda slew, load: curvature * slew ** 2)
    placer = grid.Grid(surface, BOUND)
    placer.run(FIVE, FIVE)
    findings, _ = placer.check(FIVE, FIVE)
    assert [one["cell"] for one in findings if one["at"] == "centre"] == centres
    assert surface.count("centres") == len(centres)
    assert (placer.estimated, placer.untrusted) == (16 - len(centres), 0)
    assert all(one["share"] == pytest.approx(abs(one["estimated"]), rel=1e-6) for one in findings)


# A kink at s = 1.5 misses by -k/2 at the centres of the first slew interval,
# where second differences estimate -k/8; the spot check of the first cell is
# then off its estimate by 0.1875 k per ps of the bound's 2 ps floor, which
# passes TRUST (0.32) at k = 1.707 ps. Past it every centre is run.
@pytest.mark.parametrize("kink, untrusted", [(1.68e-12, 0), (1.74e-12, 1)])
def test_a_spot_check_off_its_estimate_runs_every_centre(kink, untrusted):
    surface = Surface(lambda slew, load: kink * abs(slew - 1.5))
    placer = grid.Grid(surface, BOUND)
    placer.run(FIVE, FIVE)
    findings, _ = placer.check(FIVE, FIVE)
    centres = [one["cell"] for one in findings if one["at"] == "centre"]
    assert placer.untrusted == untrusted
    assert centres == ([(i, j) for i in range(4) for j in range(4)] if untrusted else SPOTS)


# Every estimate differs, so each edge can only be read from its own place: the
# two slew edges of cell (i, j) lie on loads j and j + 1, as edge_middles puts
# them, and its two load edges on slews i and i + 1.
ALONG_SLEW = [[0.01, 0.02, 0.03, 0.04],
              [0.11, 0.12, 0.13, 0.14]]
ALONG_LOAD = [[-0.21, -0.22, -0.23],
              [-0.31, -0.32, -0.33],
              [-0.41, -0.42, -0.43]]


@pytest.mark.parametrize("cell, slew_edges, load_edges", [
    ((0, 0), [0.01, 0.02], [-0.21, -0.31]),
    ((0, 2), [0.03, 0.04], [-0.23, -0.33]),
    ((1, 0), [0.11, 0.12], [-0.31, -0.41]),
    ((1, 1), [0.12, 0.13], [-0.32, -0.42]),
    ((1, 2), [0.13, 0.14], [-0.33, -0.43]),
])
def test_each_edge_takes_the_estimate_of_its_own_side(cell, slew_edges, load_edges):
    found = grid.Estimates(along_slew=ALONG_SLEW, along_load=ALONG_LOAD)
    assert [found.edge(*cell, "slew", side) for side in (0, 1)] == slew_edges
    assert [found.edge(*cell, "load", side) for side in (0, 1)] == load_edges
    # the same sides as the edge middles that the checks run
    slews, loads = [1.0, 2.0, 4.0], [1.0, 2.0, 4.0, 8.0]
    i, j = cell
    assert [at[1] for at in grid.edge_middles(slews, loads, i, j, "slew")] == [loads[j], loads[j + 1]]
    assert [at[0] for at in grid.edge_middles(slews, loads, i, j, "load")] == [slews[i], slews[i + 1]]


class Curves:
    """A source of one-axis tables from functions of the index value, recording each run."""

    def __init__(self, *functions):
        self.functions = functions
        self.keys = list(range(len(functions)))
        self.runs = []

    def run(self, values, purpose):
        self.runs.append((list(values), purpose))

    def value(self, key, at):
        assert any(at in values for values, _ in self.runs), f"{at} was read before it was run"
        return self.functions[key](at)


def bowl(curvature):
    """f = a (s - 2)^2, which on [1, 2, 3] misses by a/4 at both middles, a/8 ps of the 2 ps floor of the bound."""
    return lambda at: curvature * (at - 2.0) ** 2


THREE = [1.0, 2.0, 3.0]


def test_a_straight_line_keeps_its_axis():
    curves = Curves(lambda at: 3e-12 + 5e-12 * at)
    line = grid.Line(curves, BOUND)
    assert line.placed([1.0, 2.0, 4.0, 8.0]) == [1.0, 2.0, 4.0, 8.0]
    assert curves.runs == [([1.0, 2.0, 4.0, 8.0], "grid")]
    assert line.estimates([1.0, 2.0, 4.0, 8.0]) == {0: pytest.approx([0.0, 0.0, 0.0], abs=1e-9)}


def test_line_estimates_are_signed_shares_of_the_bound():
    curves = Curves(bowl(2.4e-12), lambda at: -bowl(1.6e-12)(at))
    line = grid.Line(curves, BOUND)
    curves.run(THREE, "grid")
    # a bowl lies below its chords, so direct less interpolated is negative
    assert line.estimates(THREE) == {0: pytest.approx([-0.3, -0.3], rel=1e-9), 1: pytest.approx([0.2, 0.2], rel=1e-9)}


# A quarter of the bound lies at a = 2 ps; two parts bring a share up to 1.0 within it, so three are needed past a = 8 ps.
@pytest.mark.parametrize("curvature, placed", [
    (1.96e-12, THREE),
    (2.04e-12, [1.0, 1.414, 2.0, 2.449, 3.0]),
    (7.84e-12, [1.0, 1.414, 2.0, 2.449, 3.0]),
    (8.16e-12, [1.0, 1.26, 1.587, 2.0, 2.289, 2.621, 3.0]),
])
def test_line_splits_an_interval_past_a_quarter_of_the_bound_into_the_parts_it_needs(curvature, placed):
    curves = Curves(bowl(curvature))
    curves.run(THREE, "grid")
    assert grid.Line(curves, BOUND).place(THREE) == placed


def test_line_splits_only_the_interval_whose_estimate_passes():
    # f = 1 ps s^2 misses by h^2/4 ps, so the interval of 2 passes a quarter of the bound and those of 1 do not, and
    # its halves of 0.873 and 1.127 then miss by less
    curves = Curves(lambda at: 1e-12 * at * at)
    assert grid.Line(curves, BOUND).placed([1.0, 2.0, 3.0, 5.0]) == [1.0, 2.0, 3.0, 3.873, 5.0]
    assert curves.runs == [([1.0, 2.0, 3.0, 5.0], "grid"), ([1.0, 2.0, 3.0, 3.873, 5.0], "grid")]


@pytest.mark.parametrize("order", [1, -1])
def test_line_takes_the_larger_estimate_of_its_tables_in_either_order(order):
    curves = Curves(*[bowl(2.04e-12), bowl(8.16e-12)][::order])
    curves.run(THREE, "grid")
    assert grid.Line(curves, BOUND).place(THREE) == [1.0, 1.26, 1.587, 2.0, 2.289, 2.621, 3.0]


# a = 60 ps asks for six parts, MOST_PARTS gives four, and the next round splits again
def test_line_places_within_its_round_limit():
    once = [1.0, 1.189, 1.414, 1.682, 2.0, 2.213, 2.449, 2.711, 3.0]
    curves = Curves(bowl(60e-12))
    assert grid.Line(curves, BOUND, rounds=1).placed(THREE) == once
    assert curves.runs == [(THREE, "grid"), (once, "grid")]
    curves = Curves(bowl(60e-12))
    placed = grid.Line(curves, BOUND, rounds=2).placed(THREE)
    assert len(curves.runs) == 3 and set(once) < set(placed)


@pytest.mark.parametrize("most, placed", [(4, [1.0, 1.414, 2.0, 3.0]), (5, [1.0, 1.414, 2.0, 2.449, 3.0])])
def test_line_keeps_the_count_limit(most, placed):
    curves = Curves(bowl(2.04e-12))
    assert grid.Line(curves, BOUND, most=most).placed(THREE) == placed
    assert all(len(values) <= most for values, _ in curves.runs)


def test_grid_placed_returns_the_axes_once_placement_is_stable():
    surface = Surface(lambda slew, load: 2.04e-12 * slew ** 2)
    placer = grid.Grid(surface, BOUND)
    assert placer.placed([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]) == ([1.0, 1.414, 2.0, 2.449, 3.0], [1.0, 2.0, 3.0])
    # by the estimates alone: every point of the last grid was run, and no centre or edge middle
    assert surface.count("grid") == 15 and surface.count("centres") == surface.count("edges") == 0
    # the bowl of a = 60 ps along the slew is split once within one round
    surface = Surface(lambda slew, load: bowl(60e-12)(slew))
    once = [1.0, 1.189, 1.414, 1.682, 2.0, 2.213, 2.449, 2.711, 3.0]
    assert grid.Grid(surface, BOUND, rounds=1).placed([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]) == (once, [1.0, 2.0, 3.0])
    assert surface.count("grid") == 3 * len(once)
    surface = Surface(lambda slew, load: 1e-12 * slew + 2e-12 * load)
    assert grid.Grid(surface, BOUND).placed([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]) == ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    assert surface.count("grid") == 9
