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


def routing_log(nets="0", pins="0"):
    return (f"[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
            f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n")


@pytest.mark.parametrize("text, count", [(routing_log(), 0), (routing_log(nets="2"), 2), (routing_log(pins="1"), 1)])
def test_the_last_antenna_counts_are_read(text, count):
    assert timing.antenna_count(text) == count


@pytest.mark.parametrize("text", ["", routing_log(nets="O"), "[INFO ANT-0002] Found 0 net violations.\n"])
def test_a_missing_or_garbled_antenna_count_fails(text):
    with pytest.raises(ReportError):
        timing.antenna_count(text)


def test_the_command_fails_on_a_violation_or_no_report(tmp_path):
    finish, route = tmp_path / "6_finish.rpt", tmp_path / "5_2_route.log"
    finish.write_text(report())
    assert timing.main([str(finish), str(route)]) == 1
    route.write_text(routing_log())
    assert timing.main([str(finish), str(route)]) == 0
    finish.write_text(report(hold="2"))
    assert timing.main([str(finish), str(route)]) == 1
    assert timing.main([str(tmp_path / "none.rpt"), str(route)]) == 1
