"""dlyhf4_1 middle-stage sizing on the schematic"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char.corners import CORNERS  # noqa: E402
from char.ngspice import FATAL, SimulationError, launch, subckt_ports  # noqa: E402

NODES = ("A", "n1", "n2", "n3", "X")
PORTS = ("A", "X", "VDD", "VSS")
POLY_SPACE = 0.18  # um, Gat.b, between two gates of a stack
SLEW = 60e-12  # s, 20 to 80%
LOADS = (4e-15, 100e-15)  # F on X, the bench load and the max_capacitance
EDGES = {"rise": 1e-9, "fall": 5e-9}  # s, where each edge of A begins
STOP = 9e-9  # s
QUIET = (0.5e-9, 0.9e-9)  # s, where the leakage current is averaged
WINDOWS = {"rise": (0.9e-9, 4.9e-9), "fall": (4.9e-9, 8.9e-9)}  # s, where the charge of each edge of X is taken
KIT = "sg13g2_dlygate4sd3_1"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MEASURES = ("rise_delay", "fall_delay", "rise_slew", "fall_slew", "leak", "rise_charge", "fall_charge")
FIGURE = re.compile(rf"^({'|'.join(MEASURES)})\s*=\s*(\S+)")
OUT = Path(__file__).resolve().parent / "sizing.md"


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    n_width: float  # um
    p_width: float  # um
    length: float  # um, of each device
    count: int = 1  # devices in series per side

    @property
    def kind(self):
        return "single" if self.count == 1 else f"stack of {self.count}"

    @property
    def span(self):
        return self.count * self.length + (self.count - 1) * POLY_SPACE

    @property
    def gate_area(self):
        return self.count * (self.n_width + self.p_width) * self.length


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str  # run folder
    label: str  # in the page
    middle: tuple = ()  # stages 2 and 3; none for the kit cell, which runs from its own netlist

    @property
    def kit(self):
        return not self.middle


@dataclasses.dataclass(frozen=True)
class Figures:
    rise: float  # ps
    fall: float  # ps
    rise_slew: float  # ps
    fall_slew: float  # ps
    rise_energy: float  # fJ
    fall_energy: float  # fJ

    @property
    def slower(self):
        return max(self.rise, self.fall)

    @property
    def ratio(self):
        return self.rise / self.fall


FIRST = Stage(0.42, 0.42, 0.13)
LAST = Stage(0.74, 1.12, 0.13)
EARLIER_WIDTHS = ((0.36, 1.00), (0.42, 1.00))  # um, NMOS and PMOS of stages 2 and 3 before the resize


def earlier(count, length):
    name = f"{'single' if count == 1 else f'stack{count}'}_l{length:g}"
    stages = tuple(Stage(n_width, p_width, length, count) for n_width, p_width in EARLIER_WIDTHS)
    return Variant(name, f"{stages[0].kind} at {length:.2f} um", stages)


SWEEP = tuple(earlier(1, length) for length in (0.6, 0.7, 0.8, 1.0)) + tuple(
    earlier(2, length) for length in (0.25, 0.30, 0.35))
EARLIER = dataclasses.replace(earlier(1, 0.8), label="earlier sizes")
NARROW = Variant("narrow_l0.8", "earlier lengths, narrow", (Stage(0.15, 0.40, 0.8), Stage(0.15, 0.40, 0.8)))
DRAWN = Variant("drawn", "dlyhf4_1 as drawn", (Stage(0.16, 0.50, 1.00), Stage(0.30, 0.70, 0.40)))
KIT_CELL = Variant(KIT, KIT)


# Netlists

def chain(variant):
    """The four stages as a subcircuit with the ports and node names of dlyhf4_1."""
    lines = [f".subckt chain {' '.join(PORTS)}"]
    for number, stage in enumerate((FIRST, *variant.middle, LAST), 1):
        into, out = NODES[number - 1], NODES[number]

        # stack each side in series from its rail to the stage output
        for side, rail, model, width in (("n", "VSS", "sg13_lv_nmos", stage.n_width),
                                         ("p", "VDD", "sg13_lv_pmos", stage.p_width)):
            inner = [rail] + [f"{out}_{side}{index}" for index in range(1, stage.count)] + [out]
            for index in range(stage.count):
                lines.append(f"X{side}{number}_{index + 1} {inner[index + 1]} {into} {inner[index]} {rail} {model} "
                             f"w={width:g}u l={stage.length:g}u")
    lines.append(".ends chain")
    return lines


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the netlist of the kit cell cannot be found")
    return Path(root, KIT_NETLIST)


def cell(variant):
    """Lines that place the cell under test as Xdut between A, X, VDD and VSS."""
    if not variant.kit:
        if len(variant.middle) != 2:
            raise SizingError(f"{variant.name} has {len(variant.middle)} middle stages, not two")
        return [*chain(variant), f"Xdut {' '.join(PORTS)} chain"]

    # connect the kit cell by the names of its ports, whose order differs from that of dlyhf4_1
    netlist = kit_netlist()
    ports = subckt_ports(netlist, KIT)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise SizingError(f"{KIT} in {netlist} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return [f'.include "{netlist}"', f"Xdut {' '.join(port.upper() for port in ports)} {KIT}"]


def deck(variant, corner, load):
    """A deck that measures both A-to-X delays, both X transitions and the supply charge of each edge."""
    vdd = corner.vdd
    ramp = SLEW / 0.6
    rise, fall = EDGES["rise"], EDGES["fall"]
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    return "\n".join([
        f"* dlyhf4_1 sizing, {variant.label} at {corner.name} into {load * 1e15:g} fF",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
        *cell(variant),
        f"Vdd VDD 0 {vdd:g}",
        "Vss VSS 0 0",
        f"Va A 0 pwl(0 0 {rise:.6g} 0 {rise + ramp:.6g} {vdd:g} {fall:.6g} {vdd:g} {fall + ramp:.6g} 0)",
        f"Cload X 0 {load:g}",

        # The kit's .spiceinit leaves ngspice at two model threads whatever OMP_NUM_THREADS says, and two threads
        # per run slow a full pool many times over. The run is started from .control, after num_threads is set.
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP:.6g} 0 1p",
        f"meas tran rise_delay trig v(A) val={half:g} rise=1 targ v(X) val={half:g} rise=1",
        f"meas tran fall_delay trig v(A) val={half:g} fall=1 targ v(X) val={half:g} fall=1",
        f"meas tran rise_slew trig v(X) val={low:g} rise=1 targ v(X) val={high:g} rise=1",
        f"meas tran fall_slew trig v(X) val={high:g} fall=1 targ v(X) val={low:g} fall=1",
        f"meas tran leak avg i(Vdd) from={QUIET[0]:.6g} to={QUIET[1]:.6g}",
        *(f"meas tran {edge}_charge integ i(Vdd) from={begin:.6g} to={end:.6g}"
          for edge, (begin, end) in WINDOWS.items()),
        "quit",
        ".endc",
        ".end"]) + "\n"


# Runs

def read_figures(text, vdd, load):
    """Delays and transitions in ps and the internal energy of each edge of X in fJ, from the output of one run."""
    for line in text.splitlines():
        if FATAL.search(line):
            raise SizingError(f"ngspice said {line.strip()!r}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SizingError(f"cannot read the line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"the line {line.strip()!r} holds no number")
        if match[1] in found:
            raise SizingError(f"{match[1]} is printed twice")
        found[match[1]] = value
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise SizingError(f"no {' or '.join(missing)} in the output")
    for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew"):
        if found[name] <= 0:
            raise SizingError(f"{name} is {found[name]:g} s, which is no time")

    # take the leakage off each window, and the charge that stays on the load off the rising edge of X
    energies = {}
    for edge, (begin, end) in WINDOWS.items():
        charge = -found[f"{edge}_charge"] + found["leak"] * (end - begin)
        energy = vdd * charge - (load * vdd ** 2 if edge == "rise" else 0.0)
        if energy <= 0:
            raise SizingError(f"the {edge} of X draws {energy * 1e15:.3g} fJ, so its window holds no edge")
        energies[edge] = energy * 1e15
    return Figures(found["rise_delay"] * 1e12, found["fall_delay"] * 1e12, found["rise_slew"] * 1e12,
                   found["fall_slew"] * 1e12, energies["rise"], energies["fall"])


def simulate(variant, corner, load, folder):
    text, code, _ = launch(deck(variant, corner, load), folder)
    if code:
        raise SizingError(f"ngspice exited with {code} in {folder}")
    try:
        return read_figures(text, corner.vdd, load)
    except SizingError as error:
        raise SizingError(f"{error} (see {Path(folder, 'ngspice.log')})") from None


def plan():
    """(variant, corner name, load) of every run, each once."""
    runs = [(variant, "tt", LOADS[0]) for variant in (*SWEEP, NARROW)]
    runs += [(variant, corner, load) for variant in (DRAWN, KIT_CELL) for corner in CORNERS for load in LOADS]
    return runs


def sweep(work, workers, runs):
    """{(variant name, corner name, load): Figures} of every run."""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for variant, corner, load in runs:
            folder = Path(work, f"{variant.name}_{corner}_{load * 1e15:g}fF")
            jobs[pool.submit(simulate, variant, CORNERS[corner], load, folder)] = variant, corner, load
        for job in concurrent.futures.as_completed(jobs):
            variant, corner, load = jobs[job]
            found = results[variant.name, corner, load] = job.result()
            print(f"sizing: {variant.label} at {corner} into {load * 1e15:g} fF: rise {found.rise:.1f} ps, "
                  f"fall {found.fall:.1f} ps, {found.rise_energy:.1f} and {found.fall_energy:.1f} fJ", flush=True)
    return results


# Report

def less(new, old):
    """'12.3% less' or '4.5% more' of new against old."""
    change = 100 * (new / old - 1)
    return f"{abs(change):.1f}% {'less' if change < 0 else 'more'}"


def longer(new, old):
    change = 100 * (new / old - 1)
    return f"{abs(change):.1f}% {'shorter' if change < 0 else 'longer'}"


def per_span(results, variant):
    return results[variant.name, "tt", LOADS[0]].slower / variant.middle[0].span


def single_at(results, span):
    """Slower delay of a single device of the given span, linear between the two nearest swept lengths."""
    singles = sorted((variant.middle[0].span, results[variant.name, "tt", LOADS[0]].slower) for variant in SWEEP
                     if variant.middle[0].count == 1)
    for (low, below), (high, above) in zip(singles, singles[1:]):
        if low <= span <= high:
            return below + (above - below) * (span - low) / (high - low)
    return None


def sizes(stage):
    return f"{stage.n_width:.2f} / {stage.p_width:.2f} / {stage.length:.2f}"


def design():
    lines = ["# dlyhf4_1 sizing", "",
             "dlyhf4_1 is a hold-fix delay of four inverters in a row, so X = A. Stages 1 and 4 have the kit's minimum "
             "length, and the two middle stages set the delay. The cell is judged by its delay per area at a sharp "
             f"output edge, and it must draw no more energy per edge than {KIT}.", "",
             "| stage | NMOS W / L (um) | PMOS W / L (um) |", "| --- | --- | --- |"]
    for number, stage in enumerate((FIRST, *DRAWN.middle, LAST), 1):
        lines.append(f"| {number} | {stage.n_width:.2f} / {stage.length:.2f} | {stage.p_width:.2f} / "
                     f"{stage.length:.2f} |")
    lines += ["",
              "The delay of a long stage goes as its L over its W times the gate area of the stage that it drives. "
              "Stage 2 is therefore long and narrow and drives the small gate of stage 3, which draws little charge. "
              "Stage 3 is short, so that the edge into stage 4 stays sharp.", "",
              "This page is generated by cells/dlyhf4_1/sizing.py from ngspice runs, and must not be edited, because "
              "the script writes over it.", "",
              "## Bench", "",
              f"Every run drives A with a {SLEW * 1e12:.0f} ps (20 to 80%) edge that rises at "
              f"{EDGES['rise'] * 1e9:g} ns and falls at {EDGES['fall'] * 1e9:g} ns, and loads X with one capacitor. "
              "Delays run from 50% of A to 50% of X, and the transition of X runs from 20% to 80% of its swing.", "",
              "The internal energy of an edge of X is VDD times the charge drawn from the VDD source in the window "
              f"of that edge ({WINDOWS['rise'][0] * 1e9:g} to {WINDOWS['rise'][1] * 1e9:g} ns for the rising edge, "
              f"{WINDOWS['fall'][0] * 1e9:g} to {WINDOWS['fall'][1] * 1e9:g} ns for the falling edge), less the "
              "leakage over the same window. The leakage current is the supply current averaged from "
              f"{QUIET[0] * 1e9:g} to {QUIET[1] * 1e9:g} ns, before the first edge. The rising edge also loses "
              "C_load VDD², which is the energy that the supply spends on charging the load. The charge drawn from "
              "the source of A is not counted.", ""]
    return lines


def stacks(results):
    lines = ["## Stacks and single devices", "",
             "These runs keep the middle-stage widths of the earlier cell (stage 2 NMOS "
             f"{EARLIER_WIDTHS[0][0]:.2f} um and PMOS {EARLIER_WIDTHS[0][1]:.2f} um, stage 3 NMOS "
             f"{EARLIER_WIDTHS[1][0]:.2f} um and PMOS {EARLIER_WIDTHS[1][1]:.2f} um) at tt into "
             f"{LOADS[0] * 1e15:g} fF. Both middle stages are either one device of length L per side or a stack of "
             "two devices of length L in series from the rail, with every gate on the stage input. The span is the "
             f"poly span of one middle stage, which includes the {POLY_SPACE:.2f} um gate space (Gat.b) inside a "
             "stack.", "",
             "| kind | L (um) | span (um) | rise (ps) | fall (ps) | slower edge per span (ps/um) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for variant in SWEEP:
        stage, found = variant.middle[0], results[variant.name, "tt", LOADS[0]]
        mark = " (earlier cell)" if variant.name == EARLIER.name else ""
        lines.append(f"| {stage.kind}{mark} | {stage.length:.2f} | {stage.span:.2f} | {found.rise:.1f} | "
                     f"{found.fall:.1f} | {per_span(results, variant):.0f} |")
    lines.append("")

    # compare the two kinds
    singles = [per_span(results, variant) for variant in SWEEP if variant.middle[0].count == 1]
    stacked = [per_span(results, variant) for variant in SWEEP if variant.middle[0].count > 1]
    best = max(SWEEP, key=lambda variant: per_span(results, variant))
    if min(singles) > max(stacked):
        verdict = "so every single device gives more delay per span than every stack"
    elif min(stacked) > max(singles):
        verdict = "so every stack gives more delay per span than every single device"
    else:
        verdict = "so the two kinds overlap"
    summary = (f"The single devices give {min(singles):.0f} to {max(singles):.0f} ps per um of span and the stacks of "
               f"two give {min(stacked):.0f} to {max(stacked):.0f} ps/um, {verdict}. The most delay per span comes "
               f"from the {'single device' if best.middle[0].count == 1 else best.middle[0].kind} at "
               f"L = {best.middle[0].length:.2f} um.")
    gaps = []
    for variant in SWEEP:
        single = single_at(results, variant.middle[0].span) if variant.middle[0].count > 1 else None
        if single is not None:
            gaps.append((100 * (results[variant.name, "tt", LOADS[0]].slower / single - 1), variant))
    if gaps:
        low, high = min(gap for gap, _ in gaps), max(gap for gap, _ in gaps)
        spans = ", ".join(f"{variant.middle[0].span:.2f}" for _, variant in gaps)
        if high < 0:
            change = f"{-high:.1f}% to {-low:.1f}% shorter than"
        elif low > 0:
            change = f"{low:.1f}% to {high:.1f}% longer than"
        else:
            change = f"between {low:+.1f}% and {high:+.1f}% from"
        summary += (f" At the spans of the stacks ({spans} um), the slower edge of a stack is {change} that of a "
                    "single device of the same span, interpolated linearly between the swept lengths.")
    return lines + [summary, ""]


def widths(results):
    lines = ["## Width and length of the middle stages", "",
             f"These runs are at tt into {LOADS[0] * 1e15:g} fF. The earlier sizes are those of the cell before the "
             "resize. The narrow variant keeps their lengths with narrower devices, and the drawn sizes are those "
             "of dlyhf4_1.spice. Each entry gives NMOS W, PMOS W and L in um. The gate area is that of both middle "
             "stages.", "",
             "| variant | stage 2 | stage 3 | gate area (um²) |", "| --- | --- | --- | --- |"]
    for variant in (EARLIER, NARROW, DRAWN):
        lines.append(f"| {variant.label} | {sizes(variant.middle[0])} | {sizes(variant.middle[1])} | "
                     f"{sum(stage.gate_area for stage in variant.middle):.2f} |")
    lines += ["", f"{KIT} is run from the kit's schematic netlist with the same bench and the same energy measure.", "",
              "| cell | rise (ps) | fall (ps) | rise transition (ps) | fall transition (ps) | rise energy (fJ) | "
              "fall energy (fJ) |", "| --- | --- | --- | --- | --- | --- | --- |"]
    found = {variant.name: results[variant.name, "tt", LOADS[0]] for variant in (EARLIER, NARROW, DRAWN, KIT_CELL)}
    for variant in (EARLIER, NARROW, DRAWN, KIT_CELL):
        row = found[variant.name]
        lines.append(f"| {variant.label} | {row.rise:.1f} | {row.fall:.1f} | {row.rise_slew:.1f} | "
                     f"{row.fall_slew:.1f} | {row.rise_energy:.1f} | {row.fall_energy:.1f} |")
    lines.append("")

    # compare the variants with each other and with the kit cell
    old, narrow, new, kit = (found[variant.name] for variant in (EARLIER, NARROW, DRAWN, KIT_CELL))
    slews = [max(row.rise_slew, row.fall_slew) for row in (narrow, old, new)]
    lines += [f"The drawn sizes draw {less(new.rise_energy, old.rise_energy)} energy than the earlier sizes on the "
              f"rising edge of X and {less(new.fall_energy, old.fall_energy)} on the falling edge, and their slower "
              f"edge is {longer(new.slower, old.slower)} ({new.slower:.1f} ps against {old.slower:.1f} ps). The "
              f"narrow variant draws {less(narrow.rise_energy, old.rise_energy)} energy than the earlier sizes on "
              f"the rising edge and {less(narrow.fall_energy, old.fall_energy)} on the falling edge, with a slower "
              f"edge {longer(narrow.slower, old.slower)}. Its slower output transition is {slews[0]:.1f} ps, "
              f"against {slews[1]:.1f} ps for the earlier sizes and {slews[2]:.1f} ps for the drawn sizes.", "",
              f"Against {KIT}, the drawn sizes draw {less(new.rise_energy, kit.rise_energy)} energy on the rising "
              f"edge of X and {less(new.fall_energy, kit.fall_energy)} on the falling edge, and their slower edge is "
              f"{new.slower / kit.slower:.2f} times as long.", ""]
    return lines


def corners(results):
    listing = ", ".join(f"{corner.name} ({corner.models}, {corner.vdd:.2f} V, {corner.temp:g} C)"
                        for corner in CORNERS.values())
    lines = ["## Corners and loads", "",
             f"The drawn sizes and {KIT} are run at every corner, {listing}, into {LOADS[0] * 1e15:g} fF and into "
             f"the {LOADS[1] * 1e15:g} fF max_capacitance of X.", "",
             "| cell | corner | load (fF) | rise (ps) | fall (ps) | rise / fall | rise transition (ps) | "
             "fall transition (ps) | rise energy (fJ) | fall energy (fJ) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for load in LOADS:
        for corner in CORNERS:
            for variant in (DRAWN, KIT_CELL):
                row = results[variant.name, corner, load]
                lines.append(f"| {variant.label} | {corner} | {load * 1e15:g} | {row.rise:.1f} | {row.fall:.1f} | "
                             f"{row.ratio:.3f} | {row.rise_slew:.1f} | {row.fall_slew:.1f} | {row.rise_energy:.1f} | "
                             f"{row.fall_energy:.1f} |")
    lines.append("")

    # judge the energy of every edge against the kit cell
    above, margins = [], []
    for load in LOADS:
        for corner in CORNERS:
            new, kit = results[DRAWN.name, corner, load], results[KIT_CELL.name, corner, load]
            for edge in ("rise", "fall"):
                ours, theirs = getattr(new, f"{edge}_energy"), getattr(kit, f"{edge}_energy")
                margins.append(100 * (1 - ours / theirs))
                if ours > theirs:
                    above.append(f"the {'rising' if edge == 'rise' else 'falling'} edge at {corner} into "
                                 f"{load * 1e15:g} fF ({ours:.1f} fJ against {theirs:.1f} fJ)")
    if above:
        verdict = (f"The drawn sizes draw more internal energy than {KIT} on {len(above)} of the {len(margins)} edges: "
                   f"{', '.join(above)}.")
    else:
        verdict = (f"The drawn sizes draw no more internal energy than {KIT} on every edge at every corner and both "
                   f"loads, between {min(margins):.1f}% and {max(margins):.1f}% less.")
    ratios = {load: [results[DRAWN.name, corner, load].ratio for corner in CORNERS] for load in LOADS}
    against = [results[DRAWN.name, corner, load].slower / results[KIT_CELL.name, corner, load].slower
               for corner in CORNERS for load in LOADS]
    lines += [verdict + " The rise-over-fall ratio of the drawn sizes lies between "
              f"{min(ratios[LOADS[0]]):.3f} and {max(ratios[LOADS[0]]):.3f} into {LOADS[0] * 1e15:g} fF and between "
              f"{min(ratios[LOADS[1]]):.3f} and {max(ratios[LOADS[1]]):.3f} into {LOADS[1] * 1e15:g} fF. Their "
              f"slower edge is {min(against):.2f} to {max(against):.2f} times that of {KIT}.", ""]
    return lines


def limits():
    return ["## Limits", "",
            "Every run is of a schematic, so no run carries wiring capacitance, and the kit computes the diffusion "
            f"of each device of dlyhf4_1 from its width. {KIT} is run from its schematic netlist in the kit, which "
            "states its own diffusion areas, and not from its layout. No extracted netlist of either cell was "
            "simulated. Stacks and the narrow variant were run at tt into "
            f"{LOADS[0] * 1e15:g} fF only, and no stack of more than two devices was run. Every run uses "
            "`.option method=gear reltol=1e-4` with a 1 ps maximum step.", "",
            "You can repeat the runs with `python cells/dlyhf4_1/sizing.py` from the project root, which leaves its "
            "run folders under build/sizing/dlyhf4_1."]


def text(results):
    return "\n".join(design() + stacks(results) + widths(results) + corners(results) + limits()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python cells/dlyhf4_1/sizing.py")
    parser.add_argument("--work", default=str(ROOT / "build/sizing/dlyhf4_1"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    began = time.perf_counter()
    runs = plan()
    print(f"sizing: {len(runs)} runs on {options.workers} workers in {options.work}", flush=True)
    try:
        results = sweep(options.work, options.workers, runs)
    except (SizingError, SimulationError, OSError) as error:
        print(f"sizing: FAILED: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text(results))
    print(f"sizing: wrote {options.out} in {time.perf_counter() - began:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
