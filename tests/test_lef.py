"""LEF writer"""

import os

import pytest

from layout.lef import LefError, generator_pins, write_lef
from layout.template import RowCell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def small_cell(path, width=0.96, inner=None, second_top=False, upper=False):
    row = RowCell("probe_cell", width)
    row.pin("A", 150, 1535, 450, 1835, "input")
    row.box("Metal1", 450, 1600, 560, 1760)
    row.box("Metal1", 600, 600, 760, 2600)
    if inner:
        name, x, y = inner
        row.label(name, x, y)
    if upper:
        row.box("Metal2", 100, 2400, 860, 2600)
    if second_top:
        row.layout.create_cell("stray")
    row.write(str(path))
    return str(path)


def test_pins_and_obstruction(tmp_path):
    text = write_lef(small_cell(tmp_path / "a.gds"), {"A": "input"})
    assert "SIZE 0.96 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    assert "PIN A\n    DIRECTION INPUT ;" in text
    assert "RECT 0.15 1.535 0.45 1.835 ;" in text
    assert "RECT 0.45 1.6 0.56 1.76 ;" in text.split("  OBS\n")[0]
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    obstruction = text.split("  OBS\n")[1]
    assert "RECT 0.6 0.6 0.76 2.6 ;" in obstruction


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS"):
        write_lef(str(tmp_path / "none.gds"), {"A": "input"})


def test_inner_label_left_out(tmp_path):
    text = write_lef(small_cell(tmp_path / "a.gds", inner=("B", 680, 1000)), {"A": "input"})
    assert "PIN B" not in text
    assert "RECT 0.6 0.6 0.76 2.6 ;" in text.split("  OBS\n")[1]


def test_inner_label_off_metal_fails(tmp_path):
    with pytest.raises(LefError, match="touches 0 Metal1 pieces"):
        write_lef(small_cell(tmp_path / "a.gds", inner=("B", 680, 2700)), {"A": "input"})


def test_inner_label_on_pin_metal_fails(tmp_path):
    with pytest.raises(LefError, match="metal of a pin"):
        write_lef(small_cell(tmp_path / "a.gds", inner=("B", 520, 1680)), {"A": "input"})


def test_inner_label_named_as_pin_fails(tmp_path):
    with pytest.raises(LefError, match="name of a pin"):
        write_lef(small_cell(tmp_path / "a.gds", inner=("A", 680, 1000)), {"A": "input"})


def test_label_on_pin_without_direction_fails(tmp_path):
    with pytest.raises(LefError, match="no direction for pins \\['A'\\]"):
        write_lef(small_cell(tmp_path / "a.gds", inner=("B", 680, 1000)), {})


def test_metal2_obstruction(tmp_path):
    text = write_lef(small_cell(tmp_path / "a.gds", upper=True), {"A": "input"})
    obstruction = text.split("  OBS\n")[1]
    assert "    LAYER Metal2 ;\n      RECT 0.1 2.4 0.86 2.6 ;" in obstruction
    assert "LAYER Metal2" not in text.split("  OBS\n")[0]


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(LefError, match="2 top cells"):
        write_lef(small_cell(tmp_path / "a.gds", second_top=True), {"A": "input"})


def test_pin_without_direction_fails(tmp_path):
    with pytest.raises(LefError, match="no direction"):
        write_lef(small_cell(tmp_path / "a.gds"), {})


def test_direction_without_pin_fails(tmp_path):
    with pytest.raises(LefError, match="no label"):
        write_lef(small_cell(tmp_path / "a.gds"), {"A": "input", "Z": "output"})


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        write_lef(str(path), {"A": "input"})


def test_npg_dly_1_generator_directions():
    pins = generator_pins(os.path.join(ROOT, "cells", "npg_dly_1", "npg_dly_1.py"))
    assert pins == {"A": "input", "X": "output"}


def test_npg_or8_1_generator_directions():
    pins = generator_pins(os.path.join(ROOT, "cells", "npg_or8_1", "npg_or8_1.py"))
    assert pins == {**{f"A{index}": "input" for index in range(8)}, "CLK": "input", "Z": "output"}


def test_fk_or8_1_generator_directions():
    pins = generator_pins(os.path.join(ROOT, "cells", "fk_or8_1", "fk_or8_1.py"))
    assert pins == {**{f"A{index}": "input" for index in range(8)}, "CLK": "input", "Z": "output"}
