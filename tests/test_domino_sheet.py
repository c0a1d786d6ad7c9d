"""Datasheet of the domino gates, from made-up Liberty figures"""

import pytest

from char import domino_sheet, liberty, reject
from char.cells import CELLS, CellError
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
                                "--sizing", str(tmp_path / "none.md"), "--reject", str(tmp_path),
                                "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "sheet.md")])
    assert result == 1 and not (tmp_path / "sheet.md").exists()


# Noise figures

RECORD = '{"300": {"limit_mv": 642.4, "worst_start_ps": -175.0}, "500": {"limit_mv": 642.0, "worst_start_ps": -375.0}}'


def noise_folder(tmp_path, text=RECORD):
    path = tmp_path / "tt" / "npg_or8_1.reject.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return tmp_path


def test_the_noise_figures_pair_each_stated_amplitude_with_its_limit(tmp_path):
    found, margin = domino_sheet.read_noise(CELLS["npg_or8_1"], noise_folder(tmp_path), ["tt"])
    stated = reject.stated("cells/npg_or8_1/reject.toml", "tt")[0]
    assert found["tt"][0.3] == (stated[0.3], pytest.approx(0.6424), pytest.approx(-0.175))
    assert found["tt"][0.5][2] == pytest.approx(-0.375) and margin == pytest.approx(0.03)


@pytest.mark.parametrize("text", [None, "", "{}", RECORD.replace('"limit_mv": 642.4', '"limit_mv": "high"'),
                                  RECORD.replace('"500"', '"400"'), RECORD.replace("642.4", "NaN")])
def test_missing_or_garbled_noise_figures_fail(tmp_path, text):
    folder = tmp_path if text is None else noise_folder(tmp_path, text)
    with pytest.raises(CellError):
        domino_sheet.read_noise(CELLS["npg_or8_1"], folder, ["tt"])


# Low phase after an evaluation

LIMITS = '{"low_limits": {"0.02": 0.357, "0.08": 0.4155}, "min_pulse_width_low": {"0.02": 0.379, "0.08": 0.438}}'


def low_library(tmp_path, text=LIMITS):
    path = tmp_path / "ss" / "feedforward_domino_ss.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (path.parent / "npg_or8_1.limits.json").write_text(text)
    return {"ss": (path, None)}


def test_the_low_phase_is_read_at_80_ps(tmp_path):
    found = domino_sheet.read_low_limits(CELLS["npg_or8_1"], low_library(tmp_path))
    assert found == {"ss": (pytest.approx(0.4155), pytest.approx(0.438))}


@pytest.mark.parametrize("text", [None, "{", '{"low_limits": {}}', LIMITS.replace("0.4155", "0.438"),
                                  LIMITS.replace("0.4155", "0.5"), LIMITS.replace('"0.08": 0.438', '"0.08": "long"')])
def test_a_missing_garbled_or_inverted_low_phase_fails(tmp_path, text):
    with pytest.raises(CellError):
        domino_sheet.read_low_limits(CELLS["npg_or8_1"], low_library(tmp_path, text))
