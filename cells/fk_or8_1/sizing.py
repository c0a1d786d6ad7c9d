"""fk_or8_1 keeper sweep on the extracted netlist"""

import argparse
import concurrent.futures
import dataclasses
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char.corners import CORNERS  # noqa: E402
from char.ngspice import FATAL, SimulationError, launch  # noqa: E402

WIDTHS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)  # um
LENGTHS = (0.13, 0.2, 0.3, 0.45, 0.6)  # um
TOLERANCE = 0.03  # of the delay of npg_or8_1, the widest gap that counts as equal delay
LEVEL = 90.0  # % of VDD that Z must hold at the end of every evaluation
CYCLES = 9  # evaluations of the evaluate benches, eight single inputs and all eight
FIGURE = re.compile(r"^(delay_ps|z_end_pct|worst_delay_ps|input_fall_mv) = (\S+)$")
MISSED = re.compile(r"^(Error: measure\s+clk_to_z\s+trig\(TARG\)\s*:\s*out of interval|meas tran clk_to_z trig .* failed!)$")
OUT = Path(__file__).resolve().parent / "sizing.md"


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    width: float  # um
    length: float  # um
    delays: dict  # {corner: worst CLK-to-Z in ps}
    levels: dict  # {corner: lowest Z at the end of an evaluation, % of VDD}

    def evaluates(self):
        return all(level >= LEVEL for level in self.levels.values())


# Netlists

def keeper_line(text):
    """Index and words of the one PMOS gated by K between G and VDD in a netlist, either way round."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or words[5].lower() != "sg13_lv_pmos":
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate == "K" and {drain, source} == {"G", "VDD"}:
            found.append((index, words))
    if len(found) != 1:
        raise SizingError(f"the netlist has {len(found)} keepers (PMOS from G to VDD gated by K), not one")
    return found[0]


def parameter(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name:
            return value
    return None


def si(value):
    """A SPICE number with an optional scale letter, in SI units."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", value or "")
    if not match:
        raise SizingError(f"cannot read the number {value!r}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]


def with_keeper(text, width, length):
    """The netlist with the keeper at width and length in um. Its diffusion areas scale with the width and its
    perimeters change by twice the change of width, so the wiring around it stays as extracted."""
    index, words = keeper_line(text)
    drawn = si(parameter(words, "w")) * 1e6
    changed = []
    for word in words:
        key, _, value = word.partition("=")
        name = key.lower()
        if name == "w":
            word = f"{key}={width:g}u"
        elif name == "l":
            word = f"{key}={length:g}u"
        elif name in ("ad", "as"):
            word = f"{key}={si(value) * width / drawn:.6g}"
        elif name in ("pd", "ps"):
            word = f"{key}={si(value) + 2e-6 * (width - drawn):.6g}"
        changed.append(word)
    lines = text.splitlines()
    lines[index] = " ".join(changed)
    return "\n".join(lines) + "\n"


# Runs

def deck(corner, netlist, bench):
    """The bench with the corner's models, temperature and supply, on the netlist."""
    body = Path(bench).read_text().splitlines()
    return "\n".join([body[0], f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ".option method=gear reltol=1e-4", f".include {netlist}"]
                     + body[1:]) + "\n"


def read_figures(text):
    """(worst delay in ps, lowest Z at the end of an evaluation in % of VDD) of one evaluate run; every cycle must
    print its figures. A keeper that wins against an input leaves Z low, so its delay cannot be measured; that run
    gives an infinite delay, and only when it also printed a level below LEVEL."""
    missed = False
    for line in text.splitlines():
        if MISSED.search(line.strip()):
            missed = True
        elif FATAL.search(line):
            raise SizingError(f"ngspice said {line.strip()!r}")
    found = {"delay_ps": [], "z_end_pct": []}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in found:
            try:
                value = float(match[2])
            except ValueError:
                raise SizingError(f"cannot read the line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SizingError(f"the line {line.strip()!r} holds no number")
            found[match[1]].append(value)
    if any(len(values) != CYCLES for values in found.values()):
        raise SizingError(f"the run printed {len(found['delay_ps'])} delays and {len(found['z_end_pct'])} levels, "
                          f"not {CYCLES} of each")
    if missed:
        if min(found["z_end_pct"]) >= LEVEL:
            raise SizingError("a delay could not be measured although Z ended every evaluation high")
        return math.inf, min(found["z_end_pct"])
    return max(found["delay_ps"]), min(found["z_end_pct"])


def simulate(corner, netlist, bench, folder):
    text, code, _ = launch(deck(corner, netlist, bench), folder, timeout=1800)
    if code:
        raise SizingError(f"ngspice exited with {code} in {folder}")
    try:
        return read_figures(text)
    except SizingError as error:
        raise SizingError(f"{error} (see {folder / 'ngspice.log'})") from None


def sweep(netlist, work, workers):
    """Every keeper size at every corner, as Points."""
    text = Path(netlist).read_text()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for width in WIDTHS:
            for length in LENGTHS:
                folder = Path(work, f"w{width:g}_l{length:g}")
                folder.mkdir(parents=True, exist_ok=True)
                path = folder / "fk_or8_1.spice"
                path.write_text(with_keeper(text, width, length))
                for corner in CORNERS.values():
                    jobs[width, length, corner.name] = pool.submit(simulate, corner, path.resolve(),
                                                                   ROOT / "benches/fk_evaluate.sp", folder / corner.name)
        results = {key: job.result() for key, job in jobs.items()}
    points = []
    for width in WIDTHS:
        for length in LENGTHS:
            found = {corner: results[width, length, corner] for corner in CORNERS}
            points.append(Point(width, length, {corner: value[0] for corner, value in found.items()},
                                {corner: value[1] for corner, value in found.items()}))
            print(f"sizing: {width:g} / {length:g} um: " + ", ".join(
                f"{corner} {value[0]:.1f} ps, Z {value[1]:.1f}%" for corner, value in found.items()), flush=True)
    return points


# Choice

def choose(points, target):
    """(the chosen Point, True where it lies within TOLERANCE of target at tt). Among the keepers that evaluate at
    every corner, the one closest to target at tt is chosen, and of two equally close the one faster at ss. When
    none is within TOLERANCE the closest is still chosen, and the caller must say so."""
    if not points:
        raise SizingError("the sweep has no points")
    if not (math.isfinite(target) and target > 0):
        raise SizingError(f"the target delay {target!r} is no delay")
    working = [point for point in points if point.evaluates()]
    if not working:
        raise SizingError("no keeper of the sweep evaluates at every corner")
    best = min(working, key=lambda point: (abs(point.delays["tt"] - target), point.delays["ss"]))
    return best, abs(best.delays["tt"] - target) <= TOLERANCE * target


# Report

def text(points, target, chosen, equal, netlist):
    gap = 100 * (chosen.delays["tt"] - target) / target
    lines = ["## Device sizes", "",
             "This section is generated by cells/fk_or8_1/sizing.py from ngspice runs of the extracted netlist, and "
             "must not be edited.", "",
             "| device | W / L (um) | reason |", "| --- | --- | --- |",
             "| MA0 to MA7, MF, MPG, output inverter | as npg_or8_1 | The two styles share these sizes, so that a "
             "comparison changes only the keeping scheme. |",
             "| inverter of G (for MK) | 0.15 / 0.13 and 0.30 / 0.13 | Drives only the keeper, so it does not load G. |",
             f"| MK (keeper) | {chosen.width:.2f} / {chosen.length:.2f} | The keeper of the sweep below whose worst "
             "CLK-to-Z delay at tt lies closest to that of npg_or8_1. |", "",
             f"The sweep runs the evaluate bench of fk_or8_1 (benches/fk_evaluate.sp: each input alone and all inputs, "
             f"set up before CLK, CLK slew 60 ps, 0.1 pF on Z) on {Path(netlist).name}, the netlist that `signoff "
             "extract` wrote, with only the keeper's width, length and diffusion changed. The same bench of "
             f"npg_or8_1 (benches/evaluate.sp) on its extracted netlist gave {target:.1f} ps at tt, the delay that "
             "the keeper is sized to. Each entry is the slowest of the nine evaluations, and a keeper counts only "
             f"if Z ends every evaluation above {LEVEL:g}% of VDD at every corner.", ""]
    lines += ["| MK W / L (um) | tt | ss | ff | gap at tt |", "| --- | --- | --- | --- | --- |"]
    for point in points:
        cells = [f"{point.delays[corner]:.1f} ps" if point.levels[corner] >= LEVEL else "fails"
                 for corner in ("tt", "ss", "ff")]
        mark = " (chosen)" if point == chosen else ""
        shown = f"{100 * (point.delays['tt'] - target) / target:+.1f}%" if point.levels["tt"] >= LEVEL else "-"
        lines.append(f"| {point.width:.2f} / {point.length:.2f}{mark} | {' | '.join(cells)} | {shown} |")
    lines.append("")
    if equal:
        lines.append(f"The chosen keeper is {gap:+.1f}% from npg_or8_1 at tt, within the {TOLERANCE:.0%} that the "
                     "library allows for equal delay.")
    else:
        lines.append(f"No keeper of the sweep reached equal delay. The chosen one, the closest that evaluates at "
                     f"every corner, is {gap:+.1f}% from npg_or8_1 at tt.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python cells/fk_or8_1/sizing.py")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/fk_or8_1.spice"))
    parser.add_argument("--reference", default=str(ROOT / "build/extracted/npg_or8_1.spice"))
    parser.add_argument("--work", default=str(ROOT / "build/sizing/fk_or8_1"))
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    try:
        for path in (options.netlist, options.reference):
            if not Path(path).is_file():
                raise SizingError(f"no extracted netlist at {path}")
        target, level = simulate(CORNERS["tt"], Path(options.reference).resolve(), ROOT / "benches/evaluate.sp",
                                 Path(options.work, "npg_or8_1"))
        if level < LEVEL:
            raise SizingError(f"npg_or8_1 ends an evaluation at {level:.1f}% of VDD")
        print(f"sizing: npg_or8_1 {target:.1f} ps at tt", flush=True)
        points = sweep(options.netlist, options.work, options.workers)
        chosen, equal = choose(points, target)
    except (SizingError, SimulationError, OSError) as error:
        print(f"sizing: FAILED: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text(points, target, chosen, equal, options.netlist))
    print(f"sizing: chose {chosen.width:g} / {chosen.length:g} um, {chosen.delays['tt']:.1f} ps at tt; "
          f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
