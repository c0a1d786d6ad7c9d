"""Datasheet of the domino gates, from made-up Liberty figures"""

import pytest

from char import domino_sheet, liberty
from char.corners import CORNERS
from char.liberty import LibertyError
from tests.test_char_domino_views import DATA, figures


def library(tmp_path, **changes):
    path = tmp_path / "tt.lib"
    liberty.write(path, CORNERS["tt"], [figures(**changes)])
    return liberty.read(path.read_text())


def test_figures_are_table_entries_at_80_ps(tmp_path):
    found = domino_sheet.figures(library(tmp_path), "npg_or8_1")

    # slew 0.08 ns is row 1, and loads 5 fF and 0.1 pF are columns 1 and 4 of the made-up tables
    assert found["evaluate", 0.005] == pytest.approx(1.11)
    assert found["precharge", 0.1] == pytest.approx(2.14)
    assert found["data", 0.1] == pytest.approx(3.14)
    assert found["setup_fall"] == pytest.approx(-0.011)
    assert (found["high"], found["low"]) == (pytest.approx(0.72), pytest.approx(0.25))


@pytest.mark.parametrize("largest", ["A2", "A6"])
def test_the_largest_rise_setup_is_quoted_whichever_input_has_it(tmp_path, largest):
    changed = figures()
    shape = len(changed.cell.constrained_slews), len(changed.cell.clock_slews)
    for pin in DATA:
        value = 0.05 if pin == largest else 0.01
        changed.constraints[pin, "setup_rising"]["rise"] = [[value] * shape[1] for _ in range(shape[0])]
    path = tmp_path / "tt.lib"
    liberty.write(path, CORNERS["tt"], [changed])
    assert domino_sheet.figures(liberty.read(path.read_text()), "npg_or8_1")["setup_rise"] == pytest.approx(0.05)


def test_a_missing_width_or_check_fails(tmp_path):
    with pytest.raises(LibertyError):
        domino_sheet.figures(library(tmp_path, pulse_widths={}), "npg_or8_1")
    with pytest.raises(LibertyError):
        domino_sheet.figures(library(tmp_path), "npg_dly_1")


def test_a_missing_sizing_note_fails(tmp_path):
    result = domino_sheet.main(["--cell", "npg_or8_1", "--libs", str(tmp_path / "none.lib"), "--lef", "lef/npg_or8_1.lef",
                                "--sizing", str(tmp_path / "none.md"), "--out", str(tmp_path / "sheet.md")])
    assert result == 1 and not (tmp_path / "sheet.md").exists()
