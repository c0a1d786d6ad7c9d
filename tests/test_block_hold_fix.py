"""Hold fix of the routed block by dlyhf4_1"""

from pathlib import Path

import pytest

from block import hold_fix
from block.hold_fix import HoldFixError

ROOT = Path(__file__).resolve().parents[1]

# OpenSTA's output of block/hold_fix.py on a routed block of this project with an earlier dlyhf4_1
CASE = ROOT / "tests/cases/block/hold_fix_sta.txt"


def case():
    return CASE.read_text()


def test_both_reports_are_read():
    fixed, bypassed = hold_fix.read_reports(case())
    print(f"with the fix {fixed}, without it {bypassed}")
    assert fixed == ("hold_launch$_DFF_P_", "capture$_DFF_P_", 0.298, 0.442)
    assert bypassed == ("hold_launch$_DFF_P_", "capture$_DFF_P_", -0.149, None)

    # worked apart, the slack without the cell is the slack with it less the cell's delay, within the change of the
    # register's hold time and the wire
    assert fixed[2] - fixed[3] == pytest.approx(bypassed[2], abs=0.02)


@pytest.mark.parametrize("slack, bypassed, failed", [
    (0.0, -0.001, False), (-0.001, -0.2, True), (0.3, 0.0, True), (0.3, -0.001, False), (-0.001, 0.001, True),
])
def test_the_judgement_just_past_each_limit(slack, bypassed, failed):
    assert bool(hold_fix.judge(slack, bypassed)) == failed


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("   0.298   slack (MET)", ""), "not one path"),
    (lambda text: text.replace("report without the fix", "report"), "both reports"),
    (lambda text: text.replace("end of reports", ""), "both reports"),
    (lambda text: text.replace("0.298   slack (MET)", "0.298   slack (VIOLATED)"), "reported as"),
    (lambda text: text.replace("v hold_delay/X (dlyhf4_1)", "v hold_delay/X (npg_dly_1)"), "exactly once"),
    (lambda text: text.replace("Endpoint: capture$_DFF_P_", "Endpoint: second_stage$_DFF_P_", 1), "different paths"),
    (lambda text: text.replace("Path Type: min", "Path Type: max", 1), "no hold check"),
    (lambda text: text.replace("-0.149   slack", "-0.1a9   slack"), "not one path"),
])
def test_a_missing_or_garbled_report_fails(change, words):
    with pytest.raises(HoldFixError, match=words):
        hold_fix.read_reports(change(case()))


def test_a_missing_input_fails(tmp_path, capsys):
    assert hold_fix.main([str(tmp_path), str(tmp_path / "none.lib")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_the_built_block_fixes_a_failing_hold():
    # the routed block that `make` built, at ff with its own extraction
    assert hold_fix.main([str(ROOT / hold_fix.RESULTS), str(ROOT / hold_fix.LIBRARY)]) == 0
