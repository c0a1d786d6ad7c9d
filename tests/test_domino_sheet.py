"""Datasheet of the domino gates, from made-up Liberty figures"""

import json
import math
from pathlib import Path

import pytest

from char import domino_sheet, liberty, prose, reject
from char.cells import CELLS, CellError
from char.corners import CORNERS
from char.liberty import LibertyError
from tests.test_char_domino_views import DATA, figures

ROOT = Path(__file__).resolve().parents[1]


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


# Prose of each cell

NPG_PROSE = (ROOT / "cells/npg_or8_1/sheet.toml").read_text()


def prose_folder(tmp_path, text=NPG_PROSE, name="npg_or8_1"):
    path = tmp_path / name / "sheet.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return tmp_path


def made_up_noise():
    """Noise figures of every corner and a drawn run, in the units that the datasheet writer keeps them."""
    figures = {corner: {0.3: (0.61, 0.6424, -0.175), 0.5: (0.6, 0.642, 0.4)} for corner in ("tt", "ss", "ff")}
    node = {"lowest": 0.31, "lowest_at": 4.2, "highest": 1.2, "highest_at": 4.0, "highest_mv": 1200.0,
            "rise_ps": 143.2, "fall_ps": 80.0}
    drawn = {name: dict(node) for name in ("G", "P", "U", "F", "K")}
    drawn["Z"] = dict(node, highest=0.00121, highest_mv=1.3, end=1.19)
    return {"figures": figures, "drawn": drawn, "latest": {"tt": 0.8579, "ss": 1.2, "ff": 0.6}}


@pytest.mark.parametrize("name, traces", [("npg_or8_1", ["CLK", "G", "P", "U", "F", "Z"]),
                                          ("fk_or8_1", ["CLK", "G", "K", "Z"])])
def test_each_cell_has_its_own_prose_and_drawn_nodes(name, traces):
    texts = prose.read(CELLS[name])
    assert texts["traces"] == traces
    fields = domino_sheet.prose_fields(CELLS[name], made_up_noise())
    filled = {key: prose.fill(texts, key, fields) for key in prose.TEXTS}
    print(filled)
    words = " ".join(paragraph for paragraphs in filled.values() for paragraph in paragraphs)
    assert "{" not in words and "}" not in words
    if name == "fk_or8_1":
        assert "rising 1 ns after CLK" in filled["data_arcs"][0]
        assert "rises up to 858 ps after CLK at tt" in filled["data_arcs"][0]
        assert "642.4 mV for 300 ps and 642.0 mV for 500 ps at tt" in filled["noise"][0]
        assert not {"PK", "NK", "Mp2", "F", "U", "P"} & set(words.replace(",", " ").replace(".", " ").split())
        assert "G down to 0.31 V" in filled["figure"][0] and "no higher than 1.3 mV" in filled["figure"][0]
    else:
        assert "P rose 143 ps after CLK in the drawn run at tt" in filled["noise"][0]
        assert "U peaks at 1.20 V" in filled["figure"][0] and "F falls no lower than 0.31 V" in filled["figure"][0]


def test_the_noise_figures_of_every_corner_are_fields_of_the_prose():
    fields = domino_sheet.prose_fields(CELLS["fk_or8_1"], made_up_noise())
    assert fields["limit_mv"]["ss"][300] == pytest.approx(642.4)
    assert fields["worst_start_ps"]["ff"][500] == pytest.approx(400)
    assert fields["stated_mv"]["tt"][500] == pytest.approx(600)
    assert (fields["corner"], fields["duration_ps"], fields["start_ps"]) == ("tt", 300, -175)
    assert fields["data_late"] == 1.0 and fields["contract_setup"] == 0.0
    assert fields["latest_rise_ps"] == {"tt": pytest.approx(857.9), "ss": pytest.approx(1200), "ff": pytest.approx(600)}
    assert domino_sheet.prose_fields(CELLS["npg_or8_1"], made_up_noise())["data_late"] is None


def test_a_drawn_node_named_like_a_figure_fails():
    noise = made_up_noise()
    noise["drawn"]["corner"] = noise["drawn"]["G"]
    with pytest.raises(CellError, match="has the name of a figure"):
        domino_sheet.prose_fields(CELLS["npg_or8_1"], noise)


def test_prose_that_names_a_figure_the_run_did_not_give_fails(tmp_path):
    # npg_or8_1 names P[rise_ps], and fk_or8_1 names data_late, which npg_or8_1 does not have
    noise = made_up_noise()
    del noise["drawn"]["P"]["rise_ps"]
    texts = prose.read(CELLS["npg_or8_1"])
    with pytest.raises(CellError, match="rise_ps"):
        prose.fill(texts, "noise", domino_sheet.prose_fields(CELLS["npg_or8_1"], noise))
    texts = prose.read(CELLS["fk_or8_1"])
    with pytest.raises(CellError, match="cannot be filled"):
        prose.fill(texts, "data_arcs", domino_sheet.prose_fields(CELLS["npg_or8_1"], made_up_noise()))
    with pytest.raises(CellError, match="fk_or8_1/sheet.toml: the figure text names 'G'"):
        prose.fill(texts, "figure", domino_sheet.prose_fields(CELLS["npg_or8_1"], {**made_up_noise(), "drawn": {}}))


def test_a_missing_prose_file_fails(tmp_path):
    with pytest.raises(CellError, match="is missing"):
        prose.read(CELLS["npg_or8_1"], tmp_path)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('traces = ["CLK"', 'traces = ["CLK" "'), "sheet.toml"),
    (lambda text: text.replace("\nwidths =", "\nspacing ="), "missing or unknown"),
    (lambda text: text + 'extra = "more"\n', "missing or unknown"),
    (lambda text: text.replace(', "Z"]', "]"), "must hold Z"),
    (lambda text: text.replace('traces = ["CLK"', 'traces = ["CLK", "CLK"'), "twice"),
    (lambda text: text.replace('traces = ["CLK"', 'traces = ["vss", "CLK"'), "may not name the supply VSS"),
    (lambda text: text.replace('traces = ["CLK"', 'traces = ["x(1)", "CLK"'), "list of node names"),
    (lambda text: text.replace('["CLK", "G", "P", "U", "F", "Z"]', '"CLK G Z"'), "list of node names"),
    (lambda text: text.replace('data_arcs = """', 'data_arcs = ["""', 1)
     .replace('evaluation.\n"""', 'evaluation.\n"""]', 1), "data_arcs must be a paragraph"),
    (lambda text: text.replace("held = [", "held = [\"\", "), "held must be one or more paragraphs"),
    (lambda text: text.replace("{slew_ps:g}", "{slew_ps:g"), "cannot be read"),
    (lambda text: text.replace("{slew_ps:g}", "{slew_ps.real}"), "no name"),
])
def test_garbled_prose_fails(tmp_path, change, words):
    with pytest.raises(CellError, match=words):
        prose.read(CELLS["npg_or8_1"], prose_folder(tmp_path, change(NPG_PROSE)))


def test_a_datasheet_of_a_gate_that_is_not_domino_fails(tmp_path):
    result = domino_sheet.main(["--cell", "npg_dly_1", "--libs", str(tmp_path / "none.lib"),
                                "--lef", "lef/npg_dly_1.lef", "--sizing", str(tmp_path / "none.md"), "--reject", str(tmp_path),
                                "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "sheet.md")])
    assert result == 1 and not (tmp_path / "sheet.md").exists()


# Latest rise that evaluates

def rise_limits(first, second):
    """Rise setup limits of every input at every slew pair, with A2 at first and A6 at second, the others at 0.9 ns."""
    slews = ("0.02", "0.08", "0.2", "0.4")
    value = {"A2": first, "A6": second}
    return {pin: {data: {clock: value.get(pin, 0.9) for clock in ("0.02", "0.08", "0.4")} for data in slews}
            for pin in DATA}


def latest_library(tmp_path, limits):
    path = tmp_path / "tt" / "feedforward_domino_tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    if limits is not None:
        (path.parent / "fk_or8_1.limits.json").write_text(limits if isinstance(limits, str)
                                                          else json.dumps({"setup_rise_limits": limits}))
    return {"tt": (path, None)}


@pytest.mark.parametrize("first, second", [(0.8579, 0.861), (0.861, 0.8579)])
def test_the_latest_rise_is_that_of_the_earliest_input_in_either_order(tmp_path, first, second):
    found = domino_sheet.read_latest_rise(CELLS["fk_or8_1"], latest_library(tmp_path, rise_limits(first, second)))
    assert found == {"tt": pytest.approx(0.8579)}


@pytest.mark.parametrize("limits", [None, "{", "{}", "nan", "limits"])
def test_missing_or_garbled_rise_limits_fail(tmp_path, limits):
    if limits == "nan":
        limits = rise_limits(math.nan, 0.9)
    elif limits == "limits":
        limits = rise_limits(0.9, 0.9)
        del limits["A7"]["0.08"]
    with pytest.raises(CellError):
        domino_sheet.read_latest_rise(CELLS["fk_or8_1"], latest_library(tmp_path, limits))


@pytest.mark.parametrize("value, fails", [(1.5, False), (1.5005, True), (-1.5005, True)])
def test_a_rise_limit_beyond_the_reach_of_the_search_fails(tmp_path, value, fails):
    folder = latest_library(tmp_path, rise_limits(value, 0.9))
    if fails:
        with pytest.raises(CellError, match="beyond"):
            domino_sheet.read_latest_rise(CELLS["fk_or8_1"], folder)
    else:
        assert domino_sheet.read_latest_rise(CELLS["fk_or8_1"], folder) == {"tt": 0.9}
