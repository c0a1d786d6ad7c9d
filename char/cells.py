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


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    timing_type: str = "combinational"
    when: str = ""
    side: tuple = ()  # (input, level) pairs held while the arc is measured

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

CELLS = {cell.name: cell for cell in (NPG_DLY_1,)}
