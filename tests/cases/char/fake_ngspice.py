"""Stand-in for ngspice in the characteriser tests"""

import os
import re
import sys
import time

# pick the fault and the corner it strikes (every corner when none is named)
fault = os.environ.get("FAKE_NGSPICE_FAULT", "none")
deck = open(sys.argv[-1]).read().splitlines()
corner = os.environ.get("FAKE_NGSPICE_CORNER")
if corner and f"mos_{corner}" not in deck[1].split():
    fault = "none"
vdd = float(re.search(r"(?m)^vvdd vdd 0 (\S+)", "\n".join(deck))[1])
edge = "rise" if " rise " in deck[0] else "fall"

# give a domino search a limit that suits its kind, in seconds
title = deck[0]
if " hold " in title:
    limit = 1.2e-10
elif " low phase " in title:
    limit = 2.5e-10
elif " setup fall " in title:
    limit = 6.0e-11
else:
    limit = 1.5e-11

# answer every echo in the deck, tracking the input levels for the leakage states
lines, level, levels = [], 0.0, {}
for line in deck:
    line = line.strip()
    altered = re.match(r"alter vin_\w+ dc = (\S+)", line)
    if altered:
        level = float(altered[1])
    wave = re.match(r"alter @vin_(\w+)\[pwl\] = \[ (.*) \]", line)
    if wave:
        levels[wave[1]] = float(wave[2].split()[-1])
    echoed = re.match(r'echo "@value (\S+) (\S+) \$&\S+"', line)
    if echoed:
        key, name = echoed.groups()
        high = levels.get("clk", 0) > vdd / 2 and any(volts > vdd / 2 for pin, volts in levels.items() if pin != "clk")
        value = {"delay": 1.2e-10, "lower": 1.0e-10 if edge == "rise" else 1.3e-10,
                 "upper": 1.3e-10 if edge == "rise" else 1.0e-10, "charge": -1.5e-14, "current": -1.0e-10,
                 "final": vdd if edge == "rise" or "at setup" in title else 0.0, "power": 1.5e-10, "out_x": level,
                 "rise_delay": 1.5e-10, "rise_lower": 2.0e-10, "rise_upper": 2.3e-10, "rise_high": 9.0e-10,
                 "rise_charge": -2.0e-14, "rise_current": -1.0e-11, "rise_final": vdd,
                 "fall_delay": 2.0e-10, "fall_lower": 3.3e-9, "fall_upper": 3.2e-9, "fall_charge": -1.0e-14,
                 "fall_current": -1.0e-11, "fall_final": 0.0,
                 "limit": limit, "count": 7, "supply": -4.0e-10, "out": vdd if high else 0.0}.get(name)
        if value is None and name.startswith("in_"):
            value = 1.0e-13
        lines.append(f"@value {key} {name} {value:g}")
    elif line.startswith('echo "@done"'):
        lines.append("@done")

# spoil the answer
if fault == "error":
    lines.insert(3, "Error: unknown subckt: xdut a x vdd vss npg_dly_1")
elif fault == "failed":
    lines = [" meas tran delay trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1 failed!" if line.startswith("@value p1_1 delay")
             else line for line in lines]
elif fault == "garbled":
    lines = [line.replace("e-10", "e-1O") if line.startswith("@value p0_0 delay") else line for line in lines]
elif fault == "missing":
    lines = [line for line in lines if not line.startswith("@value p2_3 ")]
elif fault == "unresolved" and " setup " in title:
    at = next(number for number, line in enumerate(lines) if line.startswith("@value p1_1 limit"))
    lines = lines[:at] + ["@unresolved p1_1 after 24 transients between -1.2E-09 and -1.1E-09"]
elif fault == "sleep":
    time.sleep(30)

print("\n".join(lines))
sys.exit(1 if fault == "exit" else 0)
