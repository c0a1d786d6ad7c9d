"""dlyhf4_1 middle-stage sweep on the schematic"""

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
from char.ngspice import FATAL, SimulationError, launch  # noqa: E402

# W / L in um per stage, NMOS then PMOS, as in dlyhf4_1.spice
STAGES = (((0.42, 0.13), (0.42, 0.13)),
          ((0.36, 0.80), (1.00, 0.80)),
          ((0.42, 0.80), (1.00, 0.80)),
          ((0.74, 0.13), (1.12, 0.13)))
NODES = ("A", "n1", "n2", "n3", "X")
MIDDLE = (1, 2)
POLY_SPACE = 0.18  # um, Gat.b, between two gates of a stack
SLEW = 60e-12  # s, 20 to 80%
LOAD = 4e-15  # F on X
FIGURE = re.compile(r"^(rise_delay|fall_delay)\s*=\s*(\S+)")
OUT = Path(__file__).resolve().parent / "sizing.md"


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Variant:
    count: int  # devices in series per side of each middle stage
    length: float  # um, of each of them

    @property
    def kind(self):
        return "single" if self.count == 1 else f"stack of {self.count}"

    @property
    def span(self):
        return self.count * self.length + (self.count - 1) * POLY_SPACE

    @property
    def name(self):
        return f"{'single' if self.count == 1 else f'stack{self.count}'}_l{self.length:g}"


VARIANTS = tuple(Variant(1, length) for length in (0.6, 0.7, 0.8, 1.0)) + tuple(
    Variant(2, length) for length in (0.25, 0.30, 0.35))
DRAWN = Variant(1, 0.8)


# Netlists

def chain(variant):
    """The four stages as a subcircuit with the ports and node names of dlyhf4_1."""
    lines = [f".subckt chain {NODES[0]} {NODES[-1]} VDD VSS"]
    for stage, ((n_width, n_length), (p_width, p_length)) in enumerate(STAGES):
        into, out = NODES[stage], NODES[stage + 1]
        count, n_length, p_length = ((variant.count, variant.length, variant.length) if stage in MIDDLE
                                     else (1, n_length, p_length))

        # stack each side in series from its rail to the stage output
        for side, rail, model, width, length in (("n", "VSS", "sg13_lv_nmos", n_width, n_length),
                                                 ("p", "VDD", "sg13_lv_pmos", p_width, p_length)):
            inner = [rail] + [f"{out}_{side}{index}" for index in range(1, count)] + [out]
            for index in range(count):
                lines.append(f"X{side}{stage + 1}_{index + 1} {inner[index + 1]} {into} {inner[index]} {rail} {model} "
                             f"w={width:g}u l={length:g}u")
    lines.append(".ends chain")
    return lines


def deck(variant, corner):
    """A deck that measures both A-to-X delays of one variant at one corner."""
    vdd = corner.vdd
    ramp = SLEW / 0.6
    return "\n".join([
        f"* dlyhf4_1 {variant.kind} L={variant.length:g}u at {corner.name}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
        *chain(variant),
        "Xdut A X VDD VSS chain",
        f"Vdd VDD 0 {vdd:g}",
        "Vss VSS 0 0",
        f"Va A 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} {vdd:g} 5n {vdd:g} {5e-9 + ramp:.6g} 0)",
        f"Cload X 0 {LOAD:g}",

        # The kit's .spiceinit leaves ngspice at two model threads whatever OMP_NUM_THREADS says, and two threads
        # per run slow a full pool many times over. The run is started from .control, after num_threads is set.
        ".control",
        "set num_threads=1",
        "tran 1p 9n 0 1p",
        f"meas tran rise_delay trig v(A) val={vdd / 2:g} rise=1 targ v(X) val={vdd / 2:g} rise=1",
        f"meas tran fall_delay trig v(A) val={vdd / 2:g} fall=1 targ v(X) val={vdd / 2:g} fall=1",
        "quit",
        ".endc",
        ".end"]) + "\n"


# Runs

def read_delays(text):
    """(rise, fall) in ps from the output of one run; both measures must print one finite, positive delay."""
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
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"the line {line.strip()!r} holds no delay")
        if match[1] in found:
            raise SizingError(f"{match[1]} is printed twice")
        found[match[1]] = value * 1e12
    missing = [name for name in ("rise_delay", "fall_delay") if name not in found]
    if missing:
        raise SizingError(f"no {' or '.join(missing)} in the output")
    return found["rise_delay"], found["fall_delay"]


def simulate(variant, corner, folder):
    text, code, _ = launch(deck(variant, corner), folder)
    if code:
        raise SizingError(f"ngspice exited with {code} in {folder}")
    try:
        return read_delays(text)
    except SizingError as error:
        raise SizingError(f"{error} (see {Path(folder, 'ngspice.log')})") from None


def sweep(work, workers):
    """{(variant, corner name): (rise, fall) in ps} for every variant at tt and the drawn sizes at ss and ff."""
    runs = [(variant, "tt") for variant in VARIANTS] + [(DRAWN, "ss"), (DRAWN, "ff")]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for variant, corner in runs:
            folder = Path(work, f"{variant.name}_{corner}")
            jobs[pool.submit(simulate, variant, CORNERS[corner], folder)] = variant, corner
        for job in concurrent.futures.as_completed(jobs):
            variant, corner = jobs[job]
            results[variant, corner] = job.result()
            rise, fall = results[variant, corner]
            print(f"sizing: {variant.kind} L={variant.length:g} um at {corner}: rise {rise:.1f} ps, fall {fall:.1f} ps",
                  flush=True)
    return results


# Report

def per_span(results, variant):
    return max(results[variant, "tt"]) / variant.span


def single_at(results, span):
    """Slower delay of a single device of the given span, linear between the two nearest swept lengths."""
    singles = sorted((variant.span, max(results[variant, "tt"])) for variant in VARIANTS if variant.count == 1)
    for (low, below), (high, above) in zip(singles, singles[1:]):
        if low <= span <= high:
            return below + (above - below) * (span - low) / (high - low)
    return None


def text(results):
    widths = ", ".join(f"stage {stage + 1} NMOS {STAGES[stage][0][0]:.2f} um and PMOS {STAGES[stage][1][0]:.2f} um"
                       for stage in MIDDLE)
    lines = ["This page is generated by cells/dlyhf4_1/sizing.py from ngspice runs of the schematic, and must not be "
             "edited.", "",
             "## Middle stages",
             "",
             "Each run drives A of the four-stage chain with a 60 ps (20 to 80%) edge and loads X with 4 fF. Stage 1 "
             f"and stage 4 keep their drawn sizes, and the middle stages keep their drawn widths ({widths}). Each "
             "middle stage is either one device of length L per side or a stack of two "
             "devices of length L in series from its rail, with every gate on the stage input. The span is the poly "
             f"span of one middle stage, which includes the {POLY_SPACE:.2f} um gate space (Gat.b) inside a stack. "
             "Delays are from 50% of A to 50% of X at tt.", "",
             "| kind | L (um) | span (um) | rise (ps) | fall (ps) | slower edge per span (ps/um) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for variant in VARIANTS:
        rise, fall = results[variant, "tt"]
        mark = " (drawn)" if variant == DRAWN else ""
        lines.append(f"| {variant.kind}{mark} | {variant.length:.2f} | {variant.span:.2f} | {rise:.1f} | {fall:.1f} | "
                     f"{per_span(results, variant):.0f} |")
    lines.append("")

    # conclusion from the figures
    singles = [per_span(results, variant) for variant in VARIANTS if variant.count == 1]
    stacks = [per_span(results, variant) for variant in VARIANTS if variant.count > 1]
    best = max(VARIANTS, key=lambda variant: per_span(results, variant))
    if min(singles) > max(stacks):
        verdict = "so every single device gives more delay per span than every stack"
    elif min(stacks) > max(singles):
        verdict = "so every stack gives more delay per span than every single device"
    else:
        verdict = "so the two kinds overlap"
    summary = (f"The single devices give {min(singles):.0f} to {max(singles):.0f} ps per um of span and the stacks of "
               f"two give {min(stacks):.0f} to {max(stacks):.0f} ps/um, {verdict}. The most delay per span comes from "
               f"the {'single device' if best.count == 1 else best.kind} at L = {best.length:.2f} um.")
    gaps = []
    for variant in VARIANTS:
        single = single_at(results, variant.span) if variant.count > 1 else None
        if single is not None:
            gaps.append((100 * (max(results[variant, "tt"]) / single - 1), variant))
    if gaps:
        low, high = min(gap for gap, _ in gaps), max(gap for gap, _ in gaps)
        spans = ", ".join(f"{variant.span:.2f}" for _, variant in gaps)
        if high < 0:
            change = f"{-high:.1f}% to {-low:.1f}% shorter than"
        elif low > 0:
            change = f"{low:.1f}% to {high:.1f}% longer than"
        else:
            change = f"between {low:+.1f}% and {high:+.1f}% from"
        summary += (f" At the spans of the stacks ({spans} um), the slower edge of a stack is {change} that of a "
                    "single device of the same span, interpolated linearly between the swept lengths.")
    lines += [summary, ""]

    corners = ", ".join(f"{corner.name} {corner.models} {corner.vdd:.2f} V {corner.temp:g} C"
                        for corner in CORNERS.values())
    lines += ["## Drawn sizes", "",
              f"The drawn cell uses one device of {DRAWN.length:.2f} um per side in each middle stage. Its runs use "
              f"the same bench at the three corners ({corners}).", "",
              "| corner | rise (ps) | fall (ps) | rise / fall |", "| --- | --- | --- | --- |"]
    ratios = []
    for corner in CORNERS:
        rise, fall = results[DRAWN, corner]
        ratios.append(rise / fall)
        lines.append(f"| {corner} | {rise:.1f} | {fall:.1f} | {rise / fall:.3f} |")
    lines += ["", f"The rise-over-fall ratio of the drawn sizes lies between {min(ratios):.3f} and {max(ratios):.3f} "
              "over the three corners.", ""]

    lines += ["## Limits", "",
              "These are runs of the schematic only, so they carry no wiring capacitance, and the kit computes the "
              "diffusion of each device from its width. No extracted netlist was simulated. Stacks were run at tt "
              "only, and no stack of more than two devices was run. Every run uses `.option method=gear "
              "reltol=1e-4` with a 1 ps maximum step. You can repeat the runs with `python cells/dlyhf4_1/sizing.py` "
              "from the project root, which leaves its run folders under build/sizing/dlyhf4_1."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python cells/dlyhf4_1/sizing.py")
    parser.add_argument("--work", default=str(ROOT / "build/sizing/dlyhf4_1"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    began = time.perf_counter()
    print(f"sizing: {len(VARIANTS) + 2} runs on {options.workers} workers in {options.work}", flush=True)
    try:
        results = sweep(options.work, options.workers)
    except (SizingError, SimulationError, OSError) as error:
        print(f"sizing: FAILED: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text(results))
    print(f"sizing: wrote {options.out} in {time.perf_counter() - began:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
