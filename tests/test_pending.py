from pathlib import Path

import pytest

from mostrain import pending
from mostrain.errors import Failure

CASES = Path(__file__).resolve().parent / "cases" / "pending"


def test_the_project_list_holds_no_accuracy_gate_but_where_signoff_misjudges():
    rows = pending.rows()
    assert rows
    assert all(key.split(":")[1] not in pending.ACCURACY or reason.startswith(pending.TOOL) for key, reason in rows
               if not key.startswith("mostrain:"))


def test_liberty_rows_and_project_rows_are_read():
    assert [key for key, _ in pending.rows(CASES / "clean")] == ["hd:liberty:sky130_fd_sc_hd__a2bb2oi_1/*/present", "mostrain:arcs:when"]


@pytest.mark.parametrize("case", ["accuracy_arcs", "accuracy_reference", "tool_without_colon", "tool_not_first"])
def test_an_accuracy_gate_on_the_list_fails(case):
    with pytest.raises(Failure, match="accuracy gate"):
        pending.rows(CASES / case)


@pytest.mark.parametrize("case, message", [("short_reason", "three words"), ("garbled_key", "is not NAME:CHECK"), ("absent", "is missing")])
def test_a_garbled_or_missing_list_fails(case, message):
    with pytest.raises(Failure, match=message):
        pending.rows(CASES / case)


def test_a_timed_path_on_the_list_fails_and_an_unbuilt_part_of_the_path_level_does_not():
    with pytest.raises(Failure, match="timed path"):
        pending.rows(CASES / "timed_path")
    assert [key for key, _ in pending.rows(CASES / "paths_part")] == ["mostrain:paths:hooked"]


def test_an_accuracy_gate_that_signoff_misjudges_stands_with_its_tool_reason():
    assert pending.rows(CASES / "tool_arcs") == [("hd:arcs:sky130_fd_sc_hd__einvp_2/tt_025/*",
                                                  "tool: signoff runs each index value as the load outside the cell")]
