import itertools

import pytest

from mostrain import kit as kits
from mostrain import logic
from mostrain.errors import Failure

KIT = kits.load()

# Each truth table lists the output for the variables counted up in binary,
# the first variable being the most significant bit.
TRUTH = [
    ("a2bb2oi_1", "Y", lambda cell: cell.outputs["Y"], ("A1_N", "A2_N", "B1", "B2"), "0000111011101110"),
    ("mux2i_1", "Y", lambda cell: cell.outputs["Y"], ("A0", "A1", "S"), "11100100"),
    ("xnor2_1", "Y", lambda cell: cell.outputs["Y"], ("A", "B"), "1001"),
    ("einvp_2", "Z", lambda cell: cell.outputs["Z"], ("A",), "10"),
    ("einvp_2", "three_state Z", lambda cell: cell.three_state["Z"], ("TE",), "10"),
    ("inv_8", "Y", lambda cell: cell.outputs["Y"], ("A",), "10"),
    ("dfrtp_1", "Q", lambda cell: cell.outputs["Q"], ("IQ",), "01"),
    ("dfrtp_1", "next_state", lambda cell: cell.ff["next_state"], ("D",), "01"),
    ("dfrtp_1", "clear", lambda cell: cell.ff["clear"], ("RESET_B",), "10"),
]


@pytest.mark.parametrize("cell, what, function, names, table", TRUTH, ids=[f"{row[0]}-{row[1]}" for row in TRUTH])
def test_cell_functions_follow_their_truth_tables(cell, what, function, names, table):
    expression = logic.Expression(function(KIT.cell(cell)))
    assert sorted(expression.names()) == sorted(names)
    found = "".join(str(int(expression(dict(zip(names, levels))))) for levels in itertools.product((0, 1), repeat=len(names)))
    assert found == table


def test_every_function_of_the_cell_table_is_covered():
    covered = {(cell, what) for cell, what, *_ in TRUTH}
    for name, cell in KIT.cells.items():
        for output in cell.outputs:
            assert (name, output) in covered
        for output in cell.three_state:
            assert (name, f"three_state {output}") in covered


def test_xnor2_gives_both_senses_per_pin():
    cell = KIT.cell("xnor2_1")
    for pin, other in (("A", "B"), ("B", "A")):
        found = list(logic.sensitising(cell.outputs["Y"], cell.inputs, pin))
        assert found == [({other: 0}, "negative_unate"), ({other: 1}, "positive_unate")]


def test_side_states_of_a2bb2oi_and_mux2i():
    a2bb2oi = KIT.cell("a2bb2oi_1")
    assert list(logic.sensitising(a2bb2oi.outputs["Y"], a2bb2oi.inputs, "A1_N")) == [
        ({"A2_N": 0, "B1": 0, "B2": 0}, "positive_unate"),
        ({"A2_N": 0, "B1": 0, "B2": 1}, "positive_unate"),
        ({"A2_N": 0, "B1": 1, "B2": 0}, "positive_unate"),
    ]
    assert list(logic.sensitising(a2bb2oi.outputs["Y"], a2bb2oi.inputs, "B2")) == [
        ({"A1_N": 0, "A2_N": 1, "B1": 1}, "negative_unate"),
        ({"A1_N": 1, "A2_N": 0, "B1": 1}, "negative_unate"),
        ({"A1_N": 1, "A2_N": 1, "B1": 1}, "negative_unate"),
    ]
    mux2i = KIT.cell("mux2i_1")
    assert list(logic.sensitising(mux2i.outputs["Y"], mux2i.inputs, "S")) == [
        ({"A0": 0, "A1": 1}, "negative_unate"),
        ({"A0": 1, "A1": 0}, "positive_unate"),
    ]


def test_an_input_that_changes_nothing_has_no_side_state():
    assert list(logic.sensitising("A & !A | B", ("A", "B"), "A")) == []


@pytest.mark.parametrize("state, text", [
    ({"B": 0}, "!B"),
    ({"A0": 1, "A1": 0}, "A0&!A1"),
    ({"A1": 0, "A0": 1}, "!A1&A0"),
    ({}, ""),
])
def test_when_spells_a_side_state(state, text):
    assert logic.when(state) == text


@pytest.mark.parametrize("text, levels, value", [
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, True),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, False),
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, False),
    ("A ^ (B & C)", {"A": 1, "B": 0, "C": 0}, True),
    ("A'", {"A": 0}, True),
    ("(A * B)'", {"A": 1, "B": 1}, False),
    ("A + B", {"A": 0, "B": 1}, True),
    ("!!A", {"A": 1}, True),
    ("1 & A", {"A": 1}, True),
    ("0 | A", {"A": 0}, False),
])
def test_precedence_and_other_spellings(text, levels, value):
    assert logic.Expression(text)(levels) is value


@pytest.mark.parametrize("text, message", [
    ("A $ B", "unknown symbol '$'"),
    ("(A & B", "ends early"),
    ("(A B", "unclosed parenthesis"),
    ("A &", "ends early"),
    ("A & | B", "'|' where a pin was expected"),
    ("A)", "cannot be read past"),
    ("", "ends early"),
    ("   ", "ends early"),
])
def test_garbled_functions_fail(text, message):
    with pytest.raises(Failure, match=message.replace("$", r"\$").replace("|", r"\|")) as caught:
        logic.Expression(text)
    assert "\n" not in str(caught.value)


def test_a_pin_without_a_level_fails():
    with pytest.raises(Failure, match="reads B, which has no level"):
        logic.Expression("A & B")({"A": 1})
