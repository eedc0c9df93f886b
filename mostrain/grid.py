import dataclasses
import itertools
import math

import numpy as np

DIGITS = 4
HALF = 0.5
QUARTER = 0.25
ROUNDS = 6
MOST_INDICES = 24
MOST_PARTS = 4

# Centres whose estimate passes RUN are run, and every SPOT-th cell is run as a
# spot check. TRUST is the largest difference between a check and its estimate
# over every check of the CI run of commit d2783bf, which ran every centre,
# rounded up to 0.32 of the bound; RUN is what it leaves of half the bound.
RUN = 0.18
TRUST = 0.32
SPOT = 4

# A cell whose estimated errors along both axes stay below this share of the
# arc bound is split along both axes when its centre misses, since neither
# estimate then points at the axis that bends.
UNCLEAR = 0.05


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def geometric(low, high, count):
    return [rounded(value) for value in np.geomspace(low, high, count)]


def interpolate(slews, loads, table, slew, load):
    """Bilinear in the index values, as OpenSTA and signoff read a table."""
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def linear(axis, values, at):
    """A one-axis table read by linear interpolation in the interval that holds at, or the nearest one outside the axis."""
    i = min(max(int(np.searchsorted(axis, at)) - 1, 0), len(axis) - 2)
    part = (at - axis[i]) / (axis[i + 1] - axis[i])
    return (1 - part) * values[i] + part * values[i + 1]


def share(error, value, bound):
    """An error as a share of the arc bound at a figure: the larger of its percentage of the figure and its seconds."""
    percent, seconds = bound
    return abs(error) / max(percent / 100 * abs(value), seconds)


def misses(direct, interpolated, bound):
    """Whether interpolation misses a direct run by more than half the arc bound."""
    return share(direct - interpolated, direct, bound) > HALF


def second_derivatives(axis, values):
    """Second derivatives at each index value from the second differences of its neighbours; each end takes its neighbour's."""
    if len(axis) < 3:
        raise ValueError("second differences need three index values")
    inner = [2 * ((values[k + 1] - values[k]) / (axis[k + 1] - axis[k]) - (values[k] - values[k - 1]) / (axis[k] - axis[k - 1]))
             / (axis[k + 1] - axis[k - 1]) for k in range(1, len(axis) - 1)]
    return [inner[0], *inner, inner[-1]]


def interval_errors(axis, values):
    """The estimated direct less interpolated figure at the middle of each interval, from the larger curvature of its two ends."""
    curvature = second_derivatives(axis, values)
    return [-(axis[i + 1] - axis[i]) ** 2 * max(curvature[i], curvature[i + 1], key=abs) / 8 for i in range(len(axis) - 1)]


@dataclasses.dataclass
class Estimates:
    """Estimated interpolation errors of one table as shares of the arc bound, signed as direct less interpolated.

    along_slew[i][j] is the middle of slew interval i on load j, along_load[i][j] the middle of load interval j on slew i."""

    along_slew: list
    along_load: list

    def cell(self, i, j):
        """The estimates of one table cell along each axis, each the larger in size of its two edges."""
        slew = max(self.along_slew[i][j], self.along_slew[i][j + 1], key=abs)
        load = max(self.along_load[i][j], self.along_load[i + 1][j], key=abs)
        return slew, load

    def centre(self, i, j):
        """The estimated miss at the centre of cell (i, j): the mean of its two edges along each axis, summed."""
        return ((self.along_slew[i][j] + self.along_slew[i][j + 1]) / 2 + (self.along_load[i][j] + self.along_load[i + 1][j]) / 2)

    def edge(self, i, j, axis, side):
        return self.along_slew[i][j + side] if axis == "slew" else self.along_load[i + side][j]


def estimate(slews, loads, table, bound):
    table = np.asarray(table, dtype=float)
    along_slew = np.zeros((len(slews) - 1, len(loads)))
    along_load = np.zeros((len(slews), len(loads) - 1))
    for j in range(len(loads)):
        column = table[:, j]
        for i, error in enumerate(interval_errors(slews, column)):
            along_slew[i][j] = math.copysign(share(error, (column[i] + column[i + 1]) / 2, bound), error)
    for i in range(len(slews)):
        row = table[i]
        for j, error in enumerate(interval_errors(loads, row)):
            along_load[i][j] = math.copysign(share(error, (row[j] + row[j + 1]) / 2, bound), error)
    return Estimates(along_slew.tolist(), along_load.tolist())


def subdivide(low, high, parts):
    """Values that split an interval into parts of equal ratio."""
    return [rounded(low * (high / low) ** (step / parts)) for step in range(1, parts)]


def widen(axis, wanted, most):
    """The axis with the wanted intervals split, the most needed first, within the count limit.

    wanted maps an interval's index to the number of parts it needs."""
    added = []
    for i, parts in sorted(wanted.items(), key=lambda item: -item[1]):
        values = [value for value in subdivide(axis[i], axis[i + 1], min(parts, MOST_PARTS)) if value not in axis]
        if len(axis) + len(added) + len(values) > most:
            continue
        added += values
    return sorted(set(axis) | set(added))


def parts_needed(largest_share, target=QUARTER):
    """Parts that bring an interval's estimate within target, a quarter of the bound unless given, since the error falls
    with the square of the step."""
    return max(2, math.ceil(math.sqrt(largest_share / target)))


def centre(slews, loads, i, j):
    return (rounded((slews[i] + slews[i + 1]) / 2), rounded((loads[j] + loads[j + 1]) / 2))


def edge_middles(slews, loads, i, j, axis):
    """The middles of the two edges of cell (i, j) that run along an axis."""
    if axis == "slew":
        return [(rounded((slews[i] + slews[i + 1]) / 2), loads[j + side]) for side in (0, 1)]
    return [(slews[i + side], rounded((loads[j] + loads[j + 1]) / 2)) for side in (0, 1)]


class Grid:
    """Index values of one output's tables and their checks.

    source runs (slew, load) points with run(points, purpose), names its tables in keys and gives the
    written figure of a table at a point with value(key, slew, load)."""

    def __init__(self, source, bound, rounds=ROUNDS, most=MOST_INDICES, target=QUARTER):
        self.source, self.bound, self.rounds, self.most, self.target = source, bound, rounds, most, target
        self.estimated, self.untrusted = 0, 0

    def table(self, key, slews, loads):
        return [[self.source.value(key, slew, load) for load in loads] for slew in slews]

    def run(self, slews, loads):
        self.source.run(list(itertools.product(slews, loads)), "grid")

    def estimates(self, slews, loads):
        return {key: estimate(slews, loads, self.table(key, slews, loads), self.bound) for key in self.source.keys}

    def place(self, slews, loads):
        """Split every interval whose estimated error on some table passes the target, a quarter of the bound unless
        given."""
        slew_shares, load_shares = {}, {}
        for found in self.estimates(slews, loads).values():
            for i, row in enumerate(found.along_slew):
                slew_shares[i] = max(slew_shares.get(i, 0.0), *map(abs, row))
            for i, row in enumerate(found.along_load):
                for j, value in enumerate(row):
                    load_shares[j] = max(load_shares.get(j, 0.0), abs(value))
        return (widen(slews, {i: parts_needed(value, self.target) for i, value in slew_shares.items() if value > self.target}, self.most),
                widen(loads, {j: parts_needed(value, self.target) for j, value in load_shares.items() if value > self.target}, self.most))

    def measured(self, key, slews, loads, i, j):
        """The miss of interpolation at the centre of cell (i, j), signed as direct less interpolated, as a share of the bound."""
        at = centre(slews, loads, i, j)
        direct = self.source.value(key, *at)
        error = direct - interpolate(slews[i:i + 2], loads[j:j + 2], self.table(key, slews[i:i + 2], loads[j:j + 2]), *at)
        return math.copysign(share(error, direct, self.bound), error)

    def check(self, slews, loads):
        """Run the centres and edge middles that the estimates ask for, and judge the written tables there.

        A centre is run where some table's estimated centre miss passes RUN, and at every SPOT-th cell along the
        diagonals as a spot check. Where a run centre differs from its estimate by more than TRUST on some table, the
        estimates are not trusted and every centre is run. RUN and TRUST add up to half the bound, so a centre that is
        not run misses by at most half the bound while its estimate holds as well as it held in every check of the
        study behind TRUST (doc/method.rst, Grid).

        An edge middle is run along an axis whose estimate passes a quarter of the bound, and along both axes where the
        curvatures differ in sign and the centre's miss together with the smaller estimate passes half the bound, because
        the centre then holds the difference of the two errors."""
        estimates = self.estimates(slews, loads)
        cells = list(itertools.product(range(len(slews) - 1), range(len(loads) - 1)))
        run = [(i, j) for i, j in cells
               if (i + j) % SPOT == 0 or max(abs(found.centre(i, j)) for found in estimates.values()) > RUN]
        self.source.run([centre(slews, loads, i, j) for i, j in run], "centres")
        if any(abs(self.measured(key, slews, loads, i, j) - estimates[key].centre(i, j)) > TRUST for key in self.source.keys for i, j in run):
            self.untrusted += 1
            run = cells
            self.source.run([centre(slews, loads, i, j) for i, j in run], "centres")
        self.estimated += len(cells) - len(run)

        wanted = {}
        for key, found in estimates.items():
            for i, j in cells:
                along = dict(zip(("slew", "load"), found.cell(i, j)))
                middle = abs(self.measured(key, slews, loads, i, j)) if (i, j) in run else abs(found.centre(i, j))
                crossed = along["slew"] * along["load"] < 0 and middle + min(map(abs, along.values())) > HALF
                for axis, value in along.items():
                    if abs(value) > QUARTER or crossed:
                        wanted.setdefault((i, j), set()).add(axis)
        edges = {(cell, axis): edge_middles(slews, loads, *cell, axis) for cell, axes in wanted.items() for axis in axes}
        self.source.run([point for points in edges.values() for point in points], "edges")

        findings = []
        for key in self.source.keys:
            for i, j in cells:
                found = estimates[key]
                points = [("centre", None, centre(slews, loads, i, j), found.centre(i, j))] if (i, j) in run else []
                points += [("edge", axis, point, found.edge(i, j, axis, side)) for axis in ("slew", "load")
                           for side, point in enumerate(edges.get(((i, j), axis), ()))]
                table = self.table(key, slews[i:i + 2], loads[j:j + 2])
                for kind, axis, at, estimated in points:
                    direct = self.source.value(key, *at)
                    interpolated = interpolate(slews[i:i + 2], loads[j:j + 2], table, *at)
                    findings.append({"key": key, "cell": (i, j), "at": kind, "axis": axis, "slew": at[0], "load": at[1],
                                     "direct": direct, "interpolated": interpolated, "estimated": estimated,
                                     "share": share(direct - interpolated, direct, self.bound)})
        return findings, estimates

    def mend(self, slews, loads, findings, estimates):
        """Split the intervals behind every check that misses half the bound."""
        slew_parts, load_parts = {}, {}
        for finding in findings:
            if finding["share"] <= HALF:
                continue
            i, j = finding["cell"]
            if finding["at"] == "edge":
                axes = [finding["axis"]]
            else:
                along = dict(zip(("slew", "load"), estimates[finding["key"]].cell(i, j)))
                larger = max(along, key=lambda axis: abs(along[axis]))
                axes = ["slew", "load"] if abs(along[larger]) < UNCLEAR else [larger]
            if "slew" in axes:
                slew_parts[i] = max(slew_parts.get(i, 2), parts_needed(finding["share"] / 2))
            if "load" in axes:
                load_parts[j] = max(load_parts.get(j, 2), parts_needed(finding["share"] / 2))
        return widen(slews, slew_parts, self.most), widen(loads, load_parts, self.most)

    def refine(self, slews, loads):
        """Place index values by the estimates, then check every cell and split where a check misses, within the round limit.

        Returns the axes and the findings of every check on the final axes."""
        for _ in range(self.rounds):
            self.run(slews, loads)
            placed = self.place(slews, loads)
            if placed != (slews, loads):
                slews, loads = placed
                continue
            findings, estimates = self.check(slews, loads)
            mended = self.mend(slews, loads, findings, estimates)
            if mended == (slews, loads):
                return slews, loads, findings
            slews, loads = mended
        self.run(slews, loads)
        return slews, loads, self.check(slews, loads)[0]

    def placed(self, slews, loads):
        """Place index values by the estimates alone, within the round limit, and return the axes."""
        for _ in range(self.rounds):
            self.run(slews, loads)
            placed = self.place(slews, loads)
            if placed == (slews, loads):
                return slews, loads
            slews, loads = placed
        self.run(slews, loads)
        return slews, loads

    def judge(self, slews, loads):
        """The findings of every check on fixed index values."""
        self.run(slews, loads)
        return self.check(slews, loads)[0]


class Line:
    """Index values of tables of one axis, placed by the estimates of Grid along that axis alone.

    source runs values with run(values, purpose), names its tables in keys and gives the written figure of a table at a
    value with value(key, at)."""

    def __init__(self, source, bound, rounds=ROUNDS, most=MOST_INDICES, target=QUARTER):
        self.source, self.bound, self.rounds, self.most, self.target = source, bound, rounds, most, target

    def estimates(self, axis):
        """{key: [estimated miss at the middle of each interval, as a signed share of the bound]}."""
        found = {}
        for key in self.source.keys:
            values = [self.source.value(key, at) for at in axis]
            found[key] = [math.copysign(share(error, (values[i] + values[i + 1]) / 2, self.bound), error)
                          for i, error in enumerate(interval_errors(axis, values))]
        return found

    def place(self, axis):
        """Split every interval whose estimated error on some table passes the target."""
        shares = {}
        for found in self.estimates(axis).values():
            for i, value in enumerate(found):
                shares[i] = max(shares.get(i, 0.0), abs(value))
        return widen(axis, {i: parts_needed(value, self.target) for i, value in shares.items() if value > self.target}, self.most)

    def placed(self, axis):
        """Place index values by the estimates alone, within the round limit, and return the axis."""
        for _ in range(self.rounds):
            self.source.run(axis, "grid")
            placed = self.place(axis)
            if placed == axis:
                return axis
            axis = placed
        self.source.run(axis, "grid")
        return axis
