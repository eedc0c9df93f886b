import dataclasses
import itertools

from mostrain import logic
from mostrain.errors import Failure

EDGES = ("rise", "fall")
TIE = 0.1
ENABLE, DISABLE = "three_state_enable", "three_state_disable"
RISING_EDGE, CLEAR = "rising_edge", "clear"
CLOCKED = (RISING_EDGE, CLEAR)


@dataclasses.dataclass(frozen=True)
class Sensitisation:
    """One side state of one arc, with the input edge that makes each output edge.

    A three-state arc has one output edge per state and one input edge for both. A disable's output edges follow
    Liberty: rise is the driven low level let go, fall the driven high level."""

    output: str
    pin: str
    state: tuple
    sense: str
    kind: str = "combinational"
    edges: tuple = EDGES
    toward: str = None

    def input_edge(self, output_edge):
        if self.toward:
            return self.toward
        same = self.sense == "positive_unate"
        return output_edge if same else ("fall" if output_edge == "rise" else "rise")

    @property
    def when(self):
        return logic.when(dict(self.state))


@dataclasses.dataclass(frozen=True)
class Group:
    """The side states of one pin pair and sense, which Liberty writes as one timing group with no when."""

    output: str
    pin: str
    sense: str
    members: tuple
    kind: str = "combinational"

    def making(self, edge):
        """The members that make the given output edge."""
        return [member for member in self.members if edge in member.edges]

    @property
    def edges(self):
        """The output edges that some member makes, in the order rise, fall."""
        return tuple(edge for edge in EDGES if self.making(edge))


@dataclasses.dataclass(frozen=True)
class Register:
    """The pins of a flip-flop as its ff group names them: the clock, the data pin, the clear pin and the level at which
    it clears, and the output that shows the stored state."""

    clock: str
    data: str
    clear: str
    clearing: int
    output: str

    def idle(self):
        """The levels of the clear pin: (clearing, not clearing)."""
        return self.clearing, 1 - self.clearing


def register(cell):
    """The flip-flop of a cell, from an ff group whose clock, next state and clear are single pins."""
    ff = cell.ff
    state = ff.get("state", [])
    clear = ff.get("clear", "")
    pin = clear.lstrip("!").strip()
    outputs = [output for output, function in cell.outputs.items() if state and function.strip() == state[0]]
    named = {ff.get("clocked_on"), ff.get("next_state"), pin}
    if (set(cell.inputs) != named or len(named) != 3 or set(ff) - {"state", "next_state", "clocked_on", "clear"}
            or len(outputs) != 1 or len(cell.outputs) != 1):
        raise Failure(f"{cell.name}: this release builds a flip-flop whose clock, next state and clear are single input pins "
                      f"and whose one output is its stored state")
    return Register(ff["clocked_on"], ff["next_state"], pin, 0 if clear.strip().startswith("!") else 1, outputs[0])


def clocked(cell):
    """The arcs of a flip-flop: its output from the clock's rising edge, with the data pin at the level that the output
    takes, and its clearing, in every state of the clock and data pins."""
    flop = register(cell)
    clearing, idle = flop.idle()
    found = [Sensitisation(flop.output, flop.clock, ((flop.data, level), (flop.clear, idle)), "non_unate", RISING_EDGE,
                           (edge,), "rise") for level, edge in ((1, "rise"), (0, "fall"))]
    toward = "fall" if clearing == 0 else "rise"
    sense = "positive_unate" if clearing == 0 else "negative_unate"
    found += [Sensitisation(flop.output, flop.clear, ((flop.clock, clock), (flop.data, data)), sense, CLEAR, ("fall",), toward)
              for clock, data in itertools.product((0, 1), repeat=2)]
    return found


def sensitisations(cell):
    if cell.ff:
        return clocked(cell)
    found = []
    for output, function in cell.outputs.items():
        off = cell.three_state.get(output)
        for pin in cell.inputs:
            states = list(logic.sensitising(function, cell.inputs, pin))
            found += [Sensitisation(output, pin, tuple(state.items()), sense) for state, sense in states
                      if not off or not logic.Expression(off)(state | {pin: 0})]
        if off:
            found += three_state(cell, output, function, off)
    if not found:
        raise Failure(f"{cell.name}: no input changes any output")
    return found


def three_state(cell, output, function, off):
    """The enable and disable states of a three-state output: for each pin of its off function and each state of the
    other inputs in which that pin alone turns the driver on or off, the level that the output is driven to."""
    expression, value = logic.Expression(off), logic.Expression(function)
    found = {ENABLE: [], DISABLE: []}
    for pin in expression.names():
        others = [name for name in cell.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            if expression(state | {pin: 0}) == expression(state | {pin: 1}):
                continue
            on = 1 if expression(state | {pin: 0}) else 0
            if value(state | {pin: on}) != value(state | {pin: 1 - on}):
                raise Failure(f"{cell.name}: the function of {output} depends on its enable {pin}")
            level = EDGES[0] if value(state | {pin: on}) else EDGES[1]
            toward = EDGES[0] if on else EDGES[1]
            found[ENABLE].append(Sensitisation(output, pin, tuple(state.items()), "positive_unate" if on else "negative_unate",
                                               ENABLE, (level,), toward))
            let_go = EDGES[1] if level == EDGES[0] else EDGES[0]
            found[DISABLE].append(Sensitisation(output, pin, tuple(state.items()), "negative_unate" if on else "positive_unate",
                                                DISABLE, (let_go,), EDGES[1] if on else EDGES[0]))
    if not found[ENABLE]:
        raise Failure(f"{cell.name}: no input turns the driver of {output} on or off")
    return found[ENABLE] + found[DISABLE]


def groups(found):
    """One group per output, input pin, sense and kind, in the order of the sensitisations."""
    keyed = {}
    for one in found:
        keyed.setdefault((one.output, one.pin, one.sense, one.kind), []).append(one)
    return [Group(output, pin, sense, tuple(members), kind) for (output, pin, sense, kind), members in keyed.items()]


def largest(values):
    """The largest value and the index of the one that gave it (the first on a tie)."""
    at = max(range(len(values)), key=lambda index: (values[index], -index))
    return values[at], at


def screening_points(slews, loads):
    """The four corners of the grid and its middle entry."""
    corners = list(itertools.product((slews[0], slews[-1]), (loads[0], loads[-1])))
    return corners + [(slews[len(slews) // 2], loads[len(loads) // 2])]


def excess(members, value, points, bound, kept):
    """The largest share of the arc bound by which a member that the table does not keep is slower than the kept one, at
    any screening point."""
    rows = {member: [value(member, slew, load) for slew, load in points] for member in members}
    return max([(rows[member][at] - rows[kept][at]) / max(bound[0] / 100 * abs(rows[member][at]), bound[1])
                for member in members if member != kept for at in range(len(points))], default=0.0)


def screen(members, value, points, bound, preferred=None):
    """The side states that the table keeps, from their delays at the screening points.

    The state that is slowest at the most points is kept first, or the preferred one where it is given. Another is added
    while some state is slower than every kept one by more than a tenth of the arc bound at some point, the one with the
    largest excess first, since states that differ by less are the same delay within the measurement. value(member,
    slew, load) reads a state's delay. A hook prefers the state that nominal kept first, so that near-equal states do
    not make the variants of one job keep different states, each of which every variant then runs."""
    if len(members) == 1:
        return list(members)
    delays = [[value(member, slew, load) for slew, load in points] for member in members]
    wins = [0] * len(members)
    for at in range(len(points)):
        wins[largest([row[at] for row in delays])[1]] += 1
    kept = [list(members).index(preferred) if preferred in members else largest(wins)[1]]
    while True:
        excess = []
        for one, row in enumerate(delays):
            margins = [(row[at] - max(delays[other][at] for other in kept)) / max(bound[0] / 100 * abs(row[at]), bound[1])
                       for at in range(len(points))]
            excess.append(max(margins) if one not in kept else float("-inf"))
        largest_excess, one = largest(excess)
        if largest_excess <= TIE:
            return [member for at, member in enumerate(members) if at in kept]
        kept.append(one)
