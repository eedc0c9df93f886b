import itertools

import numpy as np

from mostrain.errors import Failure

SUPPLIES = {"VPWR": 1, "VGND": 0}
WORDS = {0: "low", 1: "high"}

# The most floating gate nets of a stored state whose levels are tried. Every
# combination is tried, 4096 at this count.
LOOPED = 12

# A finger whose current is below this share of the network's current lies on a
# dead end and has no part in the network's conductance.
IDLE = 1e-9


def conducts(finger, level):
    if level is None:
        return False
    return level == (1 if finger["type"] == "nmos" else 0)


def settle(fingers, inputs):
    """The final level of every net by switch-level evaluation: 1, 0, or None where no conducting finger joins the net to a
    driven one.

    Fingers are dicts with type, gate, drain and source. Inputs map input nets to their levels, and the supplies are
    driven too. Each round takes the fingers whose gate level turns them on and gives every net the level of the driven
    nets that they join it to. A level never changes once given, short of a fight, so the rounds end within one more than
    the count of nets.
    """
    driven = {**inputs, **SUPPLIES}
    nets = set(driven)
    for finger in fingers:
        nets |= {finger["gate"], finger["drain"], finger["source"]}
    levels = {net: driven.get(net) for net in nets}

    for _ in range(len(nets) + 1):
        found = {}
        for group in channel_groups(nets, [finger for finger in fingers if conducts(finger, levels[finger["gate"]])]):
            held = sorted((driven[net], net) for net in group if net in driven)
            if held and held[0][0] != held[-1][0]:
                raise Failure(f"conducting fingers join net {held[-1][1]}, which is high, to net {held[0][1]}, which is low")
            level = held[0][0] if held else None
            found |= {net: level for net in group}
        if found == levels:
            return levels
        levels = found
    raise Failure(f"the levels of {len(nets)} nets do not settle in {len(nets) + 1} rounds")


def stored(fingers, inputs, output, level):
    """The final level of every net of a cell that stores its state, where the output shows the stored level.

    Evaluation from the inputs leaves the nets of a latch that holds its level floating, since each of its stages is
    driven by the other. Every assignment of levels to the floating gate nets is tried, and one stands where the
    fingers that it turns on give every gate net its level from an input or a supply without a fight, and the output
    the stored level. Exactly one assignment must stand.
    """
    levels = settle(fingers, inputs)
    floating = sorted({finger["gate"] for finger in fingers if levels[finger["gate"]] is None})
    if len(floating) > LOOPED:
        raise Failure(f"{len(floating)} gate nets are left floating by the inputs, more than the {LOOPED} whose levels are tried")
    standing = []
    for trial in itertools.product((0, 1), repeat=len(floating)):
        gates = levels | dict(zip(floating, trial))
        found = joined(fingers, inputs, gates)
        if found and all(found[finger["gate"]] == gates[finger["gate"]] for finger in fingers) and found.get(output) == level:
            standing.append(found)
    if not standing:
        raise Failure(f"no stable state leaves output {output} {WORDS[level]}"
                      + (f", with the floating gate nets {', '.join(floating)} tried at both levels" if floating else ""))
    if len(standing) > 1:
        differing = sorted(net for net in standing[0] if len({found[net] for found in standing}) > 1)
        raise Failure(f"output {output} {WORDS[level]} leaves {len(standing)} stable levels of the nets {', '.join(differing)}")
    return standing[0]


def joined(fingers, inputs, gates):
    """The level of every net that the fingers turned on by the given gate levels join to an input or a supply, None
    where they join none, or None for the whole where they join a high net to a low one."""
    driven = {**inputs, **SUPPLIES}
    levels = {}
    for group in channel_groups(set(gates) | set(driven), [finger for finger in fingers if conducts(finger, gates[finger["gate"]])]):
        held = {driven[net] for net in group if net in driven}
        if len(held) > 1:
            return None
        level = held.pop() if held else None
        levels |= {net: level for net in group}
    return levels


def channel_groups(nets, fingers):
    """The groups of nets that the fingers join through their channels."""
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for finger in fingers:
        parent[root(finger["drain"])] = root(finger["source"])
    groups = {}
    for net in nets:
        groups.setdefault(root(net), set()).add(net)
    return list(groups.values())


RAILS = {"pmos": "VPWR", "nmos": "VGND"}


def pull_up(fingers, levels, output, inputs):
    """The pmos fingers that conduct at the given levels and join the output to VPWR, found from the output without
    passing VPWR."""
    return network(fingers, levels, output, inputs, "pmos")


def network(fingers, levels, output, inputs, kind):
    """The fingers of one type that conduct at the given levels and join the output to their rail (VPWR for pmos, VGND
    for nmos), found from the output without passing the rail."""
    rail = RAILS[kind]
    on = [finger for finger in fingers if finger["type"] == kind and conducts(finger, levels[finger["gate"]])]
    reached, waiting = {output}, [output]
    while waiting:
        net = waiting.pop()
        for finger in on:
            ends = (finger["drain"], finger["source"])
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in reached:
                    reached.add(other)
                    if other != rail:
                        waiting.append(other)
    if rail not in reached:
        raise Failure(f"no conducting {kind} finger joins output {output} to {rail}")
    stray = sorted(reached & set(inputs))
    if stray:
        raise Failure(f"the {'pull-up' if kind == 'pmos' else 'pull-down'} of output {output} reaches input {stray[0]}, "
                      f"whose source resistance is unknown")
    return [finger for finger in on if finger["drain"] in reached and finger["source"] in reached]


def conductance(network, output, weights=None):
    """The conductance from output to VPWR of a network of fingers, each W/L times its weight (1 where weights has no
    entry), and the fingers that carry current."""
    weights = weights or {}
    value = {finger["finger"]: finger["w_um"] / finger["l_um"] * weights.get(finger["finger"], 1.0) for finger in network}
    fixed = {output: 1.0, "VPWR": 0.0}
    inner = sorted({net for finger in network for net in (finger["drain"], finger["source"])} - set(fixed))
    place = {net: at for at, net in enumerate(inner)}

    # nodal solve
    matrix, vector = np.zeros((len(inner), len(inner))), np.zeros(len(inner))
    for finger in network:
        ends = (finger["drain"], finger["source"])
        for near, far in (ends, ends[::-1]):
            if near not in place:
                continue
            matrix[place[near], place[near]] += value[finger["finger"]]
            if far in place:
                matrix[place[near], place[far]] -= value[finger["finger"]]
            else:
                vector[place[near]] += value[finger["finger"]] * fixed[far]
    voltages = dict(fixed)
    if inner:
        voltages |= dict(zip(inner, np.linalg.solve(matrix, vector)))

    currents = {finger["finger"]: value[finger["finger"]] * (voltages[finger["drain"]] - voltages[finger["source"]])
                for finger in network}
    total = sum(currents[finger["finger"]] * (1 if finger["drain"] == output else -1)
                for finger in network if output in (finger["drain"], finger["source"]) and finger["drain"] != finger["source"])
    carrying = [finger["finger"] for finger in network if abs(currents[finger["finger"]]) > IDLE * abs(total)]
    return total, carrying
