"""ngspice decks, runs and their output"""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .cells import condition, evaluate

START = 0.1  # ns, where every input edge begins
FATAL = re.compile(r"(?i)\berror\b|\bfailed\b|\baborted\b|timestep too small|no such (vector|variable|command)|not available|"
                   r"singular matrix|could not|unable to|cannot|unknown subckt|\bfatal\b|not found")
VALUE = re.compile(r"@value (\S+) (\S+) (\S+)")
ARC_VALUES = ("delay", "lower", "upper", "charge", "current", "final")
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 seed=1"


class SimulationError(RuntimeError):
    pass


def subckt_ports(path, name):
    """The ports of .subckt name in a netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise SimulationError(f"{path} has no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


def header(title, corner, netlist, cell, options=OPTIONS):
    """Title, models, temperature, the cell and its supplies."""
    ports = " ".join(port.lower() for port in cell.ports)
    return [f"* {title}",
            f".lib cornerMOSlv.lib {corner.models}",
            f'.include "{Path(netlist).resolve()}"',
            f".temp {corner.temp:g}",
            f".option {options}",
            f"vvdd vdd 0 {corner.vdd:g}",
            "vvss vss 0 0",
            f"xdut {ports} {cell.name}"]


def stop_time(cell, slew, load):
    """End of a run in seconds, on a whole picosecond."""
    return round(START + cell.window(slew, load), 3) * 1e-9


def ramp(corner, edge, slew, window):
    """PWL points of a straight input edge whose 20-80% time is slew (all in ns)."""
    low, high = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    points = [(0, low), (START, low), (START + slew / 0.6, high), (START + window + 1, high)]
    return " ".join(f"{at * 1e-9:.6g} {volts:g}" for at, volts in points)


def arc_deck(cell, arc, edge, corner, netlist):
    """A deck that sweeps the whole grid for one output edge of one arc, and the keys that it prints."""
    into, out = arc.related.lower(), arc.pin.lower()
    held = dict(arc.side)
    vdd, middle = corner.vdd, corner.vdd / 2
    start = arc.input_edge(edge)

    # check that the side state lets the related pin make this edge
    before, after = ({pin.name: held.get(pin.name, 0) for pin in cell.inputs} | {arc.related: level} for level in
                     ((0, 1) if start == "rise" else (1, 0)))
    function = cell.pin(arc.pin).function
    if (evaluate(function, before), evaluate(function, after)) != ((0, 1) if edge == "rise" else (1, 0)):
        raise SimulationError(f"{cell.name}: by {arc.pin} = {function}, {arc.related} {start} does not make {arc.pin} {edge}")
    lines = header(f"{cell.name} {arc.name} {edge} {corner.name}", corner, netlist, cell)

    # add sources and loads
    for pin in cell.inputs:
        level = vdd * held.get(pin.name, 0)
        if pin.name == arc.related:
            lines.append(f"vin_{into} {into} 0 pwl({ramp(corner, start, cell.slews[0], cell.window(cell.slews[0], cell.loads[0]))})")
        else:
            lines.append(f"vin_{pin.name.lower()} {pin.name.lower()} 0 {level:g}")
    for pin in cell.outputs:
        lines.append(f"cload_{pin.name.lower()} {pin.name.lower()} 0 {cell.loads[0] * 1e-12:.6g}")

    # sweep the grid in this one process, altering the source and load so that nothing is read again
    lines += [".control", "set num_threads=1"]
    keys = []
    for i, slew in enumerate(cell.slews):
        for j, load in enumerate(cell.loads):
            key = f"p{i}_{j}"
            window = cell.window(slew, load)
            stop = stop_time(cell, slew, load)
            lines += [f"alter @vin_{into}[pwl] = [ {ramp(corner, start, slew, window)} ]",
                      f"alter cload_{out} = {load * 1e-12:.6g}",
                      f"tran {stop / 100:.6g} {stop:.9g}",
                      f"meas tran delay trig v({into}) val={middle:g} {start}=1 targ v({out}) val={middle:g} {edge}=1",
                      f"meas tran lower when v({out})={0.2 * vdd:g} {edge}=1",
                      f"meas tran upper when v({out})={0.8 * vdd:g} {edge}=1",
                      f"meas tran charge integ i(vvdd) from=0 to={stop:.9g}",
                      f"meas tran current find i(vvdd) at={stop * 0.999:.9g}",
                      f"meas tran final find v({out}) at={stop * 0.999:.9g}"]
            lines += [f'echo "@value {key} {name} $&{name}"' for name in ARC_VALUES]
            lines.append("destroy all")
            keys.append(key)
    lines += ['echo "@done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def leakage_deck(cell, corner, netlist):
    """A deck that finds the DC power of every input state, and the keys that it prints."""
    lines = header(f"{cell.name} leakage {corner.name}", corner, netlist, cell)
    lines += [f"vin_{pin.name.lower()} {pin.name.lower()} 0 0" for pin in cell.inputs]
    lines += [f"cload_{pin.name.lower()} {pin.name.lower()} 0 {cell.loads[0] * 1e-12:.6g}" for pin in cell.outputs]
    lines += [".option gmin=1e-15", ".control", "set num_threads=1"]
    keys = []
    for number, state in enumerate(cell.leakage_states()):
        key = f"s{number}"
        drawn = [f"{corner.vdd:g} * i(vvdd)"] + [f"v({name.lower()}) * i(vin_{name.lower()})" for name in state]
        lines += [f"alter vin_{name.lower()} dc = {corner.vdd * level:g}" for name, level in state.items()]
        lines += ["op", f"let power = -({' + '.join(drawn)})"]
        lines += [f"let out_{pin.name.lower()} = v({pin.name.lower()})" for pin in cell.outputs]
        lines += [f'echo "@value {key} power $&power"']
        lines += [f'echo "@value {key} out_{pin.name.lower()} $&out_{pin.name.lower()}"' for pin in cell.outputs]
        lines.append("destroy all")
        keys.append(key)
    lines += ['echo "@done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def capacitance_deck(cell, corner, netlist):
    """A deck that drives each input up and down at the capacitance slew into the lightest load."""
    slew, load = cell.capacitance_slew, cell.loads[0]
    window = cell.window(slew, load)
    stop = stop_time(cell, slew, load)
    lines = header(f"{cell.name} capacitance {corner.name}", corner, netlist, cell)
    lines += [f"vin_{pin.name.lower()} {pin.name.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{pin.name.lower()} {pin.name.lower()} 0 {load * 1e-12:.6g}" for pin in cell.outputs]
    lines += [".control", "set num_threads=1"]
    keys = []
    for pin in cell.inputs:
        name = pin.name.lower()
        for edge in ("rise", "fall"):
            key = f"{pin.name}_{edge}"
            lines += [f"alter @vin_{name}[pwl] = [ {ramp(corner, edge, slew, window)} ]",
                      f"tran {stop / 100:.6g} {stop:.9g}",
                      f"meas tran charge integ i(vin_{name}) from=0 to={stop:.9g}",
                      f"meas tran current find i(vin_{name}) at={stop * 0.999:.9g}",
                      f'echo "@value {key} charge $&charge"',
                      f'echo "@value {key} current $&current"',
                      "destroy all"]
            keys.append(key)
        lines.append(f"alter @vin_{name}[pwl] = [ 0 0 1 0 ]")
    lines += ['echo "@done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def run(deck, folder, ngspice="ngspice", timeout=600):
    """Run a deck in its own folder with one thread; (the output text, seconds)."""
    text, code, seconds = launch(deck, folder, ngspice, timeout)
    if code:
        said = next((line.strip() for line in text.splitlines() if FATAL.search(line)), "no error line")
        raise SimulationError(f"ngspice exited with {code} ({said}); see {Path(folder, 'ngspice.log')}")
    return text, seconds


def launch(deck, folder, ngspice="ngspice", timeout=600):
    """Run a deck in a fresh folder with the kit's .spiceinit and one thread; (the output text, exit code, seconds).
    The caller judges the exit code and the text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    root = os.environ.get("PDK_ROOT")
    init = Path(root or "", "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not root or not init.is_file():
        raise SimulationError(f"the kit's .spiceinit is not at {init} (is PDK_ROOT set?)")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}

    # time the process only, so that the figure per grid point leaves Python out
    log = folder / "ngspice.log"
    began = time.perf_counter()
    try:
        with log.open("w") as stream:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout, check=False)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past its limit of {timeout} s in {folder}") from error
    except OSError as error:
        raise SimulationError(f"ngspice could not start: {error}") from error
    seconds = time.perf_counter() - began
    return log.read_text(errors="replace"), result.returncode, seconds


def read_values(text, keys, names):
    """{key: {name: value}} from the @value lines; every key must carry every name, exactly once."""
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
        if line.startswith("@unresolved"):
            raise SimulationError(f"a search did not resolve its limit: {line[len('@unresolved'):].strip()}")
    found = {}
    for line in text.splitlines():
        if not line.startswith("@value"):
            continue
        match = VALUE.fullmatch(line.strip())
        if not match:
            raise SimulationError(f"cannot read the line {line.strip()!r}")
        key, name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"cannot read the line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{key} {name} is {word}")
        if key not in keys or name not in names:
            raise SimulationError(f"the line {line.strip()!r} was not asked for")
        if name in found.setdefault(key, {}):
            raise SimulationError(f"{key} {name} is printed twice")
        found[key][name] = value
    for key in keys:
        missing = [name for name in names if name not in found.get(key, {})]
        if missing:
            raise SimulationError(f"no {', '.join(missing)} for {key}")
    if "@done" not in text.split():
        raise SimulationError("the run did not reach its end")
    return found


def arc_tables(cell, arc, edge, corner, values):
    """{table: rows of values in Liberty units} from one arc run; energies less the load's CV2 when it rises."""
    vdd = corner.vdd
    tables = {"cell": [], "transition": [], "power": []}
    for i, _ in enumerate(cell.slews):
        for table in tables.values():
            table.append([])
        for j, load in enumerate(cell.loads):
            key = f"p{i}_{j}"
            point = values[key]
            target = vdd if edge == "rise" else 0.0
            if abs(point["final"] - target) > 0.02 * vdd:
                raise SimulationError(f"{corner.name} {cell.name} {arc.name} {edge} {key}: {arc.pin} ends at "
                                      f"{point['final']:.4g} V, not settled at {target:g} V")
            transition = point["upper"] - point["lower"] if edge == "rise" else point["lower"] - point["upper"]
            if transition <= 0:
                raise SimulationError(f"{corner.name} {cell.name} {arc.name} {edge} {key}: the 20% and 80% crossings are out of order")
            stop = stop_time(cell, cell.slews[i], load)
            energy = -vdd * (point["charge"] - point["current"] * stop)
            if edge == "rise":
                energy -= load * 1e-12 * vdd ** 2
            tables["cell"][-1].append(point["delay"] * 1e9)
            tables["transition"][-1].append(transition * 1e9)
            tables["power"][-1].append(energy * 1e12)
    return tables


def leakage_figures(cell, corner, values):
    """{when: pW} for every input state, after checking that each output holds the level that its function gives."""
    figures = {}
    for number, state in enumerate(cell.leakage_states()):
        point = values[f"s{number}"]
        for pin in cell.outputs:
            wanted = corner.vdd * evaluate(pin.function, state)
            if abs(point[f"out_{pin.name.lower()}"] - wanted) > 0.1 * corner.vdd:
                raise SimulationError(f"{corner.name} {cell.name} state {state}: {pin.name} is at "
                                      f"{point[f'out_{pin.name.lower()}']:.4g} V, not {wanted:g} V")
        figures[condition(state)] = point["power"] * 1e12
    return figures


def capacitance_figures(cell, corner, values):
    """{pin: {'rise': pF, 'fall': pF}}, the charge that each edge draws from its source over the swing."""
    stop = stop_time(cell, cell.capacitance_slew, cell.loads[0])
    figures = {}
    for pin in cell.inputs:
        figures[pin.name] = {}
        for edge in ("rise", "fall"):
            point = values[f"{pin.name}_{edge}"]
            charge = abs(point["charge"] - point["current"] * stop)
            figures[pin.name][edge] = charge / corner.vdd * 1e12
    return figures
