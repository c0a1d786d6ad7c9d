"""Single cases of the constraint bench against plain ngspice transients"""

import re
from pathlib import Path

import pytest

from benches import constraints
from char.ngspice import launch

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/npg_or8_1.spice"
VDD = 1.2
SLEW = 80e-12  # s, on every input and on CLK
LOW = 250e-12  # s of CLK low before the judged evaluation


def header(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n")
    return path


def bench(case, folder):
    """The score of a case of the bench, in V."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make first"
    return constraints.run_case(case, header(folder), NETLIST, VDD, folder)


def plain(folder, inputs, low, slew=SLEW):
    """(highest Z from the second CLK rise on, with Z at that edge, and lowest Z over the last 0.5 ns of the second
    evaluation) in V, from a deck written without the bench. CLK rises at 1 ns, falls 1 ns later and rises again
    low (s) after that, 50% to 50%. inputs gives each input's level (0 or 1), or the time (s) of its fall from high,
    50% from the second rise at 50%."""
    ramp = slew / 0.6
    first, fall = 1e-9, 2e-9
    again = fall + low
    end = again + 1.5e-9
    edges = " ".join(f"{at - ramp / 2:.6g} {a:g} {at + ramp / 2:.6g} {b:g}"
                     for at, a, b in ((first, 0, VDD), (fall, VDD, 0), (again, 0, VDD)))
    sources = []
    for index in range(8):
        name, level = f"a{index}", inputs[index]
        if isinstance(level, int):
            sources.append(f"v{name} {name} 0 {VDD * level:g}")
        else:
            at, edge = again + level, SLEW / 0.6
            sources.append(f"v{name} {name} 0 pwl(0 {VDD:g} {at - edge / 2:.6g} {VDD:g} {at + edge / 2:.6g} 0 10 0)")
    deck = "\n".join(["* npg_or8_1 after an evaluation, one transient", ".lib cornerMOSlv.lib mos_tt",
                      f'.include "{NETLIST}"', ".temp 25", ".option method=gear reltol=1e-5 chgtol=1e-16",
                      f"vdd vdd 0 {VDD:g}", "vss vss 0 0", *sources, f"vclk clk 0 pwl(0 0 {edges} 10 {VDD:g})",
                      "cz z 0 1f", "x1 a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss npg_or8_1", ".control", "set num_threads=1",
                      f"tran 2p {end:.6g}", f"meas tran top max v(z) from={again:.6g} to={end:.6g}",
                      f"meas tran edge find v(z) at={again:.6g}", f"meas tran bottom min v(z) from={end - 0.5e-9:.6g} "
                      f"to={end:.6g}", 'echo "@plain $&top $&edge $&bottom"', ".endc", ".end"])
    text, code, _ = launch(deck, folder)
    found = re.findall(r"(?m)^@plain (\S+) (\S+) (\S+)$", text)
    assert code == 0 and len(found) == 1, text[-800:]
    top, edge, bottom = (float(value) for value in found[0])
    return max(top, edge), bottom


@pytest.mark.parametrize("setup", [200e-12, -52e-12], ids=["clean", "near_the_limit"])
def test_a_fall_trial_at_a_fixed_shift_matches_a_plain_transient(tmp_path, setup):
    # a fall 52 ps after CLK lifts Z to about a fifth of VDD at tt, clear of both rails, where a factor of two would
    # show; the highest Z climbs steeply there, so the two runs are held to 30%
    sources, fall = constraints.after_evaluation(SLEW, SLEW, LOW, VDD)
    case = constraints.Case("together", -setup, sources, fall + LOW + constraints.REACH + constraints.HIGH_PHASE,
                            constraints.highest_z_after(fall, VDD))
    found = bench(case, tmp_path / "bench")
    highest, _ = plain(tmp_path / "plain", [-setup] * 8, LOW)
    print(f"fall at {-setup * 1e12:g} ps from CLK: highest Z {found:.4f} V in the bench, {highest:.4f} V in the plain run")
    assert found == pytest.approx(highest, rel=0.3, abs=0.01)


@pytest.mark.parametrize("low", [LOW, 70e-12], ids=["evaluates", "too_short"])
def test_the_evaluation_after_a_low_phase_matches_a_plain_transient(tmp_path, low):
    # with a 20 ps CLK, a 70 ps low phase ends before P has fallen at tt
    found = bench(constraints.low_evaluate(20e-12, low, VDD), tmp_path / "bench")
    _, lowest = plain(tmp_path / "plain", [1] + [0] * 7, low, 20e-12)
    print(f"low phase {low * 1e12:g} ps: lowest Z {found:.4f} V in the bench, {lowest:.4f} V in the plain run")
    assert found == pytest.approx(lowest, abs=0.02)
