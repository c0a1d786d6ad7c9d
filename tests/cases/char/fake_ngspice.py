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

# answer every echo in the deck, tracking the input level for the leakage states
lines, level = [], 0.0
for line in deck:
    altered = re.match(r"alter vin_\w+ dc = (\S+)", line)
    if altered:
        level = float(altered[1])
    echoed = re.match(r'echo "@value (\S+) (\S+) \$&\S+"', line)
    if echoed:
        key, name = echoed.groups()
        value = {"delay": 1.2e-10, "lower": 1.0e-10 if edge == "rise" else 1.3e-10,
                 "upper": 1.3e-10 if edge == "rise" else 1.0e-10, "charge": -1.5e-14, "current": -1.0e-10,
                 "final": vdd if edge == "rise" else 0.0, "power": 1.5e-10, "out_x": level}[name]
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
elif fault == "sleep":
    time.sleep(30)

print("\n".join(lines))
sys.exit(1 if fault == "exit" else 0)
