"""LEF writer"""

import os

import klayout.db as db
import pytest

from layout.lef import LefError, generator_pins, write_lef
from layout.template import RowCell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def small_cell(path, width=0.96, label_on_pin=True, second_top=False):
    row = RowCell("probe_cell", width)
    row.pin("A", 150, 1535, 450, 1835, "input")
    row.box("Metal1", 600, 600, 760, 2600)
    if not label_on_pin:
        row.cell.shapes(row.layers["Metal1.text"]).insert(db.Text("B", db.Trans(680, 1000)))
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
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    obstruction = text.split("  OBS\n")[1]
    assert "RECT 0.6 0.6 0.76 2.6 ;" in obstruction


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS"):
        write_lef(str(tmp_path / "none.gds"), {"A": "input"})


def test_label_off_pin_fails(tmp_path):
    with pytest.raises(LefError, match="does not sit on a Metal1 pin"):
        write_lef(small_cell(tmp_path / "a.gds", label_on_pin=False), {"A": "input"})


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
