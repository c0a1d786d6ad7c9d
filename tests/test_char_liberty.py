"""Tests of the Liberty writer and reader"""

import math
from pathlib import Path

import pytest

from char import cells, characterise, liberty
from char.cells import CellError
from char.corners import CORNERS
from char.liberty import LibertyError

CELL = cells.NPG_DLY_1
CASES = Path(__file__).resolve().parent / "cases/char"


def grid(base):
    return [[base + 0.1 * i + 0.01 * j for j in range(len(CELL.loads))] for i in range(len(CELL.slews))]


def figures(capacitance=(0.0018, 0.0019), leakage=(160.0, 150.0)):
    tables = {("A_X", edge): {"cell": grid(offset), "transition": grid(offset + 2), "power": grid(offset + 4)}
              for edge, offset in (("rise", 1), ("fall", 11))}
    return liberty.CellFigures(CELL, 16.3296, dict(zip(("!A", "A"), leakage)),
                               {"A": dict(zip(("rise", "fall"), capacitance))}, tables)


def written(tmp_path, every):
    path = tmp_path / "tt.lib"
    liberty.write(path, CORNERS["tt"], every)
    return path.read_text()


def test_header_follows_the_kit(tmp_path):
    text = written(tmp_path, [figures()])
    for line in ["library (feedforward_domino_tt_1p20V_25C) {", "capacitive_load_unit (1,pf);", 'time_unit : "1ns";',
                 'voltage_unit : "1V";', 'current_unit : "1uA";', 'leakage_power_unit : "1pW";',
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;", "slew_lower_threshold_pct_rise : 20;",
                 "slew_upper_threshold_pct_fall : 80;", "nom_voltage : 1.2;", "nom_temperature : 25;"]:
        assert line in text, line


def test_tables_read_back_by_slew_and_load(tmp_path):
    library = liberty.read(written(tmp_path, [figures()]))
    assert library.names == ["feedforward_domino_tt_1p20V_25C"]
    pin = library.one("cell", "npg_dly_1").one("pin", "X")
    timing = pin.one("timing")
    assert timing.attributes["timing_sense"] == "positive_unate"
    for kind, base in (("cell_rise", 1), ("rise_transition", 3), ("cell_fall", 11), ("fall_transition", 13)):
        slews, loads, rows = liberty.table(library, timing.one(kind))
        assert slews == list(CELL.slews) and loads == list(CELL.loads)
        assert rows[4][1] == pytest.approx(base + 0.4 + 0.01)
    power = pin.one("internal_power")
    assert liberty.table(library, power.one("rise_power"))[2][0][3] == pytest.approx(5.03)
    assert liberty.table(library, power.one("fall_power"))[2][2][0] == pytest.approx(15.2)


@pytest.mark.parametrize("rise, fall", [(0.0018, 0.0019), (0.0019, 0.0018)])
def test_capacitance_is_the_greater_edge(tmp_path, rise, fall):
    library = liberty.read(written(tmp_path, [figures(capacitance=(rise, fall))]))
    pin = library.one("cell", "npg_dly_1").one("pin", "A")
    assert float(pin.attributes["capacitance"]) == 0.0019
    assert (float(pin.attributes["rise_capacitance"]), float(pin.attributes["fall_capacitance"])) == (rise, fall)
    assert pin.attributes["max_transition"] == "1"


@pytest.mark.parametrize("leakage", [(160.0, 150.0), (150.0, 160.0)])
def test_cell_leakage_is_the_mean_of_its_states(tmp_path, leakage):
    cell = liberty.read(written(tmp_path, [figures(leakage=leakage)])).one("cell", "npg_dly_1")
    assert float(cell.attributes["cell_leakage_power"]) == 155.0
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert states == dict(zip(("!A", "A"), leakage))


def test_refuses_a_table_with_a_missing_grid_point(tmp_path):
    short = figures()
    short.tables["A_X", "fall"]["cell"][2].pop()
    with pytest.raises(LibertyError, match="not 5 by 5"):
        written(tmp_path, [short])
    assert not (tmp_path / "tt.lib").exists()


def test_refuses_a_value_that_is_not_finite(tmp_path):
    broken = figures()
    broken.tables["A_X", "rise"]["power"][0][0] = math.nan
    with pytest.raises(LibertyError, match="nan"):
        written(tmp_path, [broken])
    assert not (tmp_path / "tt.lib").exists()


def test_area_from_the_lef_size():
    assert characterise.lef_area(CASES, "npg_dly_1") == pytest.approx(4.32 * 3.78)


def test_refuses_a_missing_or_unsized_lef(tmp_path):
    with pytest.raises(CellError, match="missing"):
        characterise.lef_area(tmp_path, "npg_dly_1")
    (tmp_path / "npg_dly_1.lef").write_text("MACRO npg_dly_1\n  CLASS CORE ;\nEND npg_dly_1\n")
    with pytest.raises(CellError, match="no SIZE"):
        characterise.lef_area(tmp_path, "npg_dly_1")
    (tmp_path / "npg_dly_1.lef").write_text("MACRO npg_dly_2\n  SIZE 4.32 BY 3.78 ;\nEND npg_dly_2\n")
    with pytest.raises(CellError, match="no SIZE"):
        characterise.lef_area(tmp_path, "npg_dly_1")


@pytest.mark.parametrize("text", [
    "library (x) {\n  time_unit : \"1ns\"\n}\n",
    "library (x) {\n  cell (a) {\n    area : 1;\n}\n",
    "library (x) {\n}\nlibrary (y) {\n}\n",
    "cell (a) {\n}\n",
])
def test_reader_refuses_garbled_liberty(text):
    with pytest.raises(LibertyError):
        liberty.read(text)
