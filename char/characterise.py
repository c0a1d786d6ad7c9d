"""Characteriser"""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

from . import domino, liberty, ngspice
from .cells import CELLS, CellError, Domino, lef_size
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
    points: int = 0  # grid points of an arc sweep
    transients: int = 0  # transients known before the run; a search counts its own
    searches: int = 0
    needs: tuple = ()  # jobs of the same cell and corner whose figures its deck is made from
    make: object = None  # {need: figures} -> (deck, keys)


def library_path(out, corner):
    return Path(out, corner, f"feedforward_domino_{corner}.lib")


def limits_path(out, corner, cell):
    return Path(out, corner, f"{cell}.limits.json")


def lef_area(folder, name):
    """Area in um2 from the SIZE of the cell's MACRO."""
    width, height = lef_size(Path(folder, f"{name}.lef"), name)
    return width * height


def plan(cell, corner, netlist):
    """Every job of one cell at one corner: each output edge of each arc, leakage and capacitance."""
    if isinstance(cell, Domino):
        return plan_domino(cell, corner, netlist)
    jobs = []
    for arc in cell.arcs:
        for edge in ("rise", "fall"):
            deck, keys = ngspice.arc_deck(cell, arc, edge, corner, netlist)
            jobs.append(Job(corner, cell, f"{arc.name}_{edge}", deck, keys, ngspice.ARC_VALUES,
                            lambda values, arc=arc, edge=edge: ngspice.arc_tables(cell, arc, edge, corner, values),
                            len(keys), len(keys)))
    deck, keys = ngspice.leakage_deck(cell, corner, netlist)
    names = ("power",) + tuple(f"out_{pin.name.lower()}" for pin in cell.outputs)
    jobs.append(Job(corner, cell, "leakage", deck, keys, names, lambda values: ngspice.leakage_figures(cell, corner, values)))
    deck, keys = ngspice.capacitance_deck(cell, corner, netlist)
    jobs.append(Job(corner, cell, "capacitance", deck, keys, ("charge", "current"),
                    lambda values: ngspice.capacitance_figures(cell, corner, values), transients=len(keys)))
    return jobs


def plan_domino(cell, corner, netlist):
    """Every job of a domino gate at one corner, the searches first because they take longest."""
    data = [pin.name for pin in cell.data]
    clock_jobs = tuple(f"{cell.clock}_{cell.output.name}_{side}" for side in domino.sides(cell))
    points = len(cell.constrained_slews) * len(cell.clock_slews)
    jobs = []

    # search the low phase after every input was high, first because the fall setup waits for it
    low_keys = [f"p{j}" for j, _ in enumerate(cell.clock_slews)]
    deck, keys = domino.low_deck(cell, corner, netlist)
    jobs.append(Job(corner, cell, "low_width", deck, keys, domino.SEARCH_VALUES,
                    lambda values: domino.limits(cell, corner, values, low_keys, "low width"),
                    searches=len(cell.clock_slews)))

    # search each setup table
    for pin in data:
        deck, keys = domino.setup_deck(cell, corner, netlist, pin)
        jobs.append(Job(corner, cell, f"setup_rise_{pin}", deck, keys, domino.SEARCH_VALUES,
                        lambda values, keys=keys, pin=pin: domino.limits(cell, corner, values, keys, f"{pin} setup rise"),
                        searches=points))

    # search the fall setup after the shortest stated low phase
    fall_keys = [f"p{i}_{j}" for i, j in domino.order(cell)]
    jobs.append(Job(corner, cell, "setup_fall", None, [], domino.SEARCH_VALUES,
                    lambda values: domino.limits(cell, corner, values, fall_keys, "setup fall", domino.scan_count(cell)),
                    searches=points,
                    needs=("low_width",),
                    make=lambda found: domino.setup_deck(cell, corner, netlist,
                                                         lows=domino.stated_lows(cell, found["low_width"]))))

    # sweep the clock arc at each side state
    for side, name in zip(domino.sides(cell), clock_jobs):
        deck, keys = domino.clock_deck(cell, corner, netlist, side)
        jobs.append(Job(corner, cell, name, deck, keys, domino.CLOCK_VALUES,
                        lambda values, side=side: domino.clock_values(cell, corner, side, values), len(keys), len(keys)))

    # sweep each data arc at its own setup, or late in evaluation where the cell says so
    for pin in data:
        def make(found, pin=pin):
            setups = domino.setup_row(cell, domino.constraint_rows(cell, found[f"setup_rise_{pin}"]))
            return domino.data_deck(cell, corner, netlist, pin, setups)
        name, count = f"{pin}_{cell.output.name}_rise", len(cell.slews) * len(cell.loads)
        if cell.data_late is None:
            jobs.append(Job(corner, cell, name, None, [], domino.DATA_VALUES,
                            lambda values, pin=pin: domino.data_tables(cell, corner, pin, values), count, count,
                            needs=(f"setup_rise_{pin}",), make=make))
        else:
            deck, keys = domino.data_deck(cell, corner, netlist, pin)
            jobs.append(Job(corner, cell, name, deck, keys, domino.DATA_VALUES,
                            lambda values, pin=pin: domino.data_tables(cell, corner, pin, values), count, count))

    # search hold with the slowest input
    def slowest(found):
        return domino.clock_tables(cell, corner, {side: found[name] for side, name in zip(domino.sides(cell), clock_jobs)})[1]
    jobs.append(Job(corner, cell, "hold", None, [], domino.SEARCH_VALUES,
                    lambda values: domino.limits(cell, corner, values, ["hold"], "hold"), searches=1,
                    needs=clock_jobs, make=lambda found: domino.hold_deck(cell, corner, netlist, slowest(found))))

    deck, keys = domino.leakage_deck(cell, corner, netlist)
    jobs.append(Job(corner, cell, "leakage", deck, keys, domino.leakage_names(cell),
                    lambda values: domino.leakage_figures(cell, corner, values), transients=len(keys)))
    deck, keys = domino.capacitance_deck(cell, corner, netlist)
    jobs.append(Job(corner, cell, "capacitance", deck, keys, domino.CAPACITANCE_VALUES,
                    lambda values: domino.capacitance_figures(cell, corner, values), transients=len(keys)))
    return jobs


def run(job, work, command, timeout):
    """(figures, seconds of ngspice, transients) of one job."""
    folder = Path(work, job.corner.name, job.cell.name, job.name)
    text, seconds = ngspice.run(job.deck, folder, command, timeout)
    try:
        values = ngspice.read_values(text, job.keys, job.names)
        transients = sum(int(point["count"]) for point in values.values()) if job.searches else job.transients
        return job.read(values), seconds, transients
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
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)

    # remove what this run would write, so that a failure leaves no Liberty behind
    for corner in options.corners:
        path = library_path(options.out, corner)
        for old in [path, path.with_name(path.name + ".partial")] + [limits_path(options.out, corner, name) for name in options.cells]:
            old.unlink(missing_ok=True)

    try:
        return characterise(options)
    except (CellError, SimulationError, LibertyError) as error:
        print(f"characterise: FAILED: {error}", file=sys.stderr)
        return 1


def check(options):
    """The described cells, their areas and netlists, checked before any run."""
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
    return cells, areas, netlists


def run_all(jobs, options):
    """{(corner, cell, job): figures} and {(corner, cell, job): (seconds, transients)}; a job starts once the jobs that
    it needs have given their figures, and the first failure cancels every job not yet started."""
    results, costs, failures = {}, {}, []
    waiting, running, done = list(jobs), {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        while waiting or running:
            for job in [job for job in waiting if all((job.corner.name, job.cell.name, need) in results for need in job.needs)]:
                waiting.remove(job)
                try:
                    if job.make:
                        job.deck, job.keys = job.make({need: results[job.corner.name, job.cell.name, need] for need in job.needs})
                except SimulationError as error:
                    failures.append(f"{job.corner.name} {job.cell.name} {job.name}: {error}")
                    print(f"{job.corner.name} {job.cell.name} {job.name}: FAILED: {error}", flush=True)
                    waiting.clear()
                    for other in running:
                        other.cancel()
                    break
                running[pool.submit(run, job, options.work, options.ngspice, options.timeout)] = job
            if not running:
                if waiting:
                    failures.append(f"{len(waiting)} jobs wait for figures that no job gives")
                break

            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                done += 1
                label = f"[{done}/{len(jobs)}] {job.corner.name} {job.cell.name} {job.name}"
                if future.cancelled():
                    continue
                key = job.corner.name, job.cell.name, job.name
                try:
                    results[key], *costs[key] = future.result()
                except SimulationError as error:
                    print(f"{label}: FAILED: {error}", flush=True)
                    failures.append(f"{job.corner.name} {job.cell.name} {job.name}: {error}")
                    waiting.clear()
                    for other in running:
                        other.cancel()
                    continue
                spent, transients = costs[key]
                searched = f", {job.searches} searches in {transients} transients" if job.searches else ""
                print(f"{label}: {job.points or '-'} grid points{searched}, {spent:.2f} s", flush=True)
    if failures:
        raise SimulationError(f"{len(failures)} jobs failed, and no Liberty was written; first: {failures[0]}")
    return results, costs


def characterise(options):
    began = time.perf_counter()
    cells, areas, netlists = check(options)
    jobs = [job for corner in options.corners for cell in cells for job in plan(cell, CORNERS[corner], netlists[cell.name])]
    print(f"characterise: {len(jobs)} jobs, {options.workers} at a time")
    results, costs = run_all(jobs, options)

    # compose every library before writing any
    texts, records = {}, {}
    for corner in options.corners:
        every = []
        for cell in cells:
            found = {name: value for (where, owner, name), value in results.items() if (where, owner) == (corner, cell.name)}
            if isinstance(cell, Domino):
                figures, record = domino.cell_figures(cell, CORNERS[corner], found, areas[cell.name])
                records[limits_path(options.out, corner, cell.name)] = record
                every.append(figures)
                continue
            tables = {(arc.name, edge): found[f"{arc.name}_{edge}"] for arc in cell.arcs for edge in ("rise", "fall")}
            every.append(liberty.CellFigures(cell, areas[cell.name], found["leakage"], found["capacitance"], tables))
        texts[library_path(options.out, corner)] = liberty.library_text(CORNERS[corner], every)
    for path, record in records.items():
        liberty.save(path, json.dumps(record, indent=2) + "\n")
        print(f"characterise: wrote {path}")
    for path, text in texts.items():
        liberty.save(path, text)
        print(f"characterise: wrote {path}")
    report(jobs, costs, time.perf_counter() - began)
    return 0


def report(jobs, costs, elapsed):
    """Print the counts and the seconds of ngspice, by cell and corner and in all."""
    for corner, cell in dict.fromkeys((job.corner.name, job.cell.name) for job in jobs):
        own = [job for job in jobs if (job.corner.name, job.cell.name) == (corner, cell)]
        spent = sum(costs[corner, cell, job.name][0] for job in own)
        searched = sum(costs[corner, cell, job.name][1] for job in own if job.searches)
        other = sum(costs[corner, cell, job.name][1] for job in own if not job.searches and not job.points)
        print(f"characterise: {corner} {cell}: {sum(job.points for job in own)} grid points, "
              f"{sum(job.searches for job in own)} searches in {searched} transients, {other} other transients, "
              f"{spent:.1f} s of ngspice")
    points = sum(job.points for job in jobs)
    total = sum(seconds for seconds, _ in costs.values())
    swept = sum(costs[job.corner.name, job.cell.name, job.name][0] for job in jobs if job.points)
    transients = sum(count for _, count in costs.values())
    print(f"characterise: {points} grid points in {len(jobs)} ngspice processes, {total:.1f} s of ngspice, "
          f"{elapsed:.1f} s elapsed")
    print(f"characterise: {swept / points:.3f} s per grid point, {total / len(jobs):.2f} s per process on average")
    if transients:
        print(f"characterise: {transients} transients, {total / transients:.3f} s per transient with the processes' start")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise: {used.ru_utime + used.ru_stime:.1f} CPU seconds in child processes")


if __name__ == "__main__":
    sys.exit(main())
