"""Characteriser"""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import sys
import time
from pathlib import Path

from . import liberty, ngspice
from .cells import CELLS, CellError, lef_size
from .corners import CORNERS
from .liberty import LibertyError
from .ngspice import SimulationError


@dataclasses.dataclass
class Job:
    corner: object
    cell: object
    name: str
    deck: str
    keys: list
    names: tuple
    read: object  # values -> figures
    points: int = 0


def library_path(out, corner):
    return Path(out, corner, f"feedforward_domino_{corner}.lib")


def lef_area(folder, name):
    """Area in um2 from the SIZE of the cell's MACRO."""
    width, height = lef_size(Path(folder, f"{name}.lef"), name)
    return width * height


def plan(cell, corner, netlist):
    """Every job of one cell at one corner: each output edge of each arc, leakage and capacitance."""
    jobs = []
    for arc in cell.arcs:
        for edge in ("rise", "fall"):
            deck, keys = ngspice.arc_deck(cell, arc, edge, corner, netlist)
            jobs.append(Job(corner, cell, f"{arc.name}_{edge}", deck, keys, ngspice.ARC_VALUES,
                            lambda values, arc=arc, edge=edge: ngspice.arc_tables(cell, arc, edge, corner, values), len(keys)))
    deck, keys = ngspice.leakage_deck(cell, corner, netlist)
    names = ("power",) + tuple(f"out_{pin.name.lower()}" for pin in cell.outputs)
    jobs.append(Job(corner, cell, "leakage", deck, keys, names, lambda values: ngspice.leakage_figures(cell, corner, values)))
    deck, keys = ngspice.capacitance_deck(cell, corner, netlist)
    jobs.append(Job(corner, cell, "capacitance", deck, keys, ("charge", "current"),
                    lambda values: ngspice.capacitance_figures(cell, corner, values)))
    return jobs


def run(job, work, command, timeout):
    """(figures, seconds of ngspice) of one job."""
    folder = Path(work, job.corner.name, job.cell.name, job.name)
    text, seconds = ngspice.run(job.deck, folder, command, timeout)
    try:
        return job.read(ngspice.read_values(text, job.keys, job.names)), seconds
    except SimulationError as error:
        raise SimulationError(f"{error} (in {folder / 'ngspice.log'})") from None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.characterise")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True, choices=sorted(CORNERS))
    parser.add_argument("--netlists", required=True, help="folder of NAME.spice from signoff extract")
    parser.add_argument("--lef", required=True, help="folder of NAME.lef")
    parser.add_argument("--work", required=True, help="folder for the run folders")
    parser.add_argument("--out", required=True, help="Liberty goes to OUT/CORNER/feedforward_domino_CORNER.lib")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--timeout", type=float, default=900, help="seconds that one ngspice process may take")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)

    # remove what this run would write, so that a failure leaves no Liberty behind
    for corner in options.corners:
        path = library_path(options.out, corner)
        for old in (path, path.with_name(path.name + ".partial")):
            old.unlink(missing_ok=True)

    try:
        return characterise(options)
    except (CellError, SimulationError, LibertyError) as error:
        print(f"characterise: FAILED: {error}", file=sys.stderr)
        return 1


def characterise(options):
    began = time.perf_counter()

    # check cells, areas and netlists before any run
    unknown = [name for name in options.cells if name not in CELLS]
    if unknown:
        raise CellError(f"no description of {', '.join(unknown)} in char/cells.py")
    cells = [CELLS[name].check() for name in options.cells]
    areas = {cell.name: lef_area(options.lef, cell.name) for cell in cells}
    netlists = {}
    for cell in cells:
        netlists[cell.name] = Path(options.netlists, f"{cell.name}.spice")
        ports = ngspice.subckt_ports(netlists[cell.name], cell.name)
        if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
            raise CellError(f"{netlists[cell.name]} has ports {' '.join(ports)}, and {cell.name} is described with "
                            f"{' '.join(cell.ports)}")
    jobs = [job for corner in options.corners for cell in cells for job in plan(cell, CORNERS[corner], netlists[cell.name])]
    print(f"characterise: {len(jobs)} jobs, {options.workers} at a time")

    # run every job, one ngspice process each
    results, failures, seconds = {}, [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        futures = {pool.submit(run, job, options.work, options.ngspice, options.timeout): job for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            label = f"[{done}/{len(jobs)}] {job.corner.name} {job.cell.name} {job.name}"
            if future.cancelled():
                continue
            try:
                results[job.corner.name, job.cell.name, job.name], spent = future.result()
            except SimulationError as error:
                print(f"{label}: FAILED: {error}", flush=True)
                failures.append(f"{job.corner.name} {job.cell.name} {job.name}: {error}")
                for other in futures:
                    other.cancel()
                continue
            seconds.append(spent)
            print(f"{label}: {job.points or '-'} grid points, {spent:.2f} s", flush=True)
    if failures:
        raise SimulationError(f"{len(failures)} jobs failed, and no Liberty was written; first: {failures[0]}")

    # compose every library before writing any
    texts = {}
    for corner in options.corners:
        every = []
        for cell in cells:
            found = {name: value for (where, owner, name), value in results.items() if (where, owner) == (corner, cell.name)}
            tables = {(arc.name, edge): found[f"{arc.name}_{edge}"] for arc in cell.arcs for edge in ("rise", "fall")}
            every.append(liberty.CellFigures(cell, areas[cell.name], found["leakage"], found["capacitance"], tables))
        texts[library_path(options.out, corner)] = liberty.library_text(CORNERS[corner], every)
    for path, text in texts.items():
        liberty.save(path, text)
        print(f"characterise: wrote {path}")

    # report the cost of the grid
    points = sum(job.points for job in jobs)
    total = sum(seconds)
    print(f"characterise: {points} grid points in {len(jobs)} ngspice processes, {total:.1f} s of ngspice, "
          f"{time.perf_counter() - began:.1f} s elapsed")
    print(f"characterise: {total / points:.3f} s per grid point, {total / len(jobs):.2f} s per process on average")
    return 0


if __name__ == "__main__":
    sys.exit(main())
