import pytest

from mostrain import switching
from mostrain.errors import Failure

L = 0.15


def finger(name, kind, gate, drain, source, width=1.0):
    return {"finger": name, "type": kind, "gate": gate, "drain": drain, "source": source, "w_um": width, "l_um": L}


# hd xnor2_1 as joined: a NAND of A and B drives N, and Y is high through P1 alone
# or through the stack P2 and P3.
XNOR = [
    finger("N1", "nmos", "B", "M", "N"), finger("N2", "nmos", "A", "VGND", "M"),
    finger("N3", "nmos", "A", "K", "VGND"), finger("N4", "nmos", "B", "K", "VGND"), finger("N5", "nmos", "N", "Y", "K"),
    finger("P4", "pmos", "B", "N", "VPWR"), finger("P5", "pmos", "A", "VPWR", "N"),
    finger("P2", "pmos", "A", "S", "VPWR"), finger("P3", "pmos", "B", "Y", "S"), finger("P1", "pmos", "N", "VPWR", "Y"),
]


def d(network, derates):
    plain, _ = switching.conductance(network, "Y")
    derated, _ = switching.conductance(network, "Y", derates)
    return derated / plain


@pytest.mark.parametrize("a, b, y, n", [(0, 0, 1, 1), (0, 1, 0, 1), (1, 0, 0, 1), (1, 1, 1, 0)])
def test_xnor_settles_to_its_truth_table(a, b, y, n):
    levels = switching.settle(XNOR, {"A": a, "B": b})
    assert (levels["Y"], levels["N"]) == (y, n)


def test_a_net_that_no_conducting_finger_reaches_has_no_level():
    assert switching.settle(XNOR, {"A": 1, "B": 1})["S"] is None
    assert switching.settle(XNOR, {"A": 0, "B": 0})["M"] is None


def test_a_gate_net_without_a_driver_leaves_its_finger_off():
    levels = switching.settle([finger("P1", "pmos", "G", "VPWR", "Y"), finger("N1", "nmos", "G", "Y", "VGND")], {})
    assert levels["G"] is None and levels["Y"] is None


def test_a_fight_between_the_supplies_fails():
    with pytest.raises(Failure, match="join net VPWR, which is high, to net VGND, which is low"):
        switching.settle([finger("P1", "pmos", "A", "VPWR", "Y"), finger("N1", "nmos", "B", "Y", "VGND")], {"A": 0, "B": 1})


def test_the_pull_up_takes_only_the_fingers_that_conduct():
    levels = switching.settle(XNOR, {"A": 0, "B": 0})
    assert sorted(row["finger"] for row in switching.pull_up(XNOR, levels, "Y", {"A", "B"})) == ["P2", "P3"]
    levels = switching.settle(XNOR, {"A": 1, "B": 1})
    assert [row["finger"] for row in switching.pull_up(XNOR, levels, "Y", {"A", "B"})] == ["P1"]


def test_the_pull_up_leaves_out_the_inner_stage_beyond_vpwr():
    # P4 and P5 conduct too, from VPWR to N, but carry none of Y's current
    levels = switching.settle(XNOR, {"A": 0, "B": 0})
    assert levels["N"] == 1
    assert {"P4", "P5"}.isdisjoint(row["finger"] for row in switching.pull_up(XNOR, levels, "Y", {"A", "B"}))


def test_an_output_without_a_conducting_pull_up_fails():
    levels = switching.settle(XNOR, {"A": 1, "B": 0})
    with pytest.raises(Failure, match="no conducting pmos finger joins output Y to VPWR"):
        switching.pull_up(XNOR, levels, "Y", {"A", "B"})


def test_a_pull_up_that_reaches_an_input_fails():
    fingers = [finger("P1", "pmos", "G", "VPWR", "Y"), finger("P2", "pmos", "G", "Y", "A")]
    levels = switching.settle(fingers, {"A": 1, "G": 0})
    with pytest.raises(Failure, match="reaches input A"):
        switching.pull_up(fingers, levels, "Y", {"A", "G"})


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_a_stack_of_equal_fingers_gives_the_series_combination_in_both_orders(first, second):
    # 2 x 0.9 x 0.8 / (0.9 + 0.8) = 1.44 / 1.7
    network = [finger("P2", "pmos", "A", "S", "VPWR"), finger("P3", "pmos", "B", "Y", "S")]
    assert d(network, {"P2": first, "P3": second}) == pytest.approx(1.44 / 1.7)
    assert d(network[::-1], {"P2": first, "P3": second}) == pytest.approx(1.44 / 1.7)


@pytest.mark.parametrize("order", [1, -1])
def test_a_stack_of_unequal_fingers_gives_the_same_d_with_either_finger_at_the_output(order):
    # W/L 6.667 at 0.9 and 3.333 at 0.7: 1 / (1/6 + 1/2.3333) = 1.68 against 1 / (0.15 + 0.3) = 2.2222, so d = 0.756
    wide, narrow = ("S", "VPWR"), ("Y", "S")
    if order < 0:
        wide, narrow = ("Y", "S"), ("S", "VPWR")
    network = [finger("P2", "pmos", "A", *wide, width=1.0), finger("P3", "pmos", "B", *narrow, width=0.5)]
    assert d(network, {"P2": 0.9, "P3": 0.7}) == pytest.approx(0.756)


@pytest.mark.parametrize("derates, expected", [({"P1": 0.95, "P2": 0.6}, (0.95 * 1.0 + 0.6 * 0.25) / 1.25),
                                               ({"P1": 0.6, "P2": 0.95}, (0.6 * 1.0 + 0.95 * 0.25) / 1.25)])
@pytest.mark.parametrize("order", [1, -1])
def test_a_parallel_pair_gives_the_mean_weighted_by_width_in_both_orders(derates, expected, order):
    network = [finger("P1", "pmos", "A", "Y", "VPWR", width=1.0), finger("P2", "pmos", "A", "VPWR", "Y", width=0.25)][::order]
    assert d(network, derates) == pytest.approx(expected)


def test_a_stack_on_a_parallel_pair_by_hand():
    # hd a2bb2oi_1 with B1 and B2 low: 6.667 x 0.9 = 6 in series with 6.667 x (0.8 + 0.7) = 10 gives 3.75,
    # against 6.667 in series with 13.333, which gives 4.444
    network = [finger("F8", "pmos", "N", "S", "Y"), finger("F9", "pmos", "B2", "VPWR", "S"), finger("F10", "pmos", "B1", "S", "VPWR")]
    assert d(network, {"F8": 0.9, "F9": 0.8, "F10": 0.7}) == pytest.approx(3.75 / (40 / 9))
    _, used = switching.conductance(network, "Y")
    assert used == ["F8", "F9", "F10"]


def test_a_finger_on_a_dead_end_carries_no_current_and_leaves_d_alone():
    network = [finger("P1", "pmos", "A", "Y", "VPWR"), finger("P2", "pmos", "A", "Y", "E"), finger("P3", "pmos", "A", "E", "Y")]
    assert d(network, {"P1": 0.9, "P2": 0.5, "P3": 0.5}) == pytest.approx(0.9)
    assert switching.conductance(network, "Y")[1] == ["P1"]


# A bridge P5 across two equal paths carries nothing; widen the lower finger of
# one path by e and the bridge takes g e / (8 + 3 e) of a total near g, a share of
# e / 8 of the output's current to within 1e-8. IDLE is 1e-9 of the total, so e
# of 7.2e-9 leaves the bridge idle at 0.9 IDLE and 8.8e-9 makes it carry at 1.1.
@pytest.mark.parametrize("widened, carrying", [(7.2e-9, ["P1", "P2", "P3", "P4"]),
                                               (8.8e-9, ["P1", "P2", "P3", "P4", "P5"])])
def test_a_finger_carries_current_just_past_the_idle_share(widened, carrying):
    network = [finger("P1", "pmos", "A", "Y", "M"), finger("P2", "pmos", "A", "M", "VPWR"),
               finger("P3", "pmos", "A", "Y", "N"), finger("P4", "pmos", "A", "N", "VPWR", width=1.0 + widened),
               finger("P5", "pmos", "A", "M", "N")]
    total, used = switching.conductance(network, "Y")
    assert total == pytest.approx(1 / L, rel=1e-8)
    assert used == carrying


def inverter(name, gate, output):
    return [finger(f"{name}N", "nmos", gate, output, "VGND"), finger(f"{name}P", "pmos", gate, output, "VPWR")]


# a keeper X and XB of two inverters in a loop, and Y = !XB shows X
KEEPER = inverter("K1", "X", "XB") + inverter("K2", "XB", "X") + inverter("O", "XB", "Y")


@pytest.mark.parametrize("level", [1, 0])
def test_a_stored_level_sets_the_loop_that_holds_it(level):
    levels = switching.stored(KEEPER, {}, "Y", level)
    assert (levels["X"], levels["XB"], levels["Y"]) == (level, 1 - level, level)
    assert switching.settle(KEEPER, {})["X"] is None


def test_a_cell_that_stores_nothing_takes_the_levels_of_its_inputs():
    assert switching.stored(XNOR, {"A": 1, "B": 0}, "Y", 0) == switching.settle(XNOR, {"A": 1, "B": 0})


@pytest.mark.parametrize("data", [1, 0])
def test_a_stored_level_that_the_loop_cannot_hold_fails(data):
    # a pass finger on G joins D to X, so the keeper stands only at D's level
    cell = KEEPER + [finger("T", "nmos", "G", "D", "X")]
    assert switching.stored(cell, {"D": data, "G": 1}, "Y", data)["X"] == data
    with pytest.raises(Failure, match=f"no stable state leaves output Y {('low', 'high')[1 - data]}$"):
        switching.stored(cell, {"D": data, "G": 1}, "Y", 1 - data)


def test_a_loop_that_the_output_does_not_show_fails():
    cell = KEEPER + inverter("L1", "U", "UB") + inverter("L2", "UB", "U")
    with pytest.raises(Failure, match="output Y high leaves 2 stable levels of the nets U, UB"):
        switching.stored(cell, {}, "Y", 1)


def test_a_ring_of_three_inverters_has_no_stable_state():
    cell = inverter("R1", "R", "S") + inverter("R2", "S", "T") + inverter("R3", "T", "R") + inverter("O", "T", "Y")
    with pytest.raises(Failure, match="no stable state leaves output Y high, with the floating gate nets R, S, T tried at both levels"):
        switching.stored(cell, {}, "Y", 1)


# The keeper's two nets and a chain of inverters behind X float until the keeper
# has a level: ten of them make twelve floating gate nets, eleven make thirteen.
@pytest.mark.parametrize("chained, floating", [(10, 12), (11, 13)])
def test_the_floating_gate_nets_tried_stop_just_past_the_limit(chained, floating):
    nets = ["X"] + [f"C{at}" for at in range(chained)] + ["END"]
    cell = KEEPER + [one for at in range(chained + 1) for one in inverter(f"C{at}", nets[at], nets[at + 1])]
    if floating > switching.LOOPED:
        with pytest.raises(Failure, match=f"{floating} gate nets are left floating by the inputs, more than the 12 whose levels are tried"):
            switching.stored(cell, {}, "Y", 1)
    else:
        assert switching.stored(cell, {}, "Y", 1)[nets[-2]] == 1 - chained % 2
