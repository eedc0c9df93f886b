import pytest

from mostrain import clear_study, disable_study
from tests.test_three_state import CELL, CONVENTIONS, CORNER, KIT, Session


@pytest.mark.parametrize("level, rise, fall", [(0.1, 0.18, 1.62), (0.9, 1.62, 0.18)])
def test_the_study_holds_the_output_a_share_of_the_swing_from_the_driven_rail(level, rise, fall):
    job = disable_study.Held(Session(), CELL, CONVENTIONS, CORNER, KIT.grid, (5.0, 2e-12), level=level, share=0.5)
    assert (job.held("rise"), job.held("fall"), job.share) == (pytest.approx(rise), pytest.approx(fall), 0.5)


def study_rows(negative):
    """Rows of the study at two slews, with the stated share negative at the slow slew where asked."""
    rows = []
    for level in disable_study.LEVELS:
        for share in disable_study.SHARES:
            for edge in ("rise", "fall"):
                for slew in (1e-11, 1.5e-9):
                    delay = -1e-12 if negative and share == 0.1 and slew > 1e-9 else 10e-12 + share * 1e-12 + level * 1e-13
                    rows.append({"edge": edge, "slew": slew, "level": level, "share": share, "delay": delay, "kit": 15e-12})
    return rows


@pytest.mark.parametrize("negative, said", [(False, "every figure of the study is positive"), (True, "some figures are negative")])
def test_the_study_report_says_whether_the_stated_share_is_positive(tmp_path, negative, said):
    disable_study.report([{"library": "hd", "corner": "tt_025", "load": 5e-16, "rows": study_rows(negative)}], tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert said in text
    assert "| rise | 10 | 10 % | 10.11 | 10.51 | 10.91 | 15.00 |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_the_clear_study_takes_the_largest_difference_in_either_order(order):
    entries = [{"slew": 1e-11, "load": 1e-15, "excess": 0.12}, {"slew": 1.5e-9, "load": 1e-13, "excess": -0.16}][::order]
    assert clear_study.largest(entries, "excess")["excess"] == -0.16
    assert clear_study.largest(entries, "excess", 1)["excess"] == 0.12
    assert clear_study.largest(entries, "excess", -1)["excess"] == -0.16
