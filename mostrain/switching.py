import numpy as np

from mostrain.errors import Failure

SUPPLIES = {"VPWR": 1, "VGND": 0}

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
