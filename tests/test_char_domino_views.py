"""Tests of the Liberty and Verilog of a domino gate, with made-up figures"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import cells, liberty, verilog
from char.corners import CORNERS
from char.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CELL = cells.NPG_OR8_1
DATA = [pin.name for pin in CELL.data]


def grid(base, rows, columns):
    return [[base + 0.1 * i + 0.01 * j for j in range(columns)] for i in range(rows)]


def figures(**changes):
    """Figures in which every table entry tells its table and place: clock rise 1.ij, fall 2.ij, data rise 3.ij;
    setup rise 0.0ij plus 0.001 per input number, setup fall -0.0ij, pulse widths 0.7 and 0.2 upwards."""
    shape = len(CELL.slews), len(CELL.loads)
    tables = {("CLK_Z", edge): {kind: grid(base + offset, *shape) for kind, offset in (("cell", 0), ("transition", 5), ("power", 8))}
              for edge, base in (("rise", 1.0), ("fall", 2.0))}
    tables |= {(f"{pin}_Z", "rise"): {"cell": grid(3.0, *shape), "transition": grid(4.0, *shape)} for pin in DATA}
    shape = len(CELL.constrained_slews), len(CELL.clock_slews)
    constraints = {}
    for number, pin in enumerate(DATA):
        rise = [[0.001 * number + 0.01 * i + 0.001 * j for j in range(shape[1])] for i in range(shape[0])]
        fall = [[-0.01 * i - 0.001 * j for j in range(shape[1])] for i in range(shape[0])]
        constraints[pin, "setup_rising"] = {"rise": rise, "fall": fall}
        constraints[pin, "hold_falling"] = {"rise": [[0.0] * shape[1]] * shape[0], "fall": [[0.0] * shape[1]] * shape[0]}
        constraints[pin, "hold_rising"] = {"rise": [[0.71, 0.72, 0.75]] * shape[0], "fall": [[0.71, 0.72, 0.75]] * shape[0]}
    found = dict(cell=CELL, area=47.1744, leakage={"!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!CLK": 480.0},
                 capacitance={pin.name: {"rise": 0.0008, "fall": 0.0009} for pin in CELL.inputs}, tables=tables,
                 constraints=constraints, pulse_widths={"CLK": {"high": [0.71, 0.72, 0.75], "low": [0.21, 0.25, 0.67]}})
    return liberty.CellFigures(**(found | changes))


def written(tmp_path, every=None):
    path = tmp_path / "tt.lib"
    liberty.write(path, CORNERS["tt"], every or [figures()])
    return path


def test_constraints_read_back_by_their_pins(tmp_path):
    library = liberty.read(written(tmp_path).read_text())
    cell = library.one("cell", "npg_or8_1")
    a3 = cell.one("pin", "A3")
    setup, hold = (next(group for group in a3.all("timing") if group.attributes["timing_type"] == kind)
                   for kind in ("setup_rising", "hold_falling"))
    assert setup.attributes["related_pin"] == hold.attributes["related_pin"] == "CLK"
    data, clock, rows = liberty.table(library, setup.one("rise_constraint"))
    assert data == list(CELL.constrained_slews) and clock == list(CELL.clock_slews)
    assert rows[2][1] == pytest.approx(0.003 + 0.02 + 0.001)
    assert liberty.table(library, setup.one("fall_constraint"))[2][3][2] == pytest.approx(-0.032)
    assert all(value == 0 for edge in ("rise", "fall") for row in liberty.table(library, hold.one(f"{edge}_constraint"))[2]
               for value in row)


def test_clock_pin_carries_its_pulse_widths(tmp_path):
    library = liberty.read(written(tmp_path).read_text())
    clock = library.one("cell", "npg_or8_1").one("pin", "CLK")
    assert clock.attributes["clock"] == "true" and clock.attributes["max_transition"] == "0.4"
    width = clock.one("timing")
    assert width.attributes["timing_type"] == "min_pulse_width"
    assert liberty.row(library, width.one("rise_constraint")) == (list(CELL.clock_slews), [0.71, 0.72, 0.75])
    assert liberty.row(library, width.one("fall_constraint")) == (list(CELL.clock_slews), [0.21, 0.25, 0.67])


def test_data_arcs_have_a_rise_only(tmp_path):
    library = liberty.read(written(tmp_path).read_text())
    z = library.one("cell", "npg_or8_1").one("pin", "Z")
    assert z.attributes["function"] == "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)" and z.attributes["max_capacitance"] == "0.1"
    arcs = {group.attributes["related_pin"]: group for group in z.all("timing")}
    assert sorted(arcs) == sorted(DATA + ["CLK"])
    assert arcs["A6"].attributes["timing_type"] == "combinational_rise"
    assert [group.kind for group in arcs["A6"].groups] == ["cell_rise", "rise_transition"]
    assert [group.kind for group in arcs["CLK"].groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert [group.attributes["related_pin"] for group in z.all("internal_power")] == ["CLK"]


def test_npg_dly_1_text_is_unchanged_beside_a_domino_gate(tmp_path):
    delay = cells.NPG_DLY_1
    tables = {("A_X", edge): {kind: grid(1.0, len(delay.slews), len(delay.loads)) for kind in ("cell", "transition", "power")}
              for edge in ("rise", "fall")}
    other = liberty.CellFigures(delay, 16.3296, {"!A": 160.0, "A": 150.0}, {"A": {"rise": 0.0018, "fall": 0.0019}}, tables)
    alone = written(tmp_path, [other]).read_text()
    both = written(tmp_path, [other, figures()]).read_text()
    cell = re.search(r"(?s)  cell \(npg_dly_1\) \{.*?\n  \}\n", alone)[0]
    assert cell in both and "constraint_npg_dly_1" not in both


@pytest.mark.parametrize("changes, words", [
    ({"pulse_widths": {"CLK": {"high": [0.71, 0.72, 0.75]}}}, "high and a low"),
    ({"pulse_widths": {"CLK": {"high": [0.71, 0.72], "low": [0.21, 0.25]}}}, "3 slews"),
    ({"pulse_widths": {"Z": {"high": [0.7] * 3, "low": [0.2] * 3}}}, "no inputs"),
])
def test_refuses_garbled_pulse_widths(tmp_path, changes, words):
    with pytest.raises(LibertyError, match=words):
        written(tmp_path, [figures(**changes)])
    assert not (tmp_path / "tt.lib").exists()


def test_refuses_a_constraint_table_of_the_wrong_size(tmp_path):
    broken = figures()
    broken.constraints["A1", "setup_rising"]["rise"] = broken.constraints["A1", "setup_rising"]["rise"][:3]
    with pytest.raises(LibertyError, match="not 4 by 3"):
        written(tmp_path, [broken])


def test_refuses_a_constraint_without_its_fall_table(tmp_path):
    broken = figures()
    del broken.constraints["A1", "setup_rising"]["fall"]
    with pytest.raises(LibertyError, match="rise and fall"):
        written(tmp_path, [broken])


def test_refuses_a_data_arc_without_its_rise(tmp_path):
    broken = figures()
    del broken.tables["A4_Z", "rise"]
    with pytest.raises(LibertyError, match="A4_Z lacks"):
        written(tmp_path, [broken])


def test_opensta_reads_it_without_a_warning(tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")
    path = written(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty "{path}"\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "CELLS 1" in result.stdout
    assert not re.search(r"(?im)^\[?(warning|error)", result.stdout + result.stderr)


# Verilog

def test_model_takes_its_checks_from_the_specify_entries(tmp_path):
    library = liberty.read(written(tmp_path).read_text())
    setups, holds, widths = verilog.timing_checks(library, CELL)

    # 0.08 ns is entry 1 of the data slews and of the clock slews
    assert setups["A2", "rise"] == pytest.approx(0.002 + 0.01 + 0.001)
    assert setups["A2", "fall"] == pytest.approx(-0.011)
    assert holds == {**{(pin, "hold_falling"): 0.0 for pin in DATA}, **{(pin, "hold_rising"): 0.72 for pin in DATA}}
    assert widths == {"high": 0.72, "low": 0.25}
    assert verilog.path_delays(library, CELL)["A5", "Z"] == (pytest.approx(3.11), pytest.approx(3.11))
    assert verilog.path_delays(library, CELL)["CLK", "Z"] == (pytest.approx(1.11), pytest.approx(2.11))


def test_writes_the_domino_model(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--cells", "npg_or8_1", "--lib", str(written(tmp_path)),
                             "--out", str(tmp_path / "v")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = (tmp_path / "v/npg_or8_1.v").read_text()
    assert "assign Z = CLK&(A0|A1|A2|A3|A4|A5|A6|A7);" in text and "reg notifier;" in text
    assert "(CLK => Z) = (1.110, 2.110);" in text and "(A7 => Z) = (3.110, 3.110);" in text
    assert "$setup (posedge A7, posedge CLK, 0.018, notifier);" in text
    assert "$setup (negedge A7, posedge CLK, -0.011, notifier);" in text
    assert "$hold (negedge CLK, A7, 0.000, notifier);" in text
    assert "$hold (posedge CLK, A7, 0.720, notifier);" in text
    assert "$width (posedge CLK, 0.720, 0, notifier);" in text and "$width (negedge CLK, 0.250, 0, notifier);" in text

    # the negative fall setup must still compile
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog (iverilog) is not on PATH")
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(tmp_path / "v/npg_or8_1.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


def test_model_refuses_a_liberty_without_the_pulse_widths(tmp_path):
    library = liberty.read(written(tmp_path, [figures(pulse_widths={})]).read_text())
    with pytest.raises(LibertyError, match="0 min_pulse_width groups of CLK"):
        verilog.timing_checks(library, CELL)


def test_model_refuses_a_liberty_without_a_hold(tmp_path):
    broken = figures()
    del broken.constraints["A3", "hold_falling"]
    library = liberty.read(written(tmp_path, [broken]).read_text())
    with pytest.raises(LibertyError, match="0 hold_falling groups of A3"):
        verilog.timing_checks(library, CELL)


def test_reader_refuses_a_width_table_of_the_wrong_length(tmp_path):
    text = written(tmp_path).read_text().replace('values ("0.71, 0.72, 0.75");', 'values ("0.71, 0.72");')
    library = liberty.read(text)
    with pytest.raises(LibertyError, match="2 values for an index of 3"):
        verilog.timing_checks(library, CELL)
