# ============================================================================
# datasheet.py   cell datasheets beside the nearest kit cells
# ============================================================================

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from char.cells import cell_named
from char.characterise import DELAY_MID, RELEASED_SHARE, SLEW_HIGH, SLEW_LOW
from char.edges import EdgeError, fast_edge
from char.figures import FigureError, sim_figures
from char.liberty import (LibertyError, attribute, group, groups, lef_area, plain, read_liberty, table_of,
                          timing_type)
from char.logic import HEADERS, LogicError, cell_logic
from char.netlist import NetlistError, read_netlist

ROOT = Path(__file__).resolve().parents[1]
RULE = "=" * 75

# ---------------------------------------------------------------- reference point
REFERENCE_SLEW_NS = 0.0966
REFERENCE_LOAD_PF = 0.0234

CORNERS    = ("tt", "ss", "ff")
HOT        = ("ff", 125.0)
EDGES      = ("rise", "fall")
PREFIX     = "tiskew_"
KIT_PREFIX = "sg13g2_"

DIGITS       = 4
RATIO_DIGITS = 3

# Droop of the undriven output, as a share of VDD, that the hold testbench times
HOLD_DROOP = 0.1

# ---------------------------------------------------------------- kit views
KIT_STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
               "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
KIT_LEF     = "sg13g2_stdcell.lef"

# ---------------------------------------------------------------- words
KINDS = {"inv": "inverter", "nand2": "two-input NAND gate", "nor2": "two-input NOR gate",
         "a21oi": "AND-NOR gate"}

# The arcs that the supply testbench switches in a cell of more than two
# inputs, as a sentence of the page
SUPPLY_ARCS = {"tiskew_a21oil_1":  "Both switch A2 with A1 high and B1 low.",
               "tiskew_a21oilc_1": "tiskew_a21oilc_1 switches A1 with A2 high and B1 low, because its A2 "
                                   "only enables and disables Y, and sg13g2_a21oi_1 switches A2 with A1 "
                                   "high and B1 low, its slowest arc."}

# The cells whose output use leaves undriven at its high level in another way
# than the hold testbench does: the input that the testbench holds high, the
# edge that leaves the output high in use, and the net that the edge joins it
# to. The column From VDD is then an upper bound, and the page gives no lowest
# clock frequency.
HOLD_HIGH_ENTRY = {"tiskew_a21oilc_1": ("A1", "A1 rising from 000",
                                        "the discharged node between the A1 and A2 NMOS")}

HEADER_PINS = {"VSS":  ("ground", "ground, on both outer rails"),
               "VDD":  ("power", "switched supply on the middle rail, the output of the switch"),
               "TVDD": ("power", "true supply, a Metal2 pin inside the cell"),
               "EN":   ("input", "enable, the switch is on while EN is high"),
               "ENO":  ("output", "enable out for the daisy chain")}


class DatasheetError(ValueError):
    pass


# ============================================================================
# Numbers
# ============================================================================

def fixed(value, digits=DIGITS):
    """A number rounded to a fixed count of significant figures, never in exponent form."""
    if not math.isfinite(value):
        raise DatasheetError(f"cannot print {value!r}")
    rounded = float(f"{value:.{digits - 1}e}")
    if rounded == 0:
        return "0"
    exponent = math.floor(math.log10(abs(rounded)))
    return f"{rounded:.{max(0, digits - 1 - exponent)}f}"


# The kit's drive-4 tables start their loads at 1 fF and 93.6 fF, so they have
# no point at the reference load, and their column says so instead of an
# interpolated figure.
def milli(value):
    return None if value is None else 1e3 * value


def shown(value):
    return "none" if value is None else fixed(value)


def ratio(value, reference, what):
    if not reference > 0 or not value > 0:
        raise DatasheetError(f"{what}: cannot take the ratio of {value:g} to {reference:g}")
    return value / reference


def slowest(delays):
    """The greatest delay over a cell's arcs, as (pin, delay)."""
    if not delays:
        raise DatasheetError("no arc to compare")
    pin = max(delays, key=delays.get)
    return pin, delays[pin]


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def moving(edge):
    return {"rise": "rising", "fall": "falling"}[edge]


# ============================================================================
# Sources
# ============================================================================

def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_STDCELL


@dataclass(frozen=True)
class Sources:
    root:     Path = ROOT
    config:   str = "signoff/tiskew.toml"
    runs:     str = "build/datasheets"
    pictures: str = "build/datasheets/img"
    pages:    str = "doc/datasheets"
    kitref:   str = "build/kitref/kitref_{corner}.lib"
    kit:      Path = field(default_factory=kit_root)

    def path(self, name):
        path = Path(name)
        return path if path.is_absolute() else self.root / path

    def shown(self, path):
        """A path as a page prints it: inside the project, or under the kit's $PDK_ROOT."""
        path = Path(path)
        for base, label in ((self.kit, f"$PDK_ROOT/{KIT_STDCELL}"), (self.root, None)):
            try:
                relative = path.resolve().relative_to(Path(base).resolve())
            except ValueError:
                continue
            return f"{label}/{relative}" if label else str(relative)
        return str(path)

    def kit_liberty(self, corner):
        return self.kit / "lib" / KIT_LIBERTY[corner]

    def kit_lef(self):
        return self.kit / "lef" / KIT_LEF

    def kit_gds_shown(self):
        return f"$PDK_ROOT/{KIT_STDCELL}/gds/sg13g2_stdcell.gds"


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Corner:
    name: str
    vdd:  float
    temp: float

    def label(self, temp=None):
        return f"{self.name}, {self.vdd:.2f} V, {self.temp if temp is None else temp:g} C"


@dataclass(frozen=True)
class Library:
    """The cells of the configuration, their ports and views, and the corners."""
    cells:     tuple
    ports:     dict
    schematic: str
    lef:       str
    liberty:   dict
    corners:   dict


def read_config(sources):
    path = sources.path(sources.config)
    config = read_toml(path)
    try:
        cells = tuple(config["library"]["cells"])
        schematic = config["library"]["schematic"]
        patterns = config["library"]["lef"]
    except KeyError as error:
        raise DatasheetError(f"{path}: no {error} in [library]") from None
    lef = [pattern for pattern in ([patterns] if isinstance(patterns, str) else patterns)
           if "{cell}" in pattern]
    if len(lef) != 1:
        raise DatasheetError(f"{path}: expected one LEF pattern with {{cell}} in [library], found {len(lef)}")
    ports = {entry["name"]: tuple(entry.get("ports", "").split()) for entry in config.get("cell", [])}

    # Corners and their Liberty views come from the included limits
    limits = {}
    include = config.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        included = read_toml(sources.path(name))
        for corner in included.get("corner", []):
            limits[corner.get("name")] = corner
    corners, liberty = {}, {}
    for name in CORNERS:
        if name not in limits:
            raise DatasheetError(f"{path}: no corner {name} in its included limits")
        entry = limits[name]
        try:
            corners[name] = Corner(name, float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: corner {name} has no usable {error}") from None
        files = entry.get("lib", [])
        if len(files) != 1:
            raise DatasheetError(f"{path}: corner {name} should name one Liberty file, names {len(files)}")
        liberty[name] = files[0]
    return Library(cells, ports, schematic, lef[0], liberty, corners)


# ============================================================================
# Liberty views
# ============================================================================

class View:
    """One Liberty file, read once, with the project's error messages."""

    def __init__(self, path, shown, cells):
        self.path, self.shown = Path(path), shown
        self.defaults = set()
        if not self.path.is_file():
            raise DatasheetError(f"cannot read {shown}: no such file")
        try:
            self.library = read_liberty(self.path, cells=cells)
        except LibertyError as error:
            raise DatasheetError(f"{shown}: {error}") from None

    def guarded(self, what, read):
        try:
            return read()
        except LibertyError as error:
            raise DatasheetError(f"{self.shown}: {what}: {error}") from None

    def cell(self, cell):
        return self.guarded(cell, lambda: group(self.library, "cell", cell))

    def number(self, parent, name, what):
        value = self.guarded(what, lambda: attribute(parent, name))
        if not isinstance(value, float) or not math.isfinite(value):
            raise DatasheetError(f"{self.shown}: {what}: {name} is not a number: {value!r}")
        return value

    def pins(self, cell, direction):
        found = [plain(pin.args[0]) for pin in groups(self.cell(cell), "pin")
                 if self.guarded(cell, lambda pin=pin: attribute(pin, "direction")) == direction]
        if not found:
            raise DatasheetError(f"{self.shown}: {cell} has no {direction} pin")
        return found

    def pin(self, cell, pin):
        return self.guarded(f"{cell} pin {pin}", lambda: group(self.cell(cell), "pin", pin))

    def function(self, cell, output):
        return self.guarded(f"{cell} pin {output}", lambda: attribute(self.pin(cell, output), "function"))

    def three_state(self, cell, output):
        """The three_state condition of an output, or None where it is always driven."""
        found = self.guarded(f"{cell} pin {output}", lambda: self.pin(cell, output).get_attributes("three_state"))
        return plain(found[0]) if found else None

    def leakage_pw(self, cell):
        return self.number(self.cell(cell), "cell_leakage_power", cell)

    def capacitance_pf(self, cell, pin):
        return self.number(self.pin(cell, pin), "capacitance", f"{cell} pin {pin}")

    def max_capacitance_pf(self, cell, pin):
        return self.number(self.pin(cell, pin), "max_capacitance", f"{cell} pin {pin}")

    def has_reference(self, table):
        return (any(math.isclose(slew, REFERENCE_SLEW_NS, rel_tol=1e-6) for slew in table.index_1)
                and any(math.isclose(load, REFERENCE_LOAD_PF, rel_tol=1e-6) for load in table.index_2))

    def at_reference(self, table, what):
        for i, slew in enumerate(table.index_1):
            if not math.isclose(slew, REFERENCE_SLEW_NS, rel_tol=1e-6):
                continue
            for j, load in enumerate(table.index_2):
                if math.isclose(load, REFERENCE_LOAD_PF, rel_tol=1e-6):
                    value = table.values[i][j]
                    if not math.isfinite(value):
                        raise DatasheetError(f"{self.shown}: {what}: {value!r} at the reference point")
                    return value
        raise DatasheetError(f"{self.shown}: {what} has no point at input slew {REFERENCE_SLEW_NS:g} ns "
                             f"and load {REFERENCE_LOAD_PF:g} pF")

    # The kit's Liberty gives some arcs once per state of the other inputs
    # (B1 of sg13g2_a21oi_1) beside a default group without a when condition.
    # The default is taken there, which is the arc that a timer without
    # state information uses, and the arc is noted in defaults.
    def arc(self, cell, output, pin, group_name, timing="combinational"):
        what = f"{cell} {pin}->{output} {timing if group_name == 'timing' else group_name}"
        found = [item for item in groups(self.pin(cell, output), group_name)
                 if pin in plain(item.get_attributes("related_pin"))
                 and (group_name != "timing" or timing_type(item) == timing)]
        if not found:
            raise DatasheetError(f"{self.shown}: {what}: no such group")
        if len(found) == 1:
            return found[0]
        defaults = [item for item in found if not item.get_attributes("when")]
        if len(defaults) != 1:
            raise DatasheetError(f"{self.shown}: {what}: {len(found)} groups, of which {len(defaults)} "
                                 "without a when condition")
        self.defaults.add((cell, pin))
        return defaults[0]

    def table(self, cell, output, pin, kind, group_name, timing="combinational"):
        what = f"{cell} {pin}->{output} {kind}" + ("" if timing == "combinational" else f" {timing}")
        item = self.arc(cell, output, pin, group_name, timing)
        return self.guarded(what, lambda: table_of(group(item, kind), what))

    def timing_ns(self, cell, output, pin, kind, off_grid=False, timing="combinational"):
        what = f"{cell} {pin}->{output} {kind}" + ("" if timing == "combinational" else f" {timing}")
        table = self.table(cell, output, pin, kind, "timing", timing)
        if off_grid and not self.has_reference(table):
            return None
        return self.at_reference(table, what)

    def energy_pj(self, cell, output, pin, kind, off_grid=False):
        what = f"{cell} {pin}->{output} {kind}"
        table = self.table(cell, output, pin, kind, "internal_power")
        if off_grid and not self.has_reference(table):
            return None
        return self.at_reference(table, what)


def area_um2(path, shown, cell):
    try:
        return lef_area(path, cell)
    except LibertyError as error:
        message = str(error).replace(str(path), shown)
        raise DatasheetError(f"{shown}: {message}" if shown not in message else message) from None


# ============================================================================
# Bench runs
# ============================================================================

@dataclass(frozen=True)
class Run:
    bench:   str
    folder:  str
    corners: tuple
    temp:    float = None

    def command(self, sources):
        line = f"signoff sim {sources.config} {self.bench}"
        if self.temp is not None:
            line += f" --corner {self.corners[0]} --at temp={self.temp:g}"
        return f"{line} --out {Path(sources.runs) / self.folder}"


RUNS = {"skew":       Run("skew", "skew", ("tt",)),
        "trip":       Run("trip", "trip", CORNERS),
        "supply":     Run("supply", "supply", CORNERS),
        "supply_hot": Run("supply", "supply_hot", ("ff",), HOT[1]),
        "header":     Run("header", "header", CORNERS),
        "header_hot": Run("header", "header_hot", ("ff",), HOT[1]),
        "wake":       Run("wake", "wake", CORNERS),
        "hold":       Run("hold", "hold", CORNERS),
        "hold_hot":   Run("hold", "hold_hot", ("ff",), HOT[1])}


def bench_figures(sources, run, corner, names):
    """Named figures of one run, each returned under its bare name."""
    out = sources.path(sources.runs) / run.folder
    try:
        return sim_figures(out, run.bench, corner, names, temp=run.temp)
    except FigureError as error:
        message = str(error).replace(str(sources.path(sources.runs)), sources.runs)
        raise DatasheetError(f"bench {run.bench}: {message}") from None


# ============================================================================
# Figures of a logic cell
# ============================================================================

def short(name):
    for prefix in (PREFIX, KIT_PREFIX):
        name = name.removeprefix(prefix)
    return name


def kit_of(name):
    try:
        return cell_named(name).kit
    except KeyError:
        raise DatasheetError(f"{name} has no nearest kit cell in char/cells.py and is not a header") from None


@dataclass
class Views:
    own:    dict
    kit:    dict
    kitref: dict


def read_views(sources, library, kits):
    own = {corner: View(sources.path(library.liberty[corner]), library.liberty[corner], list(library.cells))
           for corner in CORNERS}
    if not kits:
        return Views(own, {}, {})
    kit = {corner: View(sources.kit_liberty(corner), sources.shown(sources.kit_liberty(corner)), kits)
           for corner in CORNERS}
    kitref = {}
    for corner in CORNERS:
        name = sources.kitref.format(corner=corner)
        kitref[corner] = View(sources.path(name), name, kits)
    return Views(own, kit, kitref)


def input_order(library, cell, view):
    """Input pins in port order, as the supply bench labels its states."""
    pins = view.pins(cell, "input")
    ports = [port for port in library.ports.get(cell, ()) if port in pins]
    if sorted(ports) != sorted(pins):
        raise DatasheetError(f"{cell}: the ports of its [[cell]] entry ({' '.join(library.ports.get(cell, ())) or 'none'}) "
                             f"do not hold its Liberty inputs {' '.join(pins)}")
    return ports


@dataclass
class Logic:
    name:             str
    kit:              str
    declared:         float
    fast:             str
    inputs:           list
    output:           str
    function:         str
    undriven:         str = None
    table:            list = field(default_factory=list)
    floating:         list = field(default_factory=list)
    three_state_only: list = field(default_factory=list)
    pins:             list = field(default_factory=list)
    area:             tuple = ()
    skew:             dict = field(default_factory=dict)
    trip:             dict = field(default_factory=dict)
    timing:           list = field(default_factory=list)
    three_state_arcs: list = field(default_factory=list)
    energy:           list = field(default_factory=list)
    defaults:         list = field(default_factory=list)
    supply:           list = field(default_factory=list)
    leakage:          list = field(default_factory=list)
    hot:              list = field(default_factory=list)
    hold:             list = field(default_factory=list)

    @property
    def short(self):
        return short(self.name)

    @property
    def kit_short(self):
        return short(self.kit)

    @property
    def inverter(self):
        return len(self.inputs) == 1

    @property
    def skew_class(self):
        return "HI" if self.fast == "rise" else "LO"

    @property
    def undriven_words(self):
        """When the output floats, in words."""
        if len(self.floating) == 1:
            return f"while {levels_words(self.inputs, self.floating[0])}"
        return f"while {self.undriven} holds"


def hold_entry_words(cell):
    """How use leaves the output high, where the hold testbench lets it go otherwise, in words."""
    if cell.name not in HOLD_HIGH_ENTRY:
        return []
    held, entry, node = HOLD_HIGH_ENTRY[cell.name]
    out = cell.output
    return [f"The testbench lets go of {out} with {held} already high.",
            f"In use {out} is left high only by {entry}, which joins it to {node}, and {out} then falls",
            f"by {HOLD_DROOP:.0%} of VDD sooner than the column From VDD gives, at every corner, so that column",
            "is an upper bound."]


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" and {items[-1]}"


def levels_words(inputs, state):
    """Input levels in words, as in A1 is high and A2 and B1 are low."""
    parts = []
    for bit, word in (("1", "high"), ("0", "low")):
        pins = [pin for pin, level in zip(inputs, state) if level == bit]
        if pins:
            parts.append(f"{listed(pins)} {'is' if len(pins) == 1 else 'are'} {word}")
    return " and ".join(parts)


def read_logic(view, library, name, output, function, condition):
    """The cell's logic from its Liberty function and three_state condition, with its arcs."""
    try:
        logic = cell_logic(name, library.ports.get(name, ()), {name: {output: function}},
                           {name: {output: condition}} if condition else {})
        return logic, logic.arcs()
    except LogicError as error:
        raise DatasheetError(f"{view.shown}: {error}") from None


def enable_edges(logic, arc):
    """Output edges of a three-state arc's enable: rise where it drives the output high."""
    enabling = 1 if arc.sense == "positive_unate" else 0
    levels = {logic.level(arc.output, dict(state, **{arc.pin: enabling})) for state in arc.states}
    return [edge for edge, level in (("rise", 1), ("fall", 0)) if level in levels]


def output_change(timing, edge):
    """Z to 1 for an enable that rises, and 0 to Z for a disable that Liberty calls a rise."""
    if timing == "three_state_enable":
        return f"Z to {1 if edge == 'rise' else 0}"
    return f"{0 if edge == 'rise' else 1} to Z"


def logic_figures(sources, library, views, name):
    kit = kit_of(name)
    tt, kit_tt, ref_tt = views.own["tt"], views.kit["tt"], views.kitref["tt"]
    try:
        declared = read_netlist(sources.path(library.schematic.format(cell=name)), cell=name).skew
        fast = fast_edge(declared)
    except (NetlistError, EdgeError) as error:
        raise DatasheetError(f"{name}: {error}") from None

    outputs = tt.pins(name, "output")
    if len(outputs) != 1:
        raise DatasheetError(f"{tt.shown}: {name} has {len(outputs)} outputs, the datasheet takes one")
    output = outputs[0]
    inputs = input_order(library, name, tt)
    for view in (kit_tt, ref_tt):
        if sorted(view.pins(kit, "input")) != sorted(inputs) or view.pins(kit, "output") != [output]:
            raise DatasheetError(f"{view.shown}: {kit} has other pins than {name}")
    if len(inputs) > 2 and name not in SUPPLY_ARCS:
        raise DatasheetError(f"{name}: the arc of the supply testbench is not named in SUPPLY_ARCS "
                             "of char/datasheet.py")
    function = tt.function(name, output)
    condition = tt.three_state(name, output)
    logic, arcs = read_logic(tt, library, name, output, function, condition)
    cell = Logic(name, kit, declared, fast, inputs, output, function, condition)

    # Truth table, Z where nothing drives the output
    for levels in logic.vectors():
        state = "".join(str(levels[pin]) for pin in inputs)
        level = logic.level(output, levels)
        cell.table.append((state, "Z" if level is None else str(level)))
        if level is None:
            cell.floating.append(state)
    combinational = [arc.pin for arc in arcs if arc.kind == "combinational"]
    cell.three_state_only = [pin for pin in inputs if pin not in combinational]

    # Pins
    for pin in inputs:
        cell.pins.append((pin, "input", "capacitance", [1e3 * tt.capacitance_pf(name, pin),
                                                        1e3 * kit_tt.capacitance_pf(kit, pin),
                                                        1e3 * ref_tt.capacitance_pf(kit, pin)]))
    cell.pins.append((output, "output", "max_capacitance", [1e3 * tt.max_capacitance_pf(name, output),
                                                            1e3 * kit_tt.max_capacitance_pf(kit, output),
                                                            1e3 * ref_tt.max_capacitance_pf(kit, output)]))
    if condition:
        cell.pins.append((output, "output", "capacitance, driver off",
                          [1e3 * tt.capacitance_pf(name, output), None, None]))

    # Area
    lef = sources.path(library.lef.format(cell=name))
    own_area = area_um2(lef, library.lef.format(cell=name), name)
    kit_area = area_um2(sources.kit_lef(), sources.shown(sources.kit_lef()), kit)
    cell.area = (own_area, kit_area, ratio(own_area, kit_area, f"{name} area"))

    # Skew and trip point
    figures = bench_figures(sources, RUNS["skew"], "tt",
                            [f"{cell.short}_skew", f"{cell.short}_error_pct", f"{cell.kit_short}_skew"])
    cell.skew = {"measured": figures[f"{cell.short}_skew"], "error_pct": figures[f"{cell.short}_error_pct"],
                 "kit": figures[f"{cell.kit_short}_skew"]}
    if cell.inverter:
        against = f"{cell.short}_above_kit_mv" if fast == "rise" else f"{cell.short}_below_kit_mv"
        for corner in CORNERS:
            figures = bench_figures(sources, RUNS["trip"], corner,
                                    [f"{cell.short}_trip_mv", f"{cell.kit_short}_trip_mv", against])
            cell.trip[corner] = (figures[f"{cell.short}_trip_mv"], figures[f"{cell.kit_short}_trip_mv"],
                                 figures[against])

    # Delay, transition and energy at the reference point
    for pin in combinational:
        for kind, edge in (("cell_{}", fast), ("cell_{}", other_edge(fast)),
                           ("{}_transition", fast), ("{}_transition", other_edge(fast))):
            table = kind.format(edge)
            cell.timing.append((pin, table, edge, [1e3 * tt.timing_ns(name, output, pin, table),
                                                   milli(kit_tt.timing_ns(kit, output, pin, table, True)),
                                                   1e3 * ref_tt.timing_ns(kit, output, pin, table)]))
        for edge in EDGES:
            table = f"{edge}_power"
            cell.energy.append((pin, table, edge, [1e3 * tt.energy_pj(name, output, pin, table),
                                                   milli(kit_tt.energy_pj(kit, output, pin, table, True)),
                                                   1e3 * ref_tt.energy_pj(kit, output, pin, table)]))
    cell.defaults = [pin for pin in combinational if (kit, pin) in kit_tt.defaults]

    # Three-state enable and disable
    for arc in arcs:
        if arc.kind != "three_state":
            continue
        enables = enable_edges(logic, arc)
        for timing, edges in (("three_state_enable", enables),
                              ("three_state_disable", [other_edge(edge) for edge in enables])):
            for edge in edges:
                for table in (f"cell_{edge}", f"{edge}_transition"):
                    value = 1e3 * tt.timing_ns(name, output, arc.pin, table, timing=timing)
                    cell.three_state_arcs.append((arc.pin, timing, table, output_change(timing, edge), value))

    # Supply current
    kinds = ("peak_ua", "didt_ma_ns", "charge_fc")
    for corner in CORNERS:
        names = [f"{who}_{edge}_{kind}" for who in (cell.short, cell.kit_short)
                 for edge in EDGES for kind in kinds]
        figures = bench_figures(sources, RUNS["supply"], corner, names)
        for edge in EDGES:
            cell.supply.append((corner, edge, [figures[f"{who}_{edge}_{kind}"]
                                               for kind in kinds for who in (cell.short, cell.kit_short)]))

    # Leakage
    for corner in CORNERS:
        cell.leakage.append((corner, [views.own[corner].leakage_pw(name),
                                      views.kit[corner].leakage_pw(kit),
                                      views.kitref[corner].leakage_pw(kit)]))
    states = [state for state, _ in cell.table]
    names = [f"{who}_leak_{state}_na" for state in states for who in (cell.short, cell.kit_short)]
    names += [f"{cell.short}_leak_na", f"{cell.kit_short}_leak_na"]
    figures = bench_figures(sources, RUNS["supply_hot"], HOT[0], names)
    for state in states:
        cell.hot.append((state, [figures[f"{cell.short}_leak_{state}_na"],
                                 figures[f"{cell.kit_short}_leak_{state}_na"]]))
    cell.hot.append(("worst", [figures[f"{cell.short}_leak_na"], figures[f"{cell.kit_short}_leak_na"]]))

    # Hold of the undriven output
    if condition:
        names = [f"{cell.short}_hold_high_us", f"{cell.short}_hold_low_us"]
        for corner in CORNERS:
            figures = bench_figures(sources, RUNS["hold"], corner, names)
            cell.hold.append((library.corners[corner].label(), [figures[figure] for figure in names]))
        figures = bench_figures(sources, RUNS["hold_hot"], HOT[0], names)
        cell.hold.append((library.corners[HOT[0]].label(HOT[1]), [figures[figure] for figure in names]))
    return cell


def index_row(cell):
    """Area, fast-edge delay and fast-edge peak current of a cell, each over its kit cell's."""
    delay = f"cell_{cell.fast}"
    own = {pin: values[0] for pin, table, _, values in cell.timing if table == delay}
    kit = {pin: values[2] for pin, table, _, values in cell.timing if table == delay}
    peak = {edge: values for corner, edge, values in cell.supply if corner == "tt"}[cell.fast]
    return (cell.area[2],
            ratio(slowest(own)[1], slowest(kit)[1], f"{cell.name} fast-edge delay"),
            ratio(peak[0], peak[1], f"{cell.name} fast-edge peak current"))


# ============================================================================
# Figures of a header
# ============================================================================

@dataclass
class Header:
    name:    str
    pins:    list = field(default_factory=list)
    area:    float = 0.0
    switch:  list = field(default_factory=list)
    wake:    list = field(default_factory=list)

    @property
    def short(self):
        return short(self.name)


def header_figures(sources, library, views, name):
    cell = Header(name)
    tt = views.own["tt"]
    inputs, outputs = tt.pins(name, "input"), tt.pins(name, "output")
    for pin in library.ports.get(name, ()):
        if pin not in HEADER_PINS:
            raise DatasheetError(f"{name}: no description of pin {pin}")
        direction, use = HEADER_PINS[pin]
        if pin in inputs:
            figure = fixed(1e3 * tt.capacitance_pf(name, pin))
        elif pin in outputs:
            figure = fixed(1e3 * tt.max_capacitance_pf(name, pin))
        else:
            figure = "none"
        cell.pins.append((pin, direction, figure, use))
    listed = [pin for pin, *_ in cell.pins]
    missing = [pin for pin in inputs + outputs if pin not in listed]
    if missing:
        raise DatasheetError(f"{name}: Liberty pins {' '.join(missing)} are not among its ports")

    lef = library.lef.format(cell=name)
    cell.area = area_um2(sources.path(lef), lef, name)

    # Switch and wake
    names = [f"{cell.short}_on_ohm", f"{cell.short}_off_leak_na"]
    for corner in CORNERS:
        figures = bench_figures(sources, RUNS["header"], corner, names)
        cell.switch.append((library.corners[corner].label(), [figures[name] for name in names]))
    figures = bench_figures(sources, RUNS["header_hot"], HOT[0], names)
    cell.switch.append((library.corners[HOT[0]].label(HOT[1]), [figures[name] for name in names]))

    names = [f"{cell.short}_{kind}" for kind in ("wake_ns", "peak_chain_ma", "peak_all_ma", "peak_ratio",
                                                "didt_chain_ma_ns", "didt_all_ma_ns")]
    for corner in CORNERS:
        figures = bench_figures(sources, RUNS["wake"], corner, names)
        cell.wake.append((library.corners[corner].label(), [figures[name] for name in names]))
    return cell


# ============================================================================
# reStructuredText
# ============================================================================

class Page:
    def __init__(self, name, about):
        self.lines = [f".. {RULE}",
                      f".. {name}.rst   {about}, written by char/datasheet.py",
                      f".. {RULE}",
                      ""]
        self.sections = 0
        self.tables = 0

    def title(self, text):
        self.lines += [text, "=" * len(text), ""]

    def section(self, text):
        self.sections += 1
        heading = f"{self.sections}. {text}"
        self.lines += [heading, "-" * len(heading), ""]

    def text(self, *sentences):
        self.lines += [" ".join(sentences), ""]

    def table(self, caption, header, rows):
        self.tables += 1
        self.lines += [f".. list-table:: Table {self.tables}. {caption}",
                       "   :header-rows: 1", ""]
        for row in [header] + rows:
            self.lines.append(f"   * - {row[0]}")
            self.lines += [f"     - {item}" for item in row[1:]]
        self.lines.append("")

    def image(self, path, alt):
        self.lines += [f".. image:: {path}", f"   :alt: {alt}", ""]

    def result(self):
        while self.lines[-1] == "":
            self.lines.pop()
        return "\n".join(self.lines) + "\n"


def picture_path(sources, name):
    picture = sources.path(sources.pictures) / f"{name}.png"
    if not picture.is_file():
        raise DatasheetError(f"no layout picture {sources.shown(picture)}: run make datasheets")
    return os.path.relpath(picture, sources.path(sources.pages))


def corners_label(corners):
    return corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + f" and {corners[-1]}"


def kind_of(cell):
    return KINDS.get(cell.kit_short.rsplit("_", 1)[0], "gate")


def logic_page(sources, library, cell):
    page = Page(cell.name, f"datasheet of {cell.name}")
    drive = cell.short.rsplit("_", 1)[-1]
    slow = other_edge(cell.fast)
    page.title(cell.name)
    page.text(f"{cell.name} is a {cell.skew_class}-skew {kind_of(cell)} of drive {drive}.",
              f"Its declared skew is {cell.declared:g}, so its {moving(cell.fast)} output is the fast",
              f"edge and its {moving(slow)} output the slow edge.",
              *([f"It leaves {cell.output} undriven {cell.undriven_words}, as section 1 describes."]
                if cell.undriven else []),
              f"Its nearest kit cell is {cell.kit}, whose figures stand beside its own.",
              "The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted",
              f"holds {cell.kit} extracted and characterised like the Tiskew cells, which is the",
              "comparison on equal terms.")

    # Function
    page.section("Function")
    if cell.undriven:
        page.text(f"The output is {cell.output} = {cell.function}, except that nothing drives {cell.output}",
                  f"{cell.undriven_words}, which the Liberty files state as the three_state condition",
                  f"{cell.undriven}.",
                  f"{cell.output} then floats and holds its last level by the charge on the net, for the",
                  "time that the Hold time section gives.",
                  f"Z marks that state in the truth table, which follows.")
    else:
        page.text(f"The output is {cell.output} = {cell.function}, and the truth table follows.")
    page.table("Truth table", cell.inputs + [cell.output],
               [list(state) + [level] for state, level in cell.table])

    # Pins
    page.section("Pins")
    page.text("The pins are listed below with the capacitance of each input and the max_capacitance",
              "of the output, both in fF from the tt Liberty files.",
              *([f"The capacitance of {cell.output} is taken with its driver off {cell.undriven_words}.",
                 f"{cell.kit} always drives its output, so it has no such figure."] if cell.undriven else []),
              "VDD and VSS are the supply and ground pins on the rails of the kit's CoreSite.")
    page.table("Pins", ["Pin", "Direction", "Figure", "Tiskew (fF)", "Kit Liberty (fF)", "Kit extracted (fF)"],
               [[pin, direction, figure] + [shown(value) for value in values]
                for pin, direction, figure, values in cell.pins])

    # Area
    page.section("Area")
    page.text("The area is the size of the LEF abstract, as placed in the row.")
    page.table("Area", ["Tiskew (um2)", "Kit (um2)", "Ratio to the kit"],
               [[fixed(cell.area[0]), fixed(cell.area[1]), fixed(cell.area[2], RATIO_DIGITS)]])

    # Skew
    page.section("Skew")
    page.text("The declared skew is the one stated in the cell's schematic netlist.",
              "The extracted skew is the worst pull-down over the worst pull-up drive current of the",
              "extracted netlist at tt, from the skew testbench, and the kit cell's is the skew of one",
              "vector of each of its networks from the same run.")
    page.table("Skew", ["Figure", "Tiskew", "Kit extracted"],
               [["declared skew", f"{cell.declared:g}", "none"],
                ["extracted skew", fixed(cell.skew["measured"]), fixed(cell.skew["kit"])],
                ["error against the declared skew (%)", fixed(cell.skew["error_pct"]), "none"]])

    # Trip point
    if cell.inverter:
        against = "above" if cell.fast == "rise" else "below"
        page.section("Trip point")
        page.text("The trip point is the input voltage at which the output equals the input, found by a",
                  f"DC sweep of the extracted {cell.name} and {cell.kit} in one run of the trip testbench.")
        page.table("Trip point", ["Corner", "Tiskew (mV)", "Kit extracted (mV)", f"Tiskew {against} the kit (mV)"],
                   [[library.corners[corner].label()] + [fixed(value) for value in values]
                    for corner, values in cell.trip.items()])

    # Delay and transition
    alone = listed(cell.three_state_only) if cell.three_state_only else None
    page.section("Delay and transition")
    page.text("The delays and transitions are read from the tt tables at the reference point, an input",
              f"slew of {fixed(1e3 * REFERENCE_SLEW_NS, 3)} ps and a load of {fixed(1e3 * REFERENCE_LOAD_PF, 3)} fF,",
              "and are given in ps.",
              f"The {moving(cell.fast)} output is the fast edge.",
              *(["The kit's shipped Liberty has no point at that load for this kit cell, so its column",
                 "holds none."] if any(values[1] is None for _, _, _, values in cell.timing) else []),
              *([f"The kit's shipped Liberty gives the {listed(cell.defaults)} arc once for each state of the",
                 "other inputs and once without a when condition, and its column takes the latter."]
                if cell.defaults else []),
              *([f"{alone} of {cell.name} has no combinational arc, because every edge of it that",
                 f"changes {cell.output} starts or ends with {cell.output} undriven. Its arcs are three-state",
                 f"ones, given in Table {page.tables + 2}."] if alone else []))
    page.table("Delay and transition at the reference point",
               ["Input", "Table", "Edge", "Tiskew (ps)", "Kit Liberty (ps)", "Kit extracted (ps)"],
               [[pin, table, "fast" if edge == cell.fast else "slow"] + [shown(value) for value in values]
                for pin, table, edge, values in cell.timing])

    # Three-state enable and disable
    if cell.three_state_arcs:
        page.section("Three-state enable and disable")
        page.text("An enable drives the output out of the undriven state and a disable returns it there.",
                  f"The enable delay runs from the input's {DELAY_MID:.0%} point to the output's, with the",
                  "output held at the opposite rail until the input starts to move.",
                  "A disable hardly moves the output, so its delay runs from the input's",
                  f"{DELAY_MID:.0%} point until the driver's current into the held output is down to",
                  f"{RELEASED_SHARE:.0%} of its value before the edge, and its transition is the time that the",
                  f"current takes from {SLEW_HIGH:.0%} to {SLEW_LOW:.0%} of that value. Neither depends on the load.",
                  "The figures are read from the tt three_state_enable and three_state_disable tables at the",
                  "reference point, in ps.",
                  f"{cell.kit} always drives its output, so no kit figure stands beside these.")
        page.table("Three-state arcs at the reference point",
                   ["Input", "Timing type", "Table", "Output", "Tiskew (ps)"],
                   [[pin, timing, table, change, fixed(value)]
                    for pin, timing, table, change, value in cell.three_state_arcs])

    # Switching energy
    page.section("Switching energy")
    page.text("The switching energy of each output edge is read from the tt internal power tables at the",
              "reference point, in fJ.",
              "rise_power is the energy drawn from VDD during a rising output less leakage and the load's",
              "C V^2, and fall_power is the energy drawn from VDD during a falling output less leakage.",
              "A fall_power value can be negative where the input edge returns gate charge to VDD through",
              "the PMOS overlap capacitance.",
              "The Kit extracted column follows the same convention. The kit's shipped Liberty files do",
              "not state theirs, so the Kit Liberty column is given for reference only.",
              *([f"The kit's {listed(cell.defaults)} figure again comes from its group without a when",
                 "condition."] if cell.defaults else []),
              *([f"The three-state arcs carry no internal power table{f', so {alone} has no row' if alone else ''}."]
                if cell.three_state_arcs else []))
    page.table("Switching energy at the reference point",
               ["Input", "Table", "Edge", "Tiskew (fJ)", "Kit Liberty (fJ)", "Kit extracted (fJ)"],
               [[pin, table, "fast" if edge == cell.fast else "slow"] + [shown(value) for value in values]
                for pin, table, edge, values in cell.energy])

    # Supply current
    page.section("Supply current")
    page.text(f"The supply testbench drives {cell.name} and {cell.kit} in one run at the reference slew,",
              "each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source.",
              *([SUPPLY_ARCS[cell.name]] if cell.name in SUPPLY_ARCS else []),
              "For each output edge it gives the peak current drawn from VDD, the peak rate of change",
              "of that current and the charge drawn from VDD.")
    page.table("Supply current on each output edge",
               ["Corner", "Output edge", "Peak, Tiskew (uA)", "Peak, kit (uA)", "dI/dt, Tiskew (mA/ns)",
                "dI/dt, kit (mA/ns)", "Charge, Tiskew (fC)", "Charge, kit (fC)"],
               [[library.corners[corner].label(), f"{edge} ({'fast' if edge == cell.fast else 'slow'})"]
                + [fixed(value) for value in values] for corner, edge, values in cell.supply])

    # Leakage
    page.section("Leakage")
    page.text("The leakage power at the three corners is the cell_leakage_power of the Liberty files, in pW.")
    page.table("Leakage power",
               ["Corner", "Tiskew (pW)", "Kit Liberty (pW)", "Kit extracted (pW)"],
               [[library.corners[corner].label()] + [fixed(value) for value in values]
                for corner, values in cell.leakage])
    hot = library.corners[HOT[0]].label(HOT[1])
    page.text(f"Leakage is highest on fast silicon when hot, which no shipped corner covers, so the supply",
              f"testbench also gives the current drawn from VDD in every input state at {hot}, in nA.",
              f"A state lists the input levels in the order {' '.join(cell.inputs)}.",
              *([f"In state {listed(cell.floating)} nothing drives {cell.output} of {cell.name}, which settles",
                 "where the leakage of its two networks balances."] if cell.floating else []))
    page.table(f"Leakage current at {hot}", ["Input state", "Tiskew (nA)", "Kit extracted (nA)"],
               [[state] + [fixed(value) for value in values] for state, values in cell.hot])

    # Hold time
    if cell.hold:
        page.section("Hold time")
        page.text(f"Nothing drives {cell.output} {cell.undriven_words}, so it keeps its last level only by",
                  "the charge on the net, which the leakage of the two networks drains.",
                  f"The hold testbench lets go of {cell.output} at each rail in that state and gives the time",
                  f"for it to move by {HOLD_DROOP:.0%} of VDD, in us.",
                  *hold_entry_words(cell),
                  f"The cell alone loads {cell.output}. The hold grows in proportion to the capacitance on the",
                  f"net, so wire and added load lengthen it, but the inputs that {cell.output} drives also draw",
                  "gate leakage from it, which shortens the hold and weighs most at ff and -40 C.")
        page.table("Hold time of the undriven output",
                   ["Corner", f"From VDD, {cell.output} high (us)", f"From 0 V, {cell.output} low (us)"],
                   [[corner] + [fixed(value) for value in values] for corner, values in cell.hold])
        corner, rail, hold = min(((corner, rail, value) for corner, values in cell.hold
                                  for rail, value in zip(("VDD", "0 V"), values)), key=lambda item: item[2])
        page.text(f"{cell.output} must be driven again within the hold time once it is left undriven.",
                  "In a precharged pipeline it is driven every half cycle, so the half period must stay",
                  f"below the shortest hold, {fixed(hold)} us from {rail} at {corner}.",
                  f"No lowest clock frequency is given for {cell.output} left high." if cell.name in HOLD_HIGH_ENTRY
                  else f"That sets a lowest clock frequency of {fixed(1 / (2 * hold))} MHz at an even duty cycle.")

    # Layout
    page.section("Layout")
    page.text(f"{cell.name} is drawn on the left and {cell.kit} on the right, at the same scale.")
    page.image(picture_path(sources, cell.name), f"layout of {cell.name} beside {cell.kit}")

    # Sources
    page.section("Sources")
    source_table(page, sources, [
        ("declared skew", f"the schematic netlist {library.schematic.format(cell=cell.name)}"),
        ("area", f"{library.lef.format(cell=cell.name)} and {sources.shown(sources.kit_lef())}, read by KLayout"),
        ("Tiskew pins, delays, energy and leakage power",
         ", ".join(library.liberty[corner] for corner in CORNERS)),
        ("Kit Liberty column", ", ".join(sources.shown(sources.kit_liberty(corner)) for corner in CORNERS)),
        ("Kit extracted column of the Liberty figures",
         ", ".join(sources.kitref.format(corner=corner) for corner in CORNERS)),
        ("extracted skew", run_words(sources, RUNS["skew"]))]
        + ([("trip point", run_words(sources, RUNS["trip"]))] if cell.inverter else [])
        + [("supply current", run_words(sources, RUNS["supply"])),
           (f"leakage current at {hot}", run_words(sources, RUNS["supply_hot"]))]
        + ([("hold time", run_words(sources, RUNS["hold"])),
            (f"hold time at {hot}", run_words(sources, RUNS["hold_hot"]))] if cell.hold else [])
        + [("layout picture", f"build/gds/{cell.name}.gds and {sources.kit_gds_shown()}, drawn by KLayout")])
    return page.result()


def run_words(sources, run):
    return f"``{run.command(sources)}`` at {corners_label(run.corners)}, on the extracted netlists"


def source_table(page, sources, rows):
    page.text("Every figure on this page was read from the files and runs below, which ``make datasheets``",
              f"runs with the configuration {sources.config}.")
    page.table("Sources", ["Figures", "Read from"], [list(row) for row in rows])


def header_page(sources, library, cell):
    page = Page(cell.name, f"datasheet of {cell.name}")
    page.title(cell.name)
    page.text(f"{cell.name} is a double-height header switch of drive {cell.short.rsplit('_', 1)[-1]} on its own",
              "site, TiskewHdrSite.",
              "It switches the middle VDD rail of its row pair from the true supply TVDD while EN is",
              "high, and passes EN on to ENO for the daisy chain.",
              "The kit has no switch cell, so no kit figure stands beside the header's.")

    # Function
    page.section("Function")
    page.text("ENO follows EN through the switch gate driver and a second inverter, as the truth table shows.")
    page.table("Truth table", ["EN", "ENO", "Switch, TVDD to VDD"], [["0", "0", "off"], ["1", "1", "on"]])

    # Pins
    page.section("Pins")
    page.text("The pins are listed below. The figure of EN is its capacitance and that of ENO its",
              "max_capacitance, both in fF from the tt Liberty file.")
    page.table("Pins", ["Pin", "Direction", "Figure (fF)", "Use"], [list(row) for row in cell.pins])

    # Area
    page.section("Area")
    page.text(f"The area of the LEF abstract is {fixed(cell.area)} um2, which covers two rows.")

    # Switch
    page.section("Switch")
    page.text("The on-resistance is taken from TVDD to the switched VDD with EN high and a small voltage",
              "across the switch, where it is linear. The off-state leakage is the current drawn from TVDD with EN low and the",
              "switched VDD held at 0 V. Both come from the header testbench on the extracted cell.")
    page.table("On-resistance and off-state leakage",
               ["Corner", "On-resistance (ohm)", "Off-state leakage (nA)"],
               [[corner] + [fixed(value) for value in values] for corner, values in cell.switch])
    page.text("The rated load current is not given, because the header testbench does not print it yet.")

    # Wake
    page.section("Wake")
    page.text(f"The wake testbench joins the switched VDD of eight {cell.name} on one rail and runs twice",
              "from the same state, once with EN passed down the chain from ENO to EN and once with every",
              "EN driven together. The wake time runs from the first EN edge until every switched node is",
              "above 95% of TVDD on the chain. The peak current and its largest rate of change are taken at",
              "the TVDD source behind the package path.")
    page.table("Wake of eight headers",
               ["Corner", "Wake time (ns)", "Peak, chain (mA)", "Peak, together (mA)", "Peak ratio",
                "dI/dt, chain (mA/ns)", "dI/dt, together (mA/ns)"],
               [[corner] + [fixed(value) for value in values] for corner, values in cell.wake])

    # Layout
    page.section("Layout")
    page.text(f"{cell.name} is drawn below. The kit has no switch cell to draw beside it.")
    page.image(picture_path(sources, cell.name), f"layout of {cell.name}")

    # Sources
    page.section("Sources")
    hot = library.corners[HOT[0]].label(HOT[1])
    source_table(page, sources, [
        ("pin figures", library.liberty["tt"]),
        ("area", f"{library.lef.format(cell=cell.name)}, read by KLayout"),
        ("on-resistance and off-state leakage", run_words(sources, RUNS["header"])),
        (f"on-resistance and off-state leakage at {hot}", run_words(sources, RUNS["header_hot"])),
        ("wake", run_words(sources, RUNS["wake"])),
        ("layout picture", f"build/gds/{cell.name}.gds, drawn by KLayout")])
    return page.result()


def index_page(sources, library, rows, alone):
    page = Page("index", "index of the cell datasheets")
    page.title("Tiskew cell datasheets")
    page.text("Each cell of the library has a datasheet of one page. The table gives each cell's area,",
              "fast-edge delay and fast-edge peak supply current as ratios to its nearest kit cell.",
              "The delay is that of the slowest arc at the reference point of the tt Liberty files, against",
              "the kit cell extracted and characterised like the Tiskew cells, and the peak current is",
              "that of the supply testbench at tt.",
              *([f"An input with only three-state arcs ({'; '.join(alone)}) is left out of the delay, and so is",
                 "the kit cell's arc from it."] if alone else []),
              "The kit has no switch cell, so a header has no ratios.")
    page.table("Ratios to the nearest kit cell",
               ["Cell", "Kit cell", "Area", "Fast-edge delay", "Fast-edge peak current"],
               [[f"`{name} <{name}.rst>`_", kit] + [value if isinstance(value, str) else fixed(value, RATIO_DIGITS)
                                                for value in values] for name, kit, values in rows])
    page.text("The ratios were computed from the files and runs below, which ``make datasheets`` runs",
              f"with the configuration {sources.config}.")
    page.table("Sources", ["Figures", "Read from"],
               [["area", f"{library.lef.format(cell='CELL')} and {sources.shown(sources.kit_lef())}, read by KLayout"],
                ["delay", f"{library.liberty['tt']} and {sources.kitref.format(corner='tt')}"],
                ["peak current", run_words(sources, Run("supply", "supply", ("tt",)))]])
    return page.result()


# ============================================================================
# Generation
# ============================================================================

def generate(sources):
    """Text of every page, by file name, or a DatasheetError on the first missing or garbled input."""
    library = read_config(sources)
    kits = []
    for name in library.cells:
        if name not in HEADERS:
            kit = kit_of(name)
            if kit not in kits:
                kits.append(kit)
    views = read_views(sources, library, kits)

    pages, rows, alone = {}, [], []
    for name in library.cells:
        if name in HEADERS:
            cell = header_figures(sources, library, views, name)
            pages[f"{name}.rst"] = header_page(sources, library, cell)
            rows.append((name, "none", ["none", "none", "none"]))
        else:
            cell = logic_figures(sources, library, views, name)
            pages[f"{name}.rst"] = logic_page(sources, library, cell)
            rows.append((name, cell.kit, list(index_row(cell))))
            if cell.three_state_only:
                alone.append(f"{listed(cell.three_state_only)} of {name}")
    pages["index.rst"] = index_page(sources, library, rows, alone)
    return pages


def write(pages, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("*.rst"):
        if stale.name not in pages:
            stale.unlink()
    for name, text in pages.items():
        (out / name).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet",
                                     description="Write the cell datasheets and their index.")
    parser.add_argument("--config", default=Sources.config, help="sign-off configuration")
    parser.add_argument("--runs", default=Sources.runs, help="folder of the signoff sim runs")
    parser.add_argument("--pictures", default=Sources.pictures, help="folder of the layout pictures")
    parser.add_argument("--kitref", default=Sources.kitref, help="Liberty of the extracted kit cells")
    parser.add_argument("--out", default=Sources.runs, help="folder for CELL.rst and index.rst")
    args = parser.parse_args(argv)

    sources = Sources(root=Path.cwd(), config=args.config, runs=args.runs, pictures=args.pictures,
                      kitref=args.kitref)
    try:
        pages = generate(sources)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(pages, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
