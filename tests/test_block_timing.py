"""Violation counts of the routed block"""

from pathlib import Path

import pytest

from block import timing
from block.timing import ReportError

ROOT = Path(__file__).resolve().parents[1]


def report(**counts):
    values = dict.fromkeys(timing.COUNTS, "0") | counts
    return "\n".join(f"finish x\n----\n{kind} violation count {value}\n" for kind, value in values.items())


def test_the_routed_block_has_no_violation():
    path = ROOT / timing.REPORT
    assert path.is_file(), "the routed block's report is missing; run make first"
    counts = timing.violation_counts(path.read_text())
    counts["antenna"] = timing.antenna_count((ROOT / timing.ANTENNAS).read_text())
    print(counts)
    assert counts == dict.fromkeys(timing.COUNTS + ("antenna",), 0)


def test_one_violation_is_counted():
    assert timing.violation_counts(report(hold="1"))["hold"] == 1
    assert timing.violation_counts(report(setup="3"))["setup"] == 3


@pytest.mark.parametrize("text", [report().replace("hold violation count 0\n", ""), report(setup="O"),
                                  report(setup="-1"), report() + "setup violation count 0\n", ""])
def test_a_missing_doubled_or_garbled_count_fails(text):
    with pytest.raises(ReportError):
        timing.violation_counts(text)


@pytest.mark.parametrize("text, count", [("[INFO GRT-0012] Found 0 antenna violations.\n", 0),
                                         ("[INFO GRT-0012] Found 2 antenna violations.\n", 2)])
def test_antenna_count_is_read(text, count):
    assert timing.antenna_count(text) == count


@pytest.mark.parametrize("text", ["", "Found O antenna violations.\n", "Found 0 antenna violations.\n" * 2])
def test_a_missing_or_garbled_antenna_count_fails(text):
    with pytest.raises(ReportError):
        timing.antenna_count(text)


def test_the_command_fails_on_a_violation_or_no_report(tmp_path):
    (tmp_path / "6_finish.rpt").write_text(report())
    assert timing.main([str(tmp_path / "6_finish.rpt")]) == 1
    (tmp_path / "drt_antennas.log").write_text("Found 0 antenna violations.\n")
    assert timing.main([str(tmp_path / "6_finish.rpt")]) == 0
    (tmp_path / "6_finish.rpt").write_text(report(hold="2"))
    assert timing.main([str(tmp_path / "6_finish.rpt")]) == 1
    assert timing.main([str(tmp_path / "none.rpt")]) == 1
