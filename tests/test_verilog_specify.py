"""Tests of the Verilog specify writer"""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import cells, liberty, verilog
from char.corners import CORNERS
from char.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CELL = cells.NPG_DLY_1


def library_file(tmp_path):
    """A typical Liberty whose every delay entry is unique: rise 1.ij, fall 2.ij in ns."""
    tables = {("A_X", edge): {kind: [[base + 0.1 * i + 0.01 * j for j in range(5)] for i in range(5)]
                              for kind in ("cell", "transition", "power")}
              for edge, base in (("rise", 1.0), ("fall", 2.0))}
    figures = liberty.CellFigures(CELL, 16.3296, {"!A": 160.0, "A": 150.0}, {"A": {"rise": 0.0018, "fall": 0.0019}}, tables)
    path = tmp_path / "tt.lib"
    liberty.write(path, CORNERS["tt"], [figures])
    return path


@pytest.mark.parametrize("wanted, at", [(0.039, 0), (0.041, 1), (0.06, 1), (0.4, 3), (1.0, 4), (0.02, 0)])
def test_nearest_entry(wanted, at):
    assert verilog.nearest(list(CELL.slews), wanted) == at


def test_nearest_entry_tie_goes_low():
    assert verilog.nearest([1.0, 2.0, 3.0], 2.5) == 1


@pytest.mark.parametrize("wanted", [0.0199, 1.0001])
def test_nearest_entry_refuses_a_point_past_the_grid(wanted):
    with pytest.raises(LibertyError, match="outside the index"):
        verilog.nearest(list(CELL.slews), wanted)


def test_specify_delays_are_the_stated_entries(tmp_path):
    library = liberty.read(library_file(tmp_path).read_text())

    # npg_dly_1 takes slew 0.06 ns (index 1) and load 0.004 pF (index 1)
    assert verilog.path_delays(library, CELL) == {("A", "X"): (pytest.approx(1.11), pytest.approx(2.11))}
    moved = dataclasses.replace(CELL, specify_slew=0.3, specify_load=0.03)
    assert verilog.path_delays(library, moved) == {("A", "X"): (pytest.approx(1.33), pytest.approx(2.33))}


def test_writes_the_model(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--cells", "npg_dly_1", "--lib", str(library_file(tmp_path)),
                             "--out", str(tmp_path / "v")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = (tmp_path / "v/npg_dly_1.v").read_text()
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text and "`endcelldefine" in text
    assert "module npg_dly_1 (A, X);" in text and "assign X = A;" in text
    assert re.search(r"specify\s+\(A => X\) = \(1\.110, 2\.110\);\s+endspecify", text)


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("library (x) {\n  cell (npg_dly_1) {\n", "expected"),
    ("library (x) {\n}\n", "0 cell npg_dly_1 groups"),
])
def test_refuses_a_missing_or_garbled_liberty(tmp_path, text, words):
    path = tmp_path / "tt.lib"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--cells", "npg_dly_1", "--lib", str(path),
                             "--out", str(tmp_path / "v")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and words in result.stderr
    assert not (tmp_path / "v/npg_dly_1.v").exists()


def test_refuses_a_liberty_without_the_fall_table(tmp_path):
    path = library_file(tmp_path)
    text = re.sub(r"(?s)        cell_fall \(.*?\n        \}\n", "", path.read_text(), count=1)
    library = liberty.read(text)
    with pytest.raises(LibertyError, match="0 cell_fall"):
        verilog.path_delays(library, CELL)
