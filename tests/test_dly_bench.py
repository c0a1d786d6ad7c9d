"""dly bench against dlyhf4_1's own Liberty and against stand-in cells"""

import re
import subprocess
from pathlib import Path

import pytest

from char import liberty

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/feedforward-domino.toml"
CASES = ROOT / "tests/cases/dly"
WORK = ROOT / "build/tests/dly"
SLEW, LOAD, MAX_LOAD = 0.06, 0.004, 0.1  # ns, pF: the dly bench's input slew and loads, points of the Liberty grid
TOLERANCE = 0.01
FIGURES = ("rise_ps", "fall_ps", "fast_ps", "slow_ps", "ratio", "rise_max_load_ps", "fall_max_load_ps", "ratio_max_load")


def sim(corner, config=CONFIG, schematic=False):
    """(exit code, {figure: value}, output) of signoff's run of the dly bench at one corner."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "dly", "--corner", corner]
    if schematic:
        command.append("--schematic")
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    print(output[-3000:])
    line = re.search(rf"(?m)^dly {corner}: (.*)$", result.stdout)
    figures = dict(re.findall(r"(\w+)=(\S+)", line[1].replace(",", ""))) if line else {}
    return result.returncode, {name: float(figures[name]) for name in FIGURES if name in figures}, output


def stand_in(name):
    """A copy of the configuration whose dlyhf4_1 schematic is the stand-in tests/cases/dly/NAME.spice."""
    WORK.mkdir(parents=True, exist_ok=True)
    config = WORK / f"{name}.toml"
    text = CONFIG.read_text()
    assert "\n[[bench]]\nname = \"dly\"\n" in text, "the configuration has no dly bench; update this test"
    config.write_text(text + f'\n[[cell]]\nname = "dlyhf4_1"\nschematic = "{(CASES / f"{name}.spice").relative_to(ROOT)}"\n')
    return config


def entry(corner, kind, load=LOAD):
    library = liberty.read((ROOT / f"lib/feedforward_domino_{corner}.lib").read_text())
    timing = library.one("cell", "dlyhf4_1").one("pin", "X").one("timing")
    slews, loads, rows = liberty.table(library, timing.one(kind))
    return rows[slews.index(SLEW)][loads.index(load)] * 1000


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_dly_equals_the_liberty_delays(corner):
    _, figures, _ = sim(corner)
    assert set(figures) == set(FIGURES), f"the dly bench did not print all its figures at {corner}"
    rise, fall = entry(corner, "cell_rise"), entry(corner, "cell_fall")
    print(f"{corner}: bench {figures['rise_ps']:.2f} and {figures['fall_ps']:.2f} ps, Liberty {rise:.2f} and {fall:.2f} ps")
    assert figures["rise_ps"] == pytest.approx(rise, rel=TOLERANCE)
    assert figures["fall_ps"] == pytest.approx(fall, rel=TOLERANCE)

    # the second instance carries the max_capacitance
    rise, fall = entry(corner, "cell_rise", MAX_LOAD), entry(corner, "cell_fall", MAX_LOAD)
    print(f"{corner} at 0.1 pF: bench {figures['rise_max_load_ps']:.2f} and {figures['fall_max_load_ps']:.2f} ps, "
          f"Liberty {rise:.2f} and {fall:.2f} ps")
    assert figures["rise_max_load_ps"] == pytest.approx(rise, rel=TOLERANCE)
    assert figures["fall_max_load_ps"] == pytest.approx(fall, rel=TOLERANCE)
    assert figures["ratio_max_load"] == pytest.approx(rise / fall, rel=2 * TOLERANCE)

    # where the edges differ by more than twice the tolerance, a swapped edge must miss
    if abs(rise / fall - 1) > 2 * TOLERANCE:
        assert figures["rise_ps"] != pytest.approx(fall, rel=TOLERANCE)


def test_the_edges_differ_at_one_corner_at_least():
    # the swapped-edge check above needs a corner where the two edges are told apart
    apart = [corner for corner in ("tt", "ss", "ff")
             if abs(entry(corner, "cell_rise") / entry(corner, "cell_fall") - 1) > 2 * TOLERANCE]
    print(f"edges apart by more than {2 * TOLERANCE:.0%} at {apart}")
    assert apart


@pytest.mark.parametrize("name", ["rise_slow", "fall_slow"])
def test_the_bench_picks_the_faster_and_the_slower_edge(name):
    code, figures, _ = sim("tt", stand_in(name), schematic=True)
    assert set(figures) == set(FIGURES), f"the dly bench did not print all its figures on {name}"
    rise, fall = figures["rise_ps"], figures["fall_ps"]
    assert (rise > fall) == (name == "rise_slow"), f"the stand-in {name} has rise {rise} ps and fall {fall} ps"
    assert figures["fast_ps"] == pytest.approx(min(rise, fall), rel=1e-4)
    assert figures["slow_ps"] == pytest.approx(max(rise, fall), rel=1e-4)
    assert figures["ratio"] == pytest.approx(rise / fall, rel=1e-3)
    assert figures["ratio_max_load"] == pytest.approx(figures["rise_max_load_ps"] / figures["fall_max_load_ps"], rel=1e-3)


def test_an_output_that_never_switches_fails_the_bench():
    code, figures, output = sim("tt", stand_in("stuck_low"), schematic=True)
    assert code != 0, "the dly bench passed a cell whose X never rises"
    assert not {"fast_ps", "slow_ps", "ratio", "ratio_max_load"} & set(figures)


def rows(output, corner):
    """{row: 'met' or 'missed'} of the dly rows that signoff sim judged at one corner."""
    return dict(re.findall(rf"(?m)^row (dly_\w+), (met|missed)(?: on the schematic)?: .* at {corner}$", output))


@pytest.mark.parametrize("name, corner, missed", [
    ("output_swapped", "tt", {"dly_ratio_max_load"}),
    ("stage2_short", "ff", {"dly_fast_ff", "dly_ratio"}),
    ("mn3_short", "ff", {"dly_ratio"}),
])
def test_a_misdrawn_stage_misses_its_row(name, corner, missed):
    # on the schematic, which runs a few percent faster than the extracted cell
    _, _, output = sim(corner, stand_in(name), schematic=True)
    judged = rows(output, corner)
    print(f"{name} at {corner}: {judged}")
    assert missed <= {row for row, verdict in judged.items() if verdict == "missed"}

    # the drawn schematic meets the same rows
    _, _, output = sim(corner, schematic=True)
    assert all(rows(output, corner)[row] == "met" for row in missed)
