# ============================================================================
# datasheet.py   cell datasheets beside the nearest kit cells
# ============================================================================

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from char.cells import cell_named
from char.edges import EdgeError, fast_edge
from char.figures import FigureError, sim_figures
from char.liberty import (LibertyError, attribute, group, groups, lef_area, plain, power_table,
                          read_liberty, timing_table)
from char.logic import HEADERS, LogicError, parse_function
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

# ---------------------------------------------------------------- kit views
KIT_STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
               "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
KIT_LEF     = "sg13g2_stdcell.lef"

# ---------------------------------------------------------------- words
KINDS = {"inv": "inverter", "nand2": "two-input NAND gate", "nor2": "two-input NOR gate"}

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

    def timing_ns(self, cell, output, pin, kind, off_grid=False):
        what = f"{cell} {pin}->{output} {kind}"
        table = self.guarded(what, lambda: timing_table(self.library, cell, output, pin, kind))
        if off_grid and not self.has_reference(table):
            return None
        return self.at_reference(table, what)

    def energy_pj(self, cell, output, pin, kind, off_grid=False):
        what = f"{cell} {pin}->{output} {kind}"
        table = self.guarded(what, lambda: power_table(self.library, cell, output, pin, kind))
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
        "wake":       Run("wake", "wake", CORNERS)}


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
    name:      str
    kit:       str
    declared:  float
    fast:      str
    inputs:    list
    output:    str
    function:  str
    table:     list
    pins:      list = field(default_factory=list)
    area:      tuple = ()
    skew:      dict = field(default_factory=dict)
    trip:      dict = field(default_factory=dict)
    timing:    list = field(default_factory=list)
    energy:    list = field(default_factory=list)
    supply:    list = field(default_factory=list)
    leakage:   list = field(default_factory=list)
    hot:       list = field(default_factory=list)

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


def truth_table(function, inputs):
    try:
        expression = parse_function(function)
        rows = []
        for bits in product((0, 1), repeat=len(inputs)):
            rows.append((bits, expression.value(dict(zip(inputs, bits)))))
    except LogicError as error:
        raise DatasheetError(f"function {function!r}: {error}") from None
    return rows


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
    function = tt.function(name, output)
    cell = Logic(name, kit, declared, fast, inputs, output, function, truth_table(function, inputs))

    # Pins
    for pin in inputs:
        cell.pins.append((pin, "input", [1e3 * tt.capacitance_pf(name, pin),
                                         1e3 * kit_tt.capacitance_pf(kit, pin),
                                         1e3 * ref_tt.capacitance_pf(kit, pin)]))
    cell.pins.append((output, "output", [1e3 * tt.max_capacitance_pf(name, output),
                                         1e3 * kit_tt.max_capacitance_pf(kit, output),
                                         1e3 * ref_tt.max_capacitance_pf(kit, output)]))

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
    for pin in inputs:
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
    states = ["".join(map(str, bits)) for bits in product((0, 1), repeat=len(inputs))]
    names = [f"{who}_leak_{state}_na" for state in states for who in (cell.short, cell.kit_short)]
    names += [f"{cell.short}_leak_na", f"{cell.kit_short}_leak_na"]
    figures = bench_figures(sources, RUNS["supply_hot"], HOT[0], names)
    for state in states:
        cell.hot.append((state, [figures[f"{cell.short}_leak_{state}_na"],
                                 figures[f"{cell.kit_short}_leak_{state}_na"]]))
    cell.hot.append(("worst", [figures[f"{cell.short}_leak_na"], figures[f"{cell.kit_short}_leak_na"]]))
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
    stem = cell.short.rsplit("_", 1)[0]
    return KINDS.get(stem[:-1], "gate")


def logic_page(sources, library, cell):
    page = Page(cell.name, f"datasheet of {cell.name}")
    drive = cell.short.rsplit("_", 1)[-1]
    slow = other_edge(cell.fast)
    page.title(cell.name)
    page.text(f"{cell.name} is a {cell.skew_class}-skew {kind_of(cell)} of drive {drive}.",
              f"Its declared skew is {cell.declared:g}, so its {moving(cell.fast)} output is the fast",
              f"edge and its {moving(slow)} output the slow edge.",
              f"Its nearest kit cell is {cell.kit}, whose figures stand beside its own.",
              "The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted",
              f"holds {cell.kit} extracted and characterised like the Tiskew cells, which is the",
              "comparison on equal terms.")

    # Function
    page.section("Function")
    page.text(f"The output is {cell.output} = {cell.function}, and the truth table follows.")
    page.table("Truth table", cell.inputs + [cell.output],
               [[str(bit) for bit in bits] + [str(level)] for bits, level in cell.table])

    # Pins
    page.section("Pins")
    page.text("The pins are listed below with the capacitance of each input and the max_capacitance",
              "of the output, both in fF from the tt Liberty files.",
              "VDD and VSS are the supply and ground pins on the rails of the kit's CoreSite.")
    page.table("Pins", ["Pin", "Direction", "Figure", "Tiskew (fF)", "Kit Liberty (fF)", "Kit extracted (fF)"],
               [[pin, direction, "capacitance" if direction == "input" else "max_capacitance"]
                + [fixed(value) for value in values] for pin, direction, values in cell.pins])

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
    page.section("Delay and transition")
    page.text("The delays and transitions are read from the tt tables at the reference point, an input",
              f"slew of {fixed(1e3 * REFERENCE_SLEW_NS, 3)} ps and a load of {fixed(1e3 * REFERENCE_LOAD_PF, 3)} fF,",
              "and are given in ps.",
              f"The {moving(cell.fast)} output is the fast edge.",
              *(["The kit's shipped Liberty has no point at that load for this kit cell, so its column",
                 "holds none."] if any(values[1] is None for _, _, _, values in cell.timing) else []))
    page.table("Delay and transition at the reference point",
               ["Input", "Table", "Edge", "Tiskew (ps)", "Kit Liberty (ps)", "Kit extracted (ps)"],
               [[pin, table, "fast" if edge == cell.fast else "slow"] + [shown(value) for value in values]
                for pin, table, edge, values in cell.timing])

    # Switching energy
    page.section("Switching energy")
    page.text("The switching energy of each output edge is read from the tt internal power tables at the",
              "reference point, in fJ.",
              "rise_power is the energy drawn from VDD during a rising output less leakage and the load's",
              "C V^2, and fall_power is the energy drawn from VDD during a falling output less leakage.",
              "A fall_power value can be negative where the input edge returns gate charge to VDD through",
              "the PMOS overlap capacitance.",
              "The Kit extracted column follows the same convention. The kit's shipped Liberty files do",
              "not state theirs, so the Kit Liberty column is given for reference only.")
    page.table("Switching energy at the reference point",
               ["Input", "Table", "Edge", "Tiskew (fJ)", "Kit Liberty (fJ)", "Kit extracted (fJ)"],
               [[pin, table, "fast" if edge == cell.fast else "slow"] + [shown(value) for value in values]
                for pin, table, edge, values in cell.energy])

    # Supply current
    page.section("Supply current")
    page.text(f"The supply testbench drives {cell.name} and {cell.kit} in one run at the reference slew,",
              "each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source.",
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
              f"A state lists the input levels in the order {' '.join(cell.inputs)}.")
    page.table(f"Leakage current at {hot}", ["Input state", "Tiskew (nA)", "Kit extracted (nA)"],
               [[state] + [fixed(value) for value in values] for state, values in cell.hot])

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
           (f"leakage current at {hot}", run_words(sources, RUNS["supply_hot"])),
           ("layout picture", f"build/gds/{cell.name}.gds and {sources.kit_gds_shown()}, drawn by KLayout")])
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


def index_page(sources, library, rows):
    page = Page("index", "index of the cell datasheets")
    page.title("Tiskew cell datasheets")
    page.text("Each cell of the library has a datasheet of one page. The table gives each cell's area,",
              "fast-edge delay and fast-edge peak supply current as ratios to its nearest kit cell.",
              "The delay is that of the slower arc at the reference point of the tt Liberty files, against",
              "the kit cell extracted and characterised like the Tiskew cells, and the peak current is",
              "that of the supply testbench at tt. The kit has no switch cell, so a header has no ratios.")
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

    pages, rows = {}, []
    for name in library.cells:
        if name in HEADERS:
            cell = header_figures(sources, library, views, name)
            pages[f"{name}.rst"] = header_page(sources, library, cell)
            rows.append((name, "none", ["none", "none", "none"]))
        else:
            cell = logic_figures(sources, library, views, name)
            pages[f"{name}.rst"] = logic_page(sources, library, cell)
            rows.append((name, cell.kit, list(index_row(cell))))
    pages["index.rst"] = index_page(sources, library, rows)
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
