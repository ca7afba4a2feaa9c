# ============================================================================
# cells.py   logic cells measured by the skew and edges benches
# ============================================================================

from dataclasses import dataclass
from itertools import product
from typing import Callable

from char.logic import FUNCTIONS, THREE_STATE, parse_function

PREFIX = "tiskew_"


@dataclass(frozen=True)
class Cell:
    name:     str
    inputs:   tuple
    function: Callable      # output level from input levels; None where Y floats
    kit:      str
    unskewed: tuple = ()    # inputs whose arcs run through strong devices on both edges

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    def output(self, bits):
        value = self.function(*bits)
        return None if value is None else int(bool(value))


@dataclass(frozen=True)
class Arc:
    pin:  str
    side: tuple             # (input, level) of every other input

    @property
    def label(self):
        levels = "".join(str(level) for _, level in self.side)
        return self.pin.lower() + (f"_{levels}" if levels else "")


# ---------------------------------------------------------------- cell table
def library_cell(name, kit, unskewed=()):
    """A cell whose inputs and function come from its Liberty function in char/logic.py.

    Where the cell has a three-state condition, Y is None while it holds.
    """
    expression = parse_function(FUNCTIONS[name]["Y"])
    inputs = expression.pins()
    undriven = THREE_STATE.get(name, {}).get("Y")
    condition = parse_function(undriven) if undriven else None

    def output(*bits):
        levels = dict(zip(inputs, bits))
        if condition is not None and condition.value(levels):
            return None
        return expression.value(levels)

    return Cell(name, inputs, output, kit=kit, unskewed=unskewed)


# A new cell needs its function in char/logic.py, a row here and fixtures in
# benches/skew.sp, benches/edges.sp and benches/supply.sp, and an inverter
# also needs its trip fixture in benches/trip.sp.
CELLS = (
    library_cell("tiskew_invh_1", kit="sg13g2_inv_1"),
    library_cell("tiskew_invl_1", kit="sg13g2_inv_1"),
    library_cell("tiskew_nand2h_1", kit="sg13g2_nand2_1"),
    library_cell("tiskew_nor2l_1", kit="sg13g2_nor2_1"),
    library_cell("tiskew_invh_4", kit="sg13g2_inv_4"),
    library_cell("tiskew_invl_4", kit="sg13g2_inv_4"),
    library_cell("tiskew_a21oil_1", kit="sg13g2_a21oi_1"),
    library_cell("tiskew_a21oilc_1", kit="sg13g2_a21oi_1"),
)


def cell_named(name):
    for cell in CELLS:
        if name in (cell.name, cell.short):
            return cell
    raise KeyError(f"no cell {name} in the bench table")


# ---------------------------------------------------------------- vectors
def bits_label(bits):
    return "".join(str(bit) for bit in bits)


def vectors(cell, network):
    """Input vectors that turn on the pull-down ('pd') or pull-up ('pu') network."""
    if network not in ("pd", "pu"):
        raise ValueError(f"unknown network {network!r}")
    level = 0 if network == "pd" else 1
    return [bits for bits in product((0, 1), repeat=len(cell.inputs))
            if cell.output(bits) == level]


def arcs(cell):
    """Skewed arcs: each input that is not unskewed, in every side state that lets it switch Y."""
    found = []
    for index, pin in enumerate(cell.inputs):
        if pin in cell.unskewed:
            continue
        others = [other for other in cell.inputs if other != pin]
        for side in product((0, 1), repeat=len(others)):
            low  = cell.output(side[:index] + (0,) + side[index:])
            high = cell.output(side[:index] + (1,) + side[index:])
            if None not in (low, high) and low != high:
                found.append(Arc(pin, tuple(zip(others, side))))
    return found
