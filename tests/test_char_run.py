"""Tests of the characteriser's failures, which must leave no Liberty"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"


def characterise(tmp_path, netlists=CASES, ngspice="ngspice", fault=None, corners=("tt",), timeout=None, at="",
                 workers=None, cells=("npg_dly_1",)):
    out = tmp_path / "lib"

    # plant an old library where the new one goes
    old = out / "tt" / "feedforward_domino_tt.lib"
    old.parent.mkdir(parents=True)
    old.write_text("library (old) {\n}\n")

    command = [sys.executable, "-m", "char.characterise", "--cells", *cells, "--corners", *corners,
               "--netlists", str(netlists), "--lef", str(CASES), "--work", str(tmp_path / "work"),
               "--out", str(out), "--ngspice", str(ngspice)]
    command += ["--timeout", str(timeout)] * bool(timeout) + ["--workers", str(workers)] * bool(workers)
    environment = os.environ | {"FAKE_NGSPICE_FAULT": fault or "none", "FAKE_NGSPICE_CORNER": at}
    print("running", " ".join(command[1:]), f"with fault {fault}" * bool(fault))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result, sorted(out.rglob("*.lib*")) + sorted(out.rglob("*.json"))


@pytest.fixture
def fake(tmp_path):
    script = tmp_path / "fake_ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    return script


def test_fake_ngspice_without_a_fault_gives_liberty(tmp_path, fake):
    result, written = characterise(tmp_path, ngspice=fake)
    assert result.returncode == 0
    assert [path.name for path in written] == ["feedforward_domino_tt.lib"]
    assert "library (feedforward_domino_tt_1p20V_25C)" in written[0].read_text()


@pytest.mark.parametrize("fault, words", [
    ("error", "unknown subckt"),
    ("failed", "failed!"),
    ("garbled", "cannot read the line"),
    ("missing", "for p2_3"),
    ("exit", "exited with 1"),
])
def test_fault_in_ngspice_output_leaves_no_liberty(tmp_path, fake, fault, words):
    result, written = characterise(tmp_path, ngspice=fake, fault=fault)
    assert result.returncode != 0
    assert words in result.stdout + result.stderr
    assert written == []


def test_fault_at_one_corner_leaves_no_liberty_at_any(tmp_path, fake):
    result, written = characterise(tmp_path, ngspice=fake, fault="missing", corners=("tt", "ss", "ff"), at="ss",
                                   workers=1)
    assert result.returncode != 0
    assert "tt npg_dly_1 capacitance: - grid points" in result.stdout and "ss npg_dly_1 A_X_rise: FAILED" in result.stdout
    assert written == []


def test_job_past_its_time_limit_leaves_no_liberty(tmp_path, fake):
    result, written = characterise(tmp_path, ngspice=fake, fault="sleep", timeout=1)
    assert result.returncode != 0
    assert "past its limit of 1.0 s" in result.stdout
    assert written == []


def test_missing_netlist_leaves_no_liberty(tmp_path):
    result, written = characterise(tmp_path, netlists=tmp_path / "nothing")
    assert result.returncode != 0
    assert "npg_dly_1.spice is missing" in result.stderr
    assert written == []


def test_netlist_with_other_ports_leaves_no_liberty(tmp_path):
    folder = tmp_path / "swapped"
    folder.mkdir()
    text = (CASES / "npg_dly_1.spice").read_text().replace(".subckt npg_dly_1 A X VDD VSS", ".subckt npg_dly_1 X A VDD VSS")
    (folder / "npg_dly_1.spice").write_text(text)
    result, written = characterise(tmp_path, netlists=folder)
    assert result.returncode != 0
    assert "has ports X A VDD VSS" in result.stderr
    assert written == []


def test_unknown_corner_is_refused(tmp_path):
    result, _ = characterise(tmp_path, corners=("nokit",))
    assert result.returncode != 0
    assert "invalid choice: 'nokit'" in result.stderr


def test_ngspice_error_on_a_made_up_kit_leaves_no_liberty(tmp_path):
    result, written = characterise(tmp_path, netlists=CASES / "nokit")
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout
    assert written == []


def test_failed_measure_leaves_no_liberty(tmp_path):
    result, written = characterise(tmp_path, netlists=CASES / "inverting")
    assert result.returncode != 0
    assert "Error: measure  delay" in result.stdout
    assert written == []


def test_fake_ngspice_gives_domino_liberty_and_limits(tmp_path, fake):
    result, written = characterise(tmp_path, ngspice=fake, cells=("npg_dly_1", "npg_or8_1"))
    assert result.returncode == 0
    assert [path.name for path in written] == ["feedforward_domino_tt.lib", "npg_or8_1.limits.json"]
    text = written[0].read_text()
    assert "cell (npg_dly_1)" in text and "cell (npg_or8_1)" in text
    assert "timing_type : setup_rising;" in text and "timing_type : min_pulse_width;" in text
    assert json.loads(written[1].read_text())["hold_limit"] == pytest.approx(0.12)

    # the counts come from the searches' own output, seven transients a point
    assert "tt npg_or8_1: 340 grid points, 112 searches in 784 transients, 12 other transients" in result.stdout
    assert "tt npg_or8_1 A0_Z_rise: 20 grid points" in result.stdout


def test_unresolved_search_leaves_no_liberty_and_no_limits(tmp_path, fake):
    result, written = characterise(tmp_path, ngspice=fake, fault="unresolved", cells=("npg_dly_1", "npg_or8_1"))
    assert result.returncode != 0
    assert "did not resolve its limit: p1_1 after 24 transients" in result.stdout + result.stderr
    assert written == []


def test_data_arcs_wait_for_their_setup(tmp_path, fake):
    result, _ = characterise(tmp_path, ngspice=fake, cells=("npg_or8_1",), workers=1)
    assert result.returncode == 0
    done = [line.split(":")[0].split()[-1] for line in result.stdout.splitlines() if line.startswith("[")]
    assert done.index("setup_rise_A3") < done.index("A3_Z_rise")
    assert max(done.index(f"CLK_Z_A{number}") for number in range(8)) < done.index("hold")
