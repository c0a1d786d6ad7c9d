"""Cell descriptions"""

import dataclasses
import importlib.util
import itertools
import math
import re
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
SENSES = ("positive_unate", "negative_unate")
CELL_FOLDER = Path(__file__).resolve().parents[1] / "cells"
OPERATORS = {"!": "not", "&": "and", "*": "and", "|": "or", "+": "or", "(": "(", ")": ")"}


class CellError(ValueError):
    pass


def lef_size(path, name):
    """(width, height) in um from the SIZE of the MACRO."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"LEF {path} is missing")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", path.read_text())
    size = macro and re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not size:
        raise CellError(f"{path.name} has no SIZE for MACRO {name}")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise CellError(f"{path.name}: cannot read SIZE {size[1]} BY {size[2]}") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise CellError(f"{path.name}: SIZE {width:g} BY {height:g} is no area")
    return width, height


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str = ""
    max_transition: float | None = None  # ns
    max_capacitance: float | None = None  # pF
    clock: bool = False


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    timing_type: str = "combinational"
    when: str = ""
    side: tuple = ()  # (input, level) pairs held while the arc is measured
    edges: tuple = ("rise", "fall")  # output edges that the arc has tables for

    @property
    def name(self):
        return f"{self.related}_{self.pin}"

    def input_edge(self, output_edge):
        """The edge of the related pin that makes this output edge, 'rise' or 'fall'."""
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # schematic order
    pins: tuple
    arcs: tuple
    slews: tuple  # ns, index_1 of every table
    loads: tuple  # pF, index_2
    capacitance_slew: float  # ns
    specify_slew: float  # ns
    specify_load: float  # pF
    settle: float  # ns from the end of the input edge
    settle_per_pf: float  # ns added for each pF of load
    datasheet: tuple = ()  # (nearest kit cell, description)

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise CellError(f"{self.name} has no pin {name}")

    def window(self, slew, load):
        """Time in ns that a run is given after its input edge starts."""
        return slew / 0.6 + self.settle + load * self.settle_per_pf

    def leakage_states(self):
        """Every combination of input levels, as {pin: level}."""
        names = [pin.name for pin in self.inputs]
        return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]

    def check(self):
        """Raise CellError where the description cannot be characterised as written."""
        names = [pin.name for pin in self.pins]
        if sorted(self.ports) != sorted(names + list(SUPPLIES)):
            raise CellError(f"{self.name}: ports {' '.join(self.ports)} are not its pins and supplies")
        for pin in self.pins:
            if pin.direction not in ("input", "output"):
                raise CellError(f"{self.name}: pin {pin.name} has direction {pin.direction!r}")
            if pin.direction == "input" and not pin.max_transition:
                raise CellError(f"{self.name}: input {pin.name} has no max_transition")
            if pin.direction == "output" and not (pin.function and pin.max_capacitance):
                raise CellError(f"{self.name}: output {pin.name} needs a function and a max_capacitance")
        for arc in self.arcs:
            if self.pin(arc.related).direction != "input" or self.pin(arc.pin).direction != "output":
                raise CellError(f"{self.name}: arc {arc.name} must run from an input to an output")
            if arc.sense not in SENSES:
                raise CellError(f"{self.name}: arc {arc.name} has timing_sense {arc.sense!r}")
            if not arc.edges or any(edge not in ("rise", "fall") for edge in arc.edges):
                raise CellError(f"{self.name}: arc {arc.name} has the output edges {arc.edges}")
        for axis, index in (("slew", self.slews), ("load", self.loads)):
            if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
                raise CellError(f"{self.name}: the {axis} index {index} must be positive and rising")

        # end the grid exactly at the stated limits
        for pin in self.inputs:
            if not math.isclose(self.slews[-1], pin.max_transition, rel_tol=1e-9):
                raise CellError(f"{self.name}: the slew index ends at {self.slews[-1]} ns and "
                                f"max_transition of {pin.name} is {pin.max_transition} ns")
        for pin in self.outputs:
            if not math.isclose(self.loads[-1], pin.max_capacitance, rel_tol=1e-9):
                raise CellError(f"{self.name}: the load index ends at {self.loads[-1]} pF and "
                                f"max_capacitance of {pin.name} is {pin.max_capacitance} pF")

        if not 0 < self.capacitance_slew <= self.slews[-1]:
            raise CellError(f"{self.name}: capacitance_slew {self.capacitance_slew} ns lies outside the slew index")
        if not (self.slews[0] <= self.specify_slew <= self.slews[-1] and self.loads[0] <= self.specify_load <= self.loads[-1]):
            raise CellError(f"{self.name}: the specify point lies outside the grid")
        return self


def rising(index):
    return len(index) >= 2 and index[0] > 0 and all(b > a for a, b in zip(index, index[1:]))


def among(value, index):
    return any(math.isclose(value, step, rel_tol=1e-9) for step in index)


@dataclasses.dataclass(frozen=True)
class Domino(Cell):
    """A clocked domino gate, whose data inputs may change only while its clock is low."""

    clock: str = "CLK"
    constrained_slews: tuple = ()  # ns, index_1 of the setup and hold tables (the data pin)
    clock_slews: tuple = ()  # ns, index_2 of the setup and hold tables, and the slews of the pulse widths
    data_clock_slew: float = 0.0  # ns, the clock's slew in the data-to-output arcs
    margin: float = 0.0  # ns, added to every measured limit
    allowance: float = 0.0  # ns more, for the bench that measures each limit again with a search of its own
    evaluation: float = 1.5  # ns of clock high, after which a search judges the output
    judged: float = 0.5  # ns at the end of the evaluation over which the output must stay high
    first_evaluation: float = 1.0  # ns of clock high before the low phase of the pulse width search
    resolution: float = 0.0005  # ns
    iterations: int = 0  # transients that one search point may take
    bracket: float = 0.004  # ns, half-width of the bracket around a neighbour's result
    reach: float = 1.5  # ns from the clock edge beyond which no search looks
    first_bracket: float = 0.032  # ns, half-width of the bracket around a table's first guess
    scan_step: float = 0.01  # ns between the trials of the fall setup's scan
    scan_steps: int = 100  # trials that the fall setup's scan may take before its bisection
    guesses: tuple = ()  # (search, ns) where the first point of each search starts
    held: tuple = ()  # leakage states, each (input, level) pairs with every other input low
    hold_time: float = 2000.0  # ns that a leakage state is held before its current is read
    contract_setup: float | None = None  # ns, the least setup stated where the gate evaluates later inputs
    data_late: float | None = None  # ns from the clock at 50% to a data arc's input at 50%; None: at its rise setup
    kept: str = ""  # the dynamic node that drives the output inverter, as labelled in the layout

    @property
    def data(self):
        return [pin for pin in self.inputs if pin.name != self.clock]

    @property
    def output(self):
        return self.outputs[0]

    def guess(self, search):
        found = dict(self.guesses)
        if search not in found:
            raise CellError(f"{self.name} has no first guess for the {search} search")
        return found[search]

    def leakage_states(self):
        """The held states, each with every input named, in pin order."""
        states = []
        for held in self.held:
            levels = dict(held)
            if set(levels) - {pin.name for pin in self.inputs} or set(levels.values()) - {0, 1}:
                raise CellError(f"{self.name}: leakage state {held} names levels of pins that are no inputs")
            states.append({pin.name: levels.get(pin.name, 0) for pin in self.inputs})
        return states

    def check(self):
        super().check()
        clock = self.pin(self.clock)
        if clock.direction != "input" or not clock.clock:
            raise CellError(f"{self.name}: {self.clock} must be an input with clock : true")
        if len(self.outputs) != 1 or not self.data:
            raise CellError(f"{self.name}: a domino gate needs data inputs and exactly one output")
        for axis in ("constrained_slews", "clock_slews"):
            index = getattr(self, axis)
            if len(index) < 3 or not rising(index):
                raise CellError(f"{self.name}: {axis} {index} needs at least three positive, rising slews")
        for pin in self.data:
            if not math.isclose(self.constrained_slews[-1], pin.max_transition, rel_tol=1e-9):
                raise CellError(f"{self.name}: the constraint index ends at {self.constrained_slews[-1]} ns and "
                                f"max_transition of {pin.name} is {pin.max_transition} ns")
        if not math.isclose(self.clock_slews[-1], clock.max_transition, rel_tol=1e-9):
            raise CellError(f"{self.name}: the clock slew index ends at {self.clock_slews[-1]} ns and "
                            f"max_transition of {self.clock} is {clock.max_transition} ns")

        # check that the data arcs and pulse widths find their setup and clock slew as table entries
        if not all(among(slew, self.constrained_slews) for slew in self.slews):
            raise CellError(f"{self.name}: every arc slew must be a constrained slew")
        if not all(among(slew, self.slews) for slew in self.clock_slews):
            raise CellError(f"{self.name}: every clock slew of the constraints must be an arc slew")
        if not among(self.data_clock_slew, self.clock_slews):
            raise CellError(f"{self.name}: the data arcs' clock slew {self.data_clock_slew} ns is no clock slew")

        if not 0 < self.margin < 0.1:
            raise CellError(f"{self.name}: margin {self.margin} ns is not a few picoseconds")
        if not 0 <= self.allowance < self.margin:
            raise CellError(f"{self.name}: allowance {self.allowance} ns must be less than the margin")
        if not 0 < self.resolution <= 0.0005 or not isinstance(self.iterations, int) or self.iterations < 4:
            raise CellError(f"{self.name}: searches need a resolution of 0.5 ps or finer and a count of iterations")
        if not 0 < self.bracket <= self.first_bracket or self.bracket < 2 * self.resolution:
            raise CellError(f"{self.name}: brackets {self.bracket} and {self.first_bracket} ns do not fit the resolution")
        if not self.first_bracket < self.reach <= self.evaluation:
            raise CellError(f"{self.name}: searches must reach beyond their first bracket and stay inside the evaluation")
        if not 0 < self.judged < self.evaluation:
            raise CellError(f"{self.name}: the judged part of the evaluation must lie inside it")
        if not 2 * self.resolution < self.scan_step < 0.1 or not isinstance(self.scan_steps, int) or self.scan_steps < 1:
            raise CellError(f"{self.name}: the fall setup scan needs a step of at most 100 ps and a count")
        for search in ("rise", "hold", "low"):
            self.guess(search)
        if self.contract_setup is not None and not -0.1 < self.contract_setup < 0.1:
            raise CellError(f"{self.name}: the contract setup {self.contract_setup} ns is not a few picoseconds")
        if self.data_late is not None and not 0 < self.data_late < self.evaluation:
            raise CellError(f"{self.name}: late data arcs must start inside the evaluation")
        if not self.leakage_states():
            raise CellError(f"{self.name} has no leakage states")
        return self


def evaluate(function, levels):
    """The value, 0 or 1, of a Liberty function (! & | * + and parentheses) at the given input levels."""
    words = []
    for token in re.findall(r"[A-Za-z_]\w*|[01]|[!&|*+()]|\S", function):
        if token in levels:
            words.append(str(bool(levels[token])))
        elif token in "01":
            words.append(str(token == "1"))
        elif token in OPERATORS:
            words.append(OPERATORS[token])
        else:
            raise CellError(f"function {function!r}: {token!r} is no input or operator")
    try:
        return int(eval(" ".join(words), {"__builtins__": {}}))
    except SyntaxError as error:
        raise CellError(f"function {function!r} cannot be read") from error


def condition(levels):
    """A Liberty when string for these levels, such as !A&B."""
    return "&".join(("" if level else "!") + name for name, level in levels.items())


def load(folder=CELL_FOLDER):
    """{name: description} of every cells/NAME/cell.py, each of which defines CELL named after its folder."""
    found = {}
    for path in sorted(Path(folder).glob("*/cell.py")):
        spec = importlib.util.spec_from_file_location(f"cells.{path.parent.name}.cell", path)
        module = importlib.util.module_from_spec(spec)
        try:
            spec.loader.exec_module(module)
        except (SyntaxError, ImportError, TypeError, ValueError) as error:
            raise CellError(f"cannot read the description {path}: {error}") from None
        cell = getattr(module, "CELL", None)
        if not isinstance(cell, Cell) or cell.name != path.parent.name:
            raise CellError(f"{path} must define CELL, a description named {path.parent.name}")
        found[cell.name] = cell
    return found


CELLS = load()
NPG_DLY_1 = CELLS["npg_dly_1"]
NPG_OR8_1 = CELLS["npg_or8_1"]
