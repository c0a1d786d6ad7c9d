"""npg_or8_1 sizing runs on the schematic"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from benches import constraints  # noqa: E402
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}

# Widths tried, in um, against the committed schematic; each row changes only what it names
VARIANTS = [
    ("inputs 0.5, footer 0.9, Mn2 0.9, output 0.74/1.12", {"MA": 0.5, "MF": 0.9, "MN2": 0.9, "MZN": 0.74, "MZP": 1.12}),
    ("inputs 0.8, footer 1.6, Mn2 0.9, output 0.74/1.12", {"MN2": 0.9, "MZN": 0.74, "MZP": 1.12}),
    ("inputs 0.8, footer 1.6, Mn2 1.2, output 0.9/1.36 (as drawn)", {}),
    ("as drawn with Mpc and Mc at 1.0", {"MPC": 1.0, "MC": 1.0}),
]


# Keepers of F tried for the CLK low width at 1.08 V, against the committed schematic
KEEPERS = [
    ("Mp2 0.30, NK to VSS", {"MP2": 0.30, "unclocked": True}),
    ("Mp2 0.90, NK to VSS", {"unclocked": True}),
    ("Mp2 0.90, NK through MNC (as drawn)", {}),
]
TEMPERATURES = (-40, 25, 125)
CLOCK_SLEWS = (20e-12, 80e-12)  # s; at 0.4 ns the clock's own edge sets the low width


def netlist(widths):
    """The schematic as ngspice reads the kit's devices, with some widths replaced. With "unclocked", NK goes to VSS
    directly and MNC is left out."""
    lines = []
    for line in (HERE / "npg_or8_1.spice").read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        key = "MA" if re.fullmatch(r"MA\d", name) else name
        if widths.get("unclocked") and name == "MNC":
            continue
        if widths.get("unclocked") and name == "MNK":
            line = line.replace("MNK NKC ", "MNK F ")
        if key in widths:
            line = re.sub(r"\bw=\S+", f"w={widths[key]}u", line)
        lines.append("X" + line if line.startswith("M") else line)
    return "\n".join(lines)


def low_width(folder, label, widths, temperature, slew):
    """The shortest CLK low phase in ps at ss, 1.08 V, after an evaluation with every input high, by the search of
    the constraint bench."""
    models, vdd, _ = CORNERS["ss"]
    case = folder / f"{KEEPERS.index((label, widths))}_{temperature}"
    case.mkdir(parents=True, exist_ok=True)
    (case / "header.spice").write_text(f".lib cornerMOSlv.lib {models}\n.temp {temperature}\n.param vdd={vdd}\n"
                                       ".option method=gear reltol=1e-4 chgtol=1e-16\n")
    (case / "cell.spice").write_text(netlist(widths) + "\n")
    search = constraints.low_width(slew, 1e-9, vdd)
    limit, _, _ = constraints.run(search, case / "header.spice", case / "cell.spice", vdd, case)
    return limit * 1e12


def deck(corner, widths, load):
    models, vdd, temp = CORNERS[corner]
    return f"""* npg_or8_1 sizing, A0 set up, CLK slew 60 ps
.lib cornerMOSlv.lib {models}
.temp {temp}
.option method=gear reltol=1e-4
{netlist(widths)}
vdd vdd 0 {vdd}
vss vss 0 0
xdut a0 0 0 0 0 0 0 0 clk z vdd vss npg_or8_1
va a0 0 pwl(0 0 0.5n 0 0.6n {vdd})
vclk clk 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
cz z 0 {load}
.tran 1p 6n
.meas tran clk_to_z trig v(clk) val={vdd / 2} rise=1 targ v(z) val={vdd / 2} rise=1
.meas tran u_peak max v(xdut.u) from=1n to=3n
.meas tran u_width trig v(xdut.u) val={vdd / 2} rise=1 targ v(xdut.u) val={vdd / 2} fall=1
.end
"""


def run(corner, widths, load, folder):
    (folder / "deck.sp").write_text(deck(corner, widths, load))
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=600)
    found = dict(re.findall(r"(?m)^(clk_to_z|u_peak|u_width)\s*=\s*(\S+)", result.stdout))
    if result.returncode or len(found) != 3:
        sys.exit(f"sizing: the {corner} run failed; see {folder / 'deck.sp'}")
    return {name: float(value) for name, value in found.items()}


def main():
    init = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not init.is_file():
        sys.exit("sizing: PDK_ROOT must name the folder that holds ihp-sg13g2")
    print("| widths | corner | CLK to Z, 5 fF | CLK to Z, 0.1 pF | U peak | U width |")
    print("| --- | --- | --- | --- | --- | --- |")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(init, folder / ".spiceinit")
        for label, widths in VARIANTS:
            for corner in CORNERS:
                light, heavy = (run(corner, widths, load, folder) for load in ("5f", "100f"))
                print(f"| {label} | {corner} | {light['clk_to_z'] * 1e12:.0f} ps | {heavy['clk_to_z'] * 1e12:.0f} ps "
                      f"| {heavy['u_peak']:.2f} V | {heavy['u_width'] * 1e12:.0f} ps |", flush=True)

        # Search the low width of each keeper of F at ss, 1.08 V, over temperature
        print()
        print("| keeper of F | CLK slew | " + " | ".join(f"{temperature} C" for temperature in TEMPERATURES) + " |")
        print("| --- | --- |" + " --- |" * len(TEMPERATURES))
        jobs = [(label, widths, temperature, slew) for label, widths in KEEPERS for slew in CLOCK_SLEWS
                for temperature in TEMPERATURES]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            found = list(pool.map(lambda job: low_width(folder / "low", *job), jobs))
        for row in range(0, len(jobs), len(TEMPERATURES)):
            label, _, _, slew = jobs[row]
            print(f"| {label} | {slew * 1e12:.0f} ps | "
                  + " | ".join(f"{value:.0f} ps" for value in found[row:row + len(TEMPERATURES)]) + " |", flush=True)


if __name__ == "__main__":
    main()
