"""Cell descriptions"""

import dataclasses
import itertools
import math
import re
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
SENSES = ("positive_unate", "negative_unate")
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
    guesses: tuple = ()  # (search, ns) where the first point of each search starts
    held: tuple = ()  # leakage states, each (input, level) pairs with every other input low
    hold_time: float = 2000.0  # ns that a leakage state is held before its current is read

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
        for search in ("rise", "fall", "hold", "low"):
            self.guess(search)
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


# The slews of npg_dly_1 run from a sharp clock edge (the kit's tables start at 0.0186 ns) to 1.0 ns, which is
# above the cell's own output transition at full load in every corner (0.63 ns at ss), so one npg_dly_1 may drive
# another. The loads step by about three from 1 fF, hold the 4 fF that the element drives inside the NPG gate, and
# stop at 0.1 pF, where the inv_1-sized last stage already takes 0.41 ns to switch at tt.
NPG_DLY_1 = Cell(
    name="npg_dly_1",
    ports=("A", "X", "VDD", "VSS"),
    pins=(Pin("A", "input", max_transition=1.0),
          Pin("X", "output", function="A", max_capacitance=0.1)),
    arcs=(Arc("A", "X", "positive_unate"),),
    slews=(0.02, 0.06, 0.15, 0.4, 1.0),
    loads=(0.001, 0.004, 0.012, 0.035, 0.1),
    capacitance_slew=0.06,
    specify_slew=0.06,
    specify_load=0.004,
    settle=1.0,
    settle_per_pf=60.0,
    datasheet=("sg13g2_dlygate4sd1_1",
               "npg_dly_1 is the delay element of the narrow pulse generator (NPG), a chain of four inverters in which "
               "X follows A after a delay tau. Inside npg_or8_1 the same circuit takes CLK on A and drives P, which "
               "carries about 4 fF there. The inverted output of the first stage drives Mr in the gate, and in this "
               "cell it stays internal."),
)

DATA = tuple(f"A{number}" for number in range(8))

# The grid ends at the limits of the input contract (0.4 ns) and of Z (0.1 pF). The constraint tables share the
# arc slews on the data axis, so that each data arc starts its input at a table entry of the setup. The searches
# start from guesses near the limits that schematic runs gave at tt with 80 ps edges.
NPG_OR8_1 = Domino(
    name="npg_or8_1",
    ports=DATA + ("CLK", "Z", "VDD", "VSS"),
    pins=tuple(Pin(name, "input", max_transition=0.4) for name in DATA)
         + (Pin("CLK", "input", max_transition=0.4, clock=True),
            Pin("Z", "output", function="CLK&(" + "|".join(DATA) + ")", max_capacitance=0.1)),
    arcs=(Arc("CLK", "Z", "positive_unate"),)
         + tuple(Arc(name, "Z", "positive_unate", timing_type="combinational_rise", edges=("rise",)) for name in DATA),
    slews=(0.02, 0.08, 0.2, 0.4),
    loads=(0.001, 0.005, 0.015, 0.04, 0.1),
    capacitance_slew=0.08,
    specify_slew=0.08,
    specify_load=0.005,
    settle=0.8,
    settle_per_pf=12.0,
    clock="CLK",
    constrained_slews=(0.02, 0.08, 0.2, 0.4),
    clock_slews=(0.02, 0.08, 0.4),
    data_clock_slew=0.08,
    margin=0.02,
    allowance=0.002,
    resolution=0.0005,
    iterations=24,
    guesses=(("rise", 0.02), ("fall", 0.07), ("hold", 0.13), ("low", 0.28)),
    held=((("CLK", 0),), (("CLK", 1),), (("CLK", 1), ("A0", 1))),
    datasheet=("sg13g2_or4_1 tree",
               "npg_or8_1 is a footed domino OR of eight inputs in which a narrow pulse generator (NPG) takes the "
               "place of the contending keeper. G is precharged while CLK is low and discharged through the inputs "
               "when CLK rises, and U is charged only inside the window from CLK rising to P rising, P being CLK "
               "delayed by tau. An input must therefore be set up before CLK rises, may change only while CLK is low "
               "and must never fall while CLK is high. The delay from CLK is taken at the slowest input that is "
               "high alone. The delay from an input A is defined with A rising exactly at its rise setup before "
               "CLK rises (A at 50% when CLK is at 50% less the setup), CLK rising with an 80 ps slew, and is "
               "measured from A at 50% to Z at 50%."),
)

CELLS = {cell.name: cell for cell in (NPG_DLY_1, NPG_OR8_1)}
