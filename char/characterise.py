# ============================================================================
# characterise.py   ngspice characterisation of one corner
# ============================================================================

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from char import spice
from char.edges import EdgeError, fast_edge
from char.liberty import LibertyError, attribute, group, groups, plain, read_liberty
from char.logic import GROUND, HEADERS, LogicError, cell_logic, check_netlist, supplies
from char.spice import Corner
from char.netlist import NetlistError, read_netlist, read_ports

# ---------------------------------------------------------------- grid of the kit's tables
SLEWS_NS  = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF  = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Pin capacitance is read at the second slew and load of the kit's grid.
REFERENCE_POINT = (SLEWS_NS[1], LOADS_PF[1])

# ---------------------------------------------------------------- grid of the kit cells
# Two loads are added in the kit's first load interval (1 fF to 23.4 fF),
# because interpolation between its ends misses ngspice by 13% to 17% there.
# Halfway between the first two slews (18.6 ps and 96.6 ps) a table then
# still misses by up to 8% at loads of 2.5 fF to 18 fF, so a slew is added too.
EXTRA_SLEWS_NS = (0.055,)
EXTRA_LOADS_PF = (0.004, 0.012)
KIT_SLEWS_NS   = tuple(sorted(SLEWS_NS + EXTRA_SLEWS_NS))
KIT_LOADS_PF   = tuple(sorted(LOADS_PF + EXTRA_LOADS_PF))

# ---------------------------------------------------------------- kit views
KIT_VIEWS   = Path("libs.ref") / "sg13g2_stdcell"
KIT_CDL     = KIT_VIEWS / "cdl" / "sg13g2_stdcell.cdl"
KIT_LIBERTY = KIT_VIEWS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# ---------------------------------------------------------------- thresholds (share of VDD)
SLEW_LOW  = 0.2
SLEW_HIGH = 0.8
DELAY_MID = 0.5

# ---------------------------------------------------------------- transient timing
# The step is also held to a twentieth of the input ramp. At the smallest
# slew and load a 5 ps step puts the output transition 6% off a 1 ps run.
# Each window is its own transient, which stops once the input ramp is over
# and the output is within STOP_SHARE of its rail, and at the latest after
# the settling allowance. The allowance covers the weakest pull-up, the two
# 0.38 um PMOS of tiskew_a21oil_1, which at ss take 37.6 ns to bring 300 fF
# within STOP_SHARE of the rail.
STEP_PS          = 5
RAMP_STEPS       = 20
FIRST_EDGE_NS    = 0.1
SETTLE_NS        = 1.5
SETTLE_NS_PER_PF = 130.0
STOP_SHARE       = 0.001
SETTLED_SHARE    = 0.01

# ---------------------------------------------------------------- max_capacitance search
SEARCH_CORNER = "ss"
SEARCH_STEPS  = 14
MAX_SLEW_NS   = SLEWS_NS[-1]

# ---------------------------------------------------------------- step agreement
AGREE_SHARE = 0.05
AGREE_NS    = 0.002

# ---------------------------------------------------------------- three-state arcs
# An undriven output settles at a leakage-balanced level, so every enable
# starts with the output held at the opposite rail of its final level. The
# hold lets go over HOLD_CUT_PS, ending as the input starts to move, which is
# how signoff's arcs check starts an enabled output. Held on to the input's
# 50% point, it fought a driver that conducts before mid-swing and put 15% on
# the A2 enable at ss and the largest slew.
# A disable holds the output HELD_SHARE of VDD off its driven rail and times
# the driver's current: the delay runs from the input's 50% point until the
# current is down to RELEASED_SHARE of its value before the edge, and the
# transition from 80% to 20% of it. The output hardly moves, so neither
# depends on the load.
HOLD_SIEMENS      = 0.01
HOLD_CUT_PS       = 1
RELEASE_SHARE     = 0.0
HELD_SHARE        = 0.1
RELEASED_SHARE    = 0.1
DISABLE_SETTLE_NS = 0.2

# ---------------------------------------------------------------- output pin capacitance
# Charge that a ramp at the reference slew draws through the pin of a
# three-state output with the driver off, over the swing
OUTPUT_SETTLE_NS = 0.2

SEED = 1

DECK = "char.sp"

MEASUREMENT = re.compile(r"^([A-Za-z][\w:]*) =(?: (\S+))?$")


class CharacterisationError(RuntimeError):
    pass


# ============================================================================
# Corners and cells
# ============================================================================

def read_corners(config):
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read {config}: {error}") from None
    entries = list(data.get("corner", []))
    if "include" in data:
        included = read_corners(Path(data["include"]))
        entries += [dict(name=name, process=corner.process, vdd=corner.vdd, temp=corner.temp)
                    for name, corner in included.items()]
    corners = {}
    for entry in entries:
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"],
                                            float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{config}: corner entry {entry} is incomplete ({error})") from None
    return corners


@dataclass(frozen=True)
class Cell:
    name:      str
    skew:      float        # None for a header or a kit cell
    logic:     object
    ports:     tuple
    extracted: Path

    @property
    def slow_edge(self):
        if self.skew is None:
            return None
        return "fall" if self.fast_edge == "rise" else "rise"

    @property
    def fast_edge(self):
        return None if self.skew is None else fast_edge(self.skew)

    @property
    def supplies(self):
        return supplies(self.name)


def load_cell(name, schematic_folder, extracted_folder):
    schematic = Path(schematic_folder) / f"{name}.spice"
    skewed = name not in HEADERS
    try:
        netlist = read_netlist(schematic, cell=name, require_skew=skewed)
        logic = cell_logic(name, netlist.ports)
        check_netlist(logic, netlist)
        if skewed:
            fast_edge(netlist.skew)
    except (NetlistError, LogicError, EdgeError) as error:
        raise CharacterisationError(str(error)) from None
    return extracted_cell(name, netlist, logic, extracted_folder)


def load_kit_cell(name, cdl, library, extracted_folder):
    """A kit cell: its schematic from the kit's CDL and its function from the kit's Liberty.

    Kit cells declare no skew, so like a header they have no fast or slow edge.
    """
    try:
        netlist = read_netlist(cdl, cell=name, require_skew=False, cdl=True)
    except NetlistError as error:
        raise CharacterisationError(f"{name}: the kit's schematic cannot be read: {error}") from None
    try:
        logic = cell_logic(name, netlist.ports, {name: kit_functions(library, name)},
                           {name: kit_three_state(library, name)})
        check_netlist(logic, netlist)
    except LogicError as error:
        raise CharacterisationError(str(error)) from None
    return extracted_cell(name, netlist, logic, extracted_folder)


def extracted_cell(name, netlist, logic, extracted_folder):
    extracted = Path(extracted_folder) / f"{name}.spice"
    try:
        ports = read_ports(extracted, name)
    except NetlistError as error:
        raise CharacterisationError(str(error)) from None
    if ports != netlist.ports:
        raise CharacterisationError(f"{extracted}: ports {' '.join(ports)} differ from the "
                                    f"schematic's {' '.join(netlist.ports)}")
    return Cell(name, netlist.skew, logic, ports, extracted.resolve())


def read_kit_liberty(path, names):
    try:
        return read_liberty(path, cells=names)
    except LibertyError as error:
        raise CharacterisationError(str(error)) from None


def kit_functions(library, name):
    """Function of every output pin of a kit cell, as its Liberty gives it."""
    try:
        cell = group(library, "cell", name)
        outputs = [pin for pin in groups(cell, "pin") if attribute(pin, "direction") == "output"]
        functions = {plain(pin.args)[0]: attribute(pin, "function") for pin in outputs}
    except LibertyError as error:
        raise CharacterisationError(f"{name}: the kit's Liberty gives no function: {error}") from None
    if not functions:
        raise CharacterisationError(f"{name}: the kit's Liberty gives no output pin")
    return functions


def kit_three_state(library, name):
    """three_state condition of every output pin of a kit cell that has one."""
    try:
        cell = group(library, "cell", name)
        return {plain(pin.args)[0]: plain(pin.get_attributes("three_state")[0])
                for pin in groups(cell, "pin")
                if attribute(pin, "direction") == "output" and pin.get_attributes("three_state")}
    except LibertyError as error:
        raise CharacterisationError(f"{name}: the kit's Liberty cannot be read: {error}") from None


# ============================================================================
# Fixtures
# ============================================================================

@dataclass(frozen=True)
class Fixture:
    name:  str
    cell:  Cell
    arc:   object
    state: tuple

    @property
    def three_state(self):
        return self.arc.kind == "three_state"

    @property
    def enable_window(self):
        """Window whose input edge drives the output out of its three-state condition."""
        if not self.three_state:
            return None
        return 1 if self.arc.sense == "positive_unate" else 2

    def disables(self, window):
        return self.three_state and window != self.enable_window

    @property
    def driven_level(self):
        """Output level on the driven side of a three-state fixture."""
        enabling = 1 if self.arc.sense == "positive_unate" else 0
        return self.cell.logic.level(self.arc.output, dict(self.state, **{self.arc.pin: enabling}))

    def quantities(self, window):
        charges = tuple(f"q{supply.lower()}" for supply in self.cell.supplies)
        ends = ("ion", "iend") if self.disables(window) else ("vend",)
        return ("delay", "slew", "qin", *charges, "qload", *ends, "tend")

    @property
    def circuit(self):
        return f"{self.name}.cir"

    @property
    def label(self):
        text = f"{self.cell.name} {self.arc.pin}->{self.arc.output}"
        if self.state:
            text += " with " + " ".join(f"{pin}={level}" for pin, level in self.state)
        return text

    def output_edge(self, window):
        """Output edge in window 1 (input rises) or window 2 (input falls).

        Liberty names a disable by the level that the output leaves, so 0 to Z
        is a rise and 1 to Z a fall.
        """
        if self.three_state:
            rises = (self.driven_level == 1) != self.disables(window)
            return "rise" if rises else "fall"
        rises_first = self.arc.sense == "positive_unate"
        return "rise" if rises_first == (window == 1) else "fall"

    def window(self, edge):
        return 1 if self.output_edge(1) == edge else 2

    @property
    def search_windows(self):
        """Windows whose slew the max_capacitance search follows: the slow edge's, or both without a skew.

        Of a three-state fixture only the enable drives the load, so a fast
        enable is not searched.
        """
        if self.three_state:
            window = self.enable_window
            return (window,) if self.cell.slow_edge in (None, self.output_edge(window)) else ()
        if self.cell.slow_edge is None:
            return (1, 2)
        return (self.window(self.cell.slow_edge),)


@dataclass(frozen=True)
class LeakageFixture:
    name:   str
    cell:   Cell
    levels: tuple

    @property
    def state(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels)

    def sources(self):
        """The supplies and the inputs held high, whose currents are printed."""
        return ([supply_source(supply) for supply in self.cell.supplies]
                + [f"vin_{pin}" for pin, level in self.levels if level])


@dataclass(frozen=True)
class OutputFixture:
    """A three-state output with its driver off, swung by a source on the pin."""
    name:   str
    cell:   Cell
    output: str
    levels: tuple

    @property
    def circuit(self):
        return f"{self.name}.cir"

    @property
    def label(self):
        state = " ".join(f"{pin}={level}" for pin, level in self.levels)
        return f"{self.cell.name} {self.output} with the driver off at {state}"


def output_fixtures(cells):
    found = []
    for cell in cells:
        for output in cell.logic.undriven:
            for levels in cell.logic.vectors():
                if cell.logic.level(output, levels) is None:
                    found.append(OutputFixture(f"z{len(found)}", cell, output, tuple(levels.items())))
    return found


def fixtures_of(cells):
    fixtures, leakage = [], []
    for cell in cells:
        for arc in cell.logic.arcs():
            for state in arc.states:
                fixtures.append(Fixture(f"f{len(fixtures)}", cell, arc, state))
        for levels in cell.logic.vectors():
            leakage.append(LeakageFixture(f"k{len(leakage)}", cell, tuple(levels.items())))
    return fixtures, leakage


def supply_source(supply):
    """Source name stem of a supply: vdd for VDD, vtvdd for TVDD."""
    stem = supply.lower()
    return stem if stem.startswith("v") else f"v{stem}"


def supply_lines(cell, name, nodes):
    lines = []
    for supply in cell.supplies:
        source = f"{supply_source(supply)}_{name}"
        nodes[supply] = source
        lines.append(f"{source} {source} 0 {{vdd}}")
    return lines


def instance(name, cell, nodes):
    return f"x_{name} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"


def fixture_lines(fixture):
    cell, arc = fixture.cell, fixture.arc
    name = fixture.name
    nodes = {GROUND: "0", arc.pin: f"in_{name}", arc.output: f"out_{name}"}
    lines = [*supply_lines(cell, name, nodes),
             f"vin_{name} in_{name} 0 pwl(0 {{vstart}} {{t1}} {{vstart}} {{t1+ramp}} {{vfinal}})"]
    for pin, level in fixture.state:
        nodes[pin] = f"side_{name}_{pin}"
        lines.append(f"vside_{name}_{pin} side_{name}_{pin} 0 {'{vdd}' if level else '0'}")
    for pin in cell.logic.outputs:
        nodes.setdefault(pin, f"open_{name}_{pin}")
    lines += [instance(name, cell, nodes),
              f"vld_{name} out_{name} ld_{name} 0",
              f"cld_{name} ld_{name} 0 {{load}}"]
    if fixture.three_state:
        lines += hold_lines(name)
    return lines


def hold_lines(name):
    """A conductance from the output to vheld, ghold until it lets go at release."""
    cut = f"{HOLD_CUT_PS * 1e-12:.6g}"
    return [f"vhold_{name} hold_{name} 0 pwl(0 {{ghold}} {{release - {cut}}} {{ghold}} {{release}} 0)",
            f"vheld_{name} held_{name} 0 {{vheld}}",
            f"bhold_{name} out_{name} held_{name} i=v(hold_{name})*v(out_{name},held_{name})"]


def output_lines(fixture):
    name, cell = fixture.name, fixture.cell
    nodes = {GROUND: "0", fixture.output: f"out_{name}"}
    lines = [*supply_lines(cell, name, nodes),
             f"vout_{name} out_{name} 0 pwl(0 {{vstart}} {{t1}} {{vstart}} {{t1+ramp}} {{vfinal}})"]
    for pin, level in fixture.levels:
        nodes[pin] = f"in_{pin}_{name}"
        lines.append(f"vin_{pin}_{name} in_{pin}_{name} 0 {'{vdd}' if level else '0'}")
    for pin in cell.logic.outputs:
        nodes.setdefault(pin, f"open_{name}_{pin}")
    lines.append(instance(name, cell, nodes))
    return lines


def leakage_lines(fixture):
    name, cell = fixture.name, fixture.cell
    nodes = {GROUND: "0"}
    lines = [f"* {name}   {cell.name} leakage at {fixture.state}",
             *supply_lines(cell, name, nodes)]
    for pin, level in fixture.levels:
        nodes[pin] = f"in_{pin}_{name}"
        lines.append(f"vin_{pin}_{name} in_{pin}_{name} 0 {'{vdd}' if level else '0'}")
    for pin in cell.logic.outputs:
        nodes[pin] = f"open_{name}_{pin}"
    lines.append(instance(name, cell, nodes))
    return lines


# ============================================================================
# Decks
# ============================================================================
# A session is one ngspice run. Its deck holds the leakage fixtures, and its
# control block sources one circuit for each arc fixture in turn, so that
# every transient carries one fixture and ends when that fixture has settled.

def model_lines(cells, corner):
    return [f".lib cornerMOSlv.lib {corner.models}",
            *[f".include {cell.extracted}" for cell in cells],
            "",
            f".temp {corner.temp:g}",
            f".param vdd = {corner.vdd:g}"]


def circuit_text(fixture, corner, slews, loads):
    """One arc fixture on its own, with the input edge of either window."""
    lines = [f"* {fixture.name}   {fixture.label}, corner {corner.name}",
             "",
             *model_lines([fixture.cell], corner),
             f".param slew = {slews[0] * 1e-9:.6g}",
             f".param load = {loads[0] * 1e-12:.6g}",
             ".param ramp = {slew / 0.6}",
             f".param t1 = {FIRST_EDGE_NS * 1e-9:.6g}",
             ".param vstart = 0",
             ".param vfinal = {vdd}",
             *([".param ghold = 0", ".param vheld = 0", ".param release = 1"] if fixture.three_state else []),
             "",
             *fixture_lines(fixture),
             ".end",
             ""]
    return "\n".join(lines)


def output_circuit_text(fixture, corner, slew):
    lines = [f"* {fixture.name}   {fixture.label}, corner {corner.name}",
             "",
             *model_lines([fixture.cell], corner),
             f".param slew = {slew * 1e-9:.6g}",
             ".param ramp = {slew / 0.6}",
             f".param t1 = {FIRST_EDGE_NS * 1e-9:.6g}",
             ".param vstart = 0",
             ".param vfinal = {vdd}",
             "",
             *output_lines(fixture),
             ".end",
             ""]
    return "\n".join(lines)


def input_edge(window):
    return "rise" if window == 1 else "fall"


def crossing(signal, value, edge):
    return f"v({signal}) val={value:.6g} {edge}=1"


def slew_line(fixture, vdd, window):
    name = fixture.name
    edge = fixture.output_edge(window)
    first, second = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    return (f"meas tran {name}_slew{window} trig {crossing(f'out_{name}', first * vdd, edge)} "
            f"targ {crossing(f'out_{name}', second * vdd, edge)}")


def stop_line(fixture, vdd, window):
    """Breakpoint once the input ramp is over and the output is near its rail."""
    if fixture.output_edge(window) == "rise":
        settled = f"v(out_{fixture.name}) > {(1 - STOP_SHARE) * vdd:.6g}"
    else:
        settled = f"v(out_{fixture.name}) < {STOP_SHARE * vdd:.6g}"
    return f"stop when time > $&edge_end when {settled}"


def hold_alter_lines(fixture, vdd, window):
    """The hold of a three-state fixture: at the opposite rail until the enable's release, or off the driven rail."""
    level = fixture.driven_level
    if fixture.disables(window):
        held = (1 - HELD_SHARE) * vdd if level else HELD_SHARE * vdd
        return [f"alterparam ghold = {HOLD_SIEMENS:g}",
                f"alterparam vheld = {held:.6g}",
                "alterparam release = 1"]
    return [f"let release = t1 + ramp * {RELEASE_SHARE:g}",
            f"alterparam ghold = {HOLD_SIEMENS:g}",
            f"alterparam vheld = {0 if level else vdd:g}",
            "alterparam release = $&release"]


def transient_lines(fixture, vdd, window, slew, load, step):
    """One window of one fixture: alter, run until settled, and read the end time."""
    ramp_steps = f"{RAMP_STEPS}"
    start, final = ("0", f"{vdd:g}") if window == 1 else (f"{vdd:g}", "0")
    if fixture.disables(window):
        settle = f"let tstop = edge_end + {DISABLE_SETTLE_NS * 1e-9:.6g}"
    else:
        settle = f"let tstop = edge_end + {SETTLE_NS * 1e-9:.6g} + {load} * {SETTLE_NS_PER_PF * 1e3:.6g}"
    hold = hold_alter_lines(fixture, vdd, window) if fixture.three_state else []
    # A disable window runs to its fixed end, since the held output never settles at a rail.
    stop = [] if fixture.disables(window) else [stop_line(fixture, vdd, window)]
    return [f"let ramp = {slew} / 0.6",
            f"let edge_end = t1 + ramp",
            settle,
            f"alterparam slew = {slew}",
            f"alterparam load = {load}",
            f"alterparam vstart = {start}",
            f"alterparam vfinal = {final}",
            *hold,
            "reset",
            f"let tmax = ramp / {ramp_steps}",
            f"if tmax > {step}",
            f"  let tmax = {step}",
            "end",
            *stop,
            "tran 1e-12 $&tstop 0 $&tmax",
            "delete all",
            f"let {fixture.name}_tend{window} = time[length(time) - 1]"]


# The charges are integrated over the whole transient, which is the window, and
# the end level is the last point's, because an end time printed to six digits
# can fall past the last point.
def measure_lines(fixture, vdd, window):
    name = fixture.name
    mid = DELAY_MID * vdd
    charges = [f"meas tran {name}_qin{window} integ i(vin_{name})",
               *[f"meas tran {name}_q{supply.lower()}{window} integ i({supply_source(supply)}_{name})"
                 for supply in fixture.cell.supplies],
               f"meas tran {name}_qload{window} integ i(vld_{name})"]
    if fixture.disables(window):
        return disable_lines(fixture, vdd, window) + charges
    return [
        f"meas tran {name}_delay{window} trig {crossing(f'in_{name}', mid, input_edge(window))} "
        f"targ {crossing(f'out_{name}', mid, fixture.output_edge(window))}",
        slew_line(fixture, vdd, window),
        *charges,
        f"let {name}_vend{window} = v(out_{name})[length(time) - 1]",
    ]


def disable_lines(fixture, vdd, window):
    """Delay and transition of the driver's current as it lets go of the held output.

    The driver's current is what the hold and the load take from the output
    together. A low driver draws it out of them (negative) and a high one
    pushes it in (positive), so either falls toward zero in magnitude.
    """
    name = fixture.name
    current = f"{name}_idrive{window}"
    toward = "rise" if fixture.driven_level == 0 else "fall"
    on = f"{name}_ion{window}"
    levels = {"off": RELEASED_SHARE, "high": SLEW_HIGH, "low": SLEW_LOW}
    return [f"let {current} = i(vheld_{name}) + i(vld_{name})",
            f"meas tran {on} find {current} at={FIRST_EDGE_NS * 1e-9:.6g}",
            *[f"let {name}_i{key}{window} = {share:g} * {on}" for key, share in levels.items()],
            f"meas tran {name}_delay{window} trig {crossing(f'in_{name}', DELAY_MID * vdd, input_edge(window))} "
            f"targ {current} val=$&{name}_ioff{window} {toward}=1",
            f"meas tran {name}_slew{window} trig {current} val=$&{name}_ihigh{window} {toward}=1 "
            f"targ {current} val=$&{name}_ilow{window} {toward}=1",
            f"let {name}_iend{window} = {current}[length(time) - 1]"]


def echo_lines(fixture, window):
    lines = []
    for quantity in fixture.quantities(window):
        vector = f"{fixture.name}_{quantity}{window}"
        lines.append(f'echo "s$&i:l$&j:{vector.replace("_", ":", 1)} = $&{vector}" >> measurements.txt')
    return lines


def grid_lines(fixture, vdd, slews, loads, step):
    lines = [f"let t1 = {FIRST_EDGE_NS * 1e-9:.6g}",
             "let i = 0",
             "foreach slew " + " ".join(f"{slew * 1e-9:.6g}" for slew in slews),
             "  let j = 0",
             "  foreach load " + " ".join(f"{load * 1e-12:.6g}" for load in loads)]
    for window in (1, 2):
        body = (transient_lines(fixture, vdd, window, "$slew", "$load", step)
                + measure_lines(fixture, vdd, window) + echo_lines(fixture, window) + ["destroy all"])
        lines += [f"    {line}" for line in body]
    lines += ["    let j = j + 1",
              "  end",
              "  let i = i + 1",
              "end"]
    return lines


def greatest_lines(name, windows):
    """Control lines that set slew_NAME to the greatest of the strings slew_NAME_WINDOW."""
    first, *others = windows
    lines = [f"let slew_{name} = $slew_{name}_{first}"]
    for window in others:
        lines += [f"let other_{name} = $slew_{name}_{window}",
                  f"if other_{name} > slew_{name}",
                  f"  let slew_{name} = other_{name}",
                  "end"]
    return lines


def search_lines(fixture, vdd, step):
    """Bisection on the fixture's load for its slow edge's slew at the largest input slew.

    A header or a kit cell declares no slow edge, so its search follows the
    greater of its two slews at each step.
    """
    name = fixture.name
    target = f"{MAX_SLEW_NS * 1e-9:.6g}"
    lines = ["* max_capacitance search",
             f"let lo_{name} = {LOADS_PF[0] * 1e-12:.6g}",
             f"let hi_{name} = {LOADS_PF[-1] * 1e-12:.6g}",
             "let n = 0",
             f"while n < {SEARCH_STEPS}",
             f"  let mid_{name} = (lo_{name} + hi_{name}) / 2",
             f'  echo "search:n$&n:{name}:load = $&mid_{name}" >> measurements.txt']
    for window in fixture.search_windows:
        body = [*transient_lines(fixture, vdd, window, target, f"$&mid_{name}", step),
                slew_line(fixture, vdd, window),
                f'echo "search:n$&n:{name}:slew{window} = $&{name}_slew{window}" >> measurements.txt',
                f'set slew_{name}_{window} = "$&{name}_slew{window}"',
                # The measured slew lives in the transient's plot, which goes here.
                "destroy all"]
        lines += [f"  {line}" for line in body]
    lines += [f"  {line}" for line in greatest_lines(name, fixture.search_windows)]
    lines += [f"  if slew_{name} > {target}",
              f"    let hi_{name} = mid_{name}",
              "  else",
              f"    let lo_{name} = mid_{name}",
              "  end",
              "  let n = n + 1",
              "end",
              f'echo "search:{name}:lo = $&lo_{name}" >> measurements.txt',
              f'echo "search:{name}:hi = $&hi_{name}" >> measurements.txt']
    return lines


def output_window_lines(fixture, vdd, window, slew, step):
    name = fixture.name
    start, final = ("0", f"{vdd:g}") if window == 1 else (f"{vdd:g}", "0")
    return [f"alterparam vstart = {start}",
            f"alterparam vfinal = {final}",
            "reset",
            f"tran 1e-12 {(FIRST_EDGE_NS + slew / 0.6 + OUTPUT_SETTLE_NS) * 1e-9:.6g} 0 "
            f"{min(step, slew * 1e-9 / 0.6 / RAMP_STEPS):.6g}",
            f"meas tran {name}_q{window} integ i(vout_{name})",
            f'echo "cap:{name}:q{window} = $&{name}_q{window}" >> measurements.txt',
            "destroy all"]


def output_section(fixtures, vdd, slew, step):
    lines = []
    for fixture in fixtures:
        lines += ["", f"* {fixture.name}   {fixture.label}", f"source {fixture.circuit}"]
        for window in (1, 2):
            lines += output_window_lines(fixture, vdd, window, slew, step)
        lines.append("remcirc")
    return lines


def deck_text(cells, corner, slews, loads, step_ps, search):
    fixtures, leakage = fixtures_of(cells)
    outputs = output_fixtures(cells)
    step = f"{step_ps * 1e-12:.6g}"
    lines = [f"* Tiskew characterisation, corner {corner.name}", "", *model_lines(cells, corner), ""]
    for fixture in leakage:
        lines += leakage_lines(fixture) + [""]

    lines += [".control",
              "set num_threads=1",
              f"set rndseed={SEED}",
              "",
              "* leakage",
              "op"]
    for fixture in leakage:
        for source in fixture.sources():
            vector = f"leak_{fixture.name}_{source}"
            lines += [f"let {vector} = i({source}_{fixture.name})",
                      f'echo "leak:{fixture.name}:{source} = $&{vector}" >> measurements.txt']
    lines.append("destroy all")
    lines += output_section(outputs, corner.vdd, slews[reference_of(slews, loads)[0]], step_ps * 1e-12)

    for fixture in fixtures:
        lines += ["", f"* {fixture.name}   {fixture.label}", f"source {fixture.circuit}"]
        lines += grid_lines(fixture, corner.vdd, slews, loads, step)
        if search and fixture.search_windows:
            lines += search_lines(fixture, corner.vdd, step)
        # The fixture's circuit is dropped once measured, so that the session
        # never holds more than the leakage circuit and one fixture.
        lines.append("remcirc")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Measurements
# ============================================================================

def parse_measurements(text, source="measurements", owners=None):
    """name = value lines. owners, when given, names what each measurement belongs to."""
    owners = owners or {}
    values = {}
    last = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = MEASUREMENT.match(line.strip())
        if not match:
            after = f" after the measurements of {owners[last]}" if last in owners else ""
            raise CharacterisationError(f"{source}:{number}: cannot parse {line!r}{after}")
        name, value = match.groups()
        owner = f"{owners[name]}: " if name in owners else ""
        if name in values:
            raise CharacterisationError(f"{source}:{number}: {owner}{name} is printed twice")
        last = name
        if value is None:
            values[name] = None
            continue
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value):
            raise CharacterisationError(f"{source}:{number}: {owner}garbled value {value!r} for {name}")
        values[name] = number_value
    return values


def reference_of(slews, loads):
    """Grid indexes of the reference point, or the first point of a reduced grid (the step test)."""
    slew, load = REFERENCE_POINT
    if slew in slews and load in loads:
        return (list(slews).index(slew), list(loads).index(load))
    return (0, 0)


@dataclass(frozen=True)
class Plan:
    corner:    Corner
    slews:     tuple
    loads:     tuple
    fixtures:  tuple
    leakage:   tuple
    search:    bool
    reference: tuple = reference_of(SLEWS_NS, LOADS_PF)
    outputs:   tuple = ()

    @property
    def points(self):
        """Grid points and search steps, each of which runs every fixture."""
        return len(self.slews) * len(self.loads) + (SEARCH_STEPS if self.search else 0)

    @property
    def transients(self):
        grid = 2 * len(self.slews) * len(self.loads) * len(self.fixtures)
        search = sum(len(fixture.search_windows) for fixture in self.fixtures) * SEARCH_STEPS
        return grid + (search if self.search else 0) + 2 * len(self.outputs)

    def expected(self):
        """Every name that the run must print, with what it belongs to, in the order of the run."""
        names = {}
        for fixture in self.leakage:
            for source in fixture.sources():
                names[f"leak:{fixture.name}:{source}"] = f"{fixture.cell.name} leakage at {fixture.state}"
        for fixture in self.outputs:
            for window in (1, 2):
                names[f"cap:{fixture.name}:q{window}"] = fixture.label
        for fixture in self.fixtures:
            quantities = [f"{quantity}{window}" for window in (1, 2) for quantity in fixture.quantities(window)]
            for i, slew in enumerate(self.slews):
                for j, load in enumerate(self.loads):
                    owner = f"{fixture.label} at slew {slew:g} ns, load {load:g} pF"
                    for quantity in quantities:
                        names[f"s{i}:l{j}:{fixture.name}:{quantity}"] = owner
            if self.search and fixture.search_windows:
                owner = f"{fixture.label} in the max_capacitance search"
                for n in range(SEARCH_STEPS):
                    for quantity in ("load", *[f"slew{window}" for window in fixture.search_windows]):
                        names[f"search:n{n}:{fixture.name}:{quantity}"] = owner
                for quantity in ("lo", "hi"):
                    names[f"search:{fixture.name}:{quantity}"] = owner
        return names


def check_complete(plan, values):
    for name, owner in plan.expected().items():
        if name not in values:
            raise CharacterisationError(f"{plan.corner.name}: {owner}: no measurement {name}")
        if values[name] is None:
            raise CharacterisationError(f"{plan.corner.name}: {owner}: measurement {name} failed")
    unknown = sorted(set(values) - set(plan.expected()))
    if unknown:
        raise CharacterisationError(f"{plan.corner.name}: unexpected measurement {unknown[0]}")


# ============================================================================
# Reduction to tables
# ============================================================================

def slowest(delays):
    """The side state with the greatest delay. delays maps state -> delay."""
    if not delays:
        raise CharacterisationError("no side state to pick from")
    for state, delay in delays.items():
        if delay is None or not math.isfinite(delay):
            raise CharacterisationError(f"no delay for side state {state}")
    return max(sorted(delays), key=lambda state: delays[state])


def least(values):
    """Key with the smallest value. values maps key -> value."""
    if not values:
        raise CharacterisationError("nothing to pick the least from")
    return min(sorted(values), key=lambda key: values[key])


def agrees(value, reference):
    """Within both 5% and 2 ps of the reference."""
    return abs(value - reference) <= min(AGREE_SHARE * abs(reference), AGREE_NS)


def internal_energy(values, point, fixture, window, edge, vdd, slew_ns, leakage, supplies=("VDD",)):
    """Energy drawn from the supplies in one window, less leakage and the load's CV^2 on a rising edge (J).

    Every supply is at vdd. leakage gives their summed current before and after
    the window's edge, from the operating points. Currents read in the transient
    itself ring under the trapezoidal method and are not used.
    """
    prefix = f"{point}:{fixture}"
    ramp = slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    end = values[f"{prefix}:tend{window}"]
    middle = FIRST_EDGE_NS * 1e-9 + ramp / 2
    before, after = leakage
    # Source currents are positive into the source, so a supply that delivers reads negative.
    charge = -sum(values[f"{prefix}:q{supply.lower()}{window}"] for supply in supplies)
    charge -= before * middle + after * (end - middle)
    if edge == "rise":
        charge -= values[f"{prefix}:qload{window}"]
    return vdd * charge


def check_settled(plan, values):
    vdd = plan.corner.vdd
    for i, slew in enumerate(plan.slews):
        for j, load in enumerate(plan.loads):
            for fixture in plan.fixtures:
                for window in (1, 2):
                    where = f"{plan.corner.name}: {fixture.label} at slew {slew:g} ns, load {load:g} pF"
                    if fixture.disables(window):
                        check_released(values, f"s{i}:l{j}:{fixture.name}", fixture, window, where)
                        continue
                    level = values[f"s{i}:l{j}:{fixture.name}:vend{window}"]
                    target = vdd if fixture.output_edge(window) == "rise" else 0.0
                    if abs(level - target) > SETTLED_SHARE * vdd:
                        raise CharacterisationError(
                            f"{where}: output at {level:.4g} V at the end of window {window}, not settled "
                            f"within {SETTLED_SHARE:.0%} of {target:g} V")


def check_released(values, prefix, fixture, window, where):
    """The driver pushed its level into the hold before the disable, and had let go at the end."""
    on, end = values[f"{prefix}:ion{window}"], values[f"{prefix}:iend{window}"]
    sign = 1 if fixture.driven_level else -1
    if sign * on <= 0:
        raise CharacterisationError(f"{where}: the driver carries {on:.4g} A into the hold before the "
                                    f"disable in window {window}, not toward its level {fixture.driven_level}")
    # Inner nodes that the output charges through a device left on can keep a small current flowing.
    if abs(end) > RELEASED_SHARE * abs(on):
        raise CharacterisationError(f"{where}: the driver still carries {end:.4g} A at the end of window "
                                    f"{window}, more than {RELEASED_SHARE:.0%} of its {on:.4g} A before the disable")


def supply_currents(plan, values):
    """Current drawn from the supplies in each input state (A), keyed by cell and the set of levels."""
    return {(fixture.cell.name, frozenset(fixture.levels)):
            -sum(values[f"leak:{fixture.name}:{supply_source(supply)}"] for supply in fixture.cell.supplies)
            for fixture in plan.leakage}


def arc_tables(plan, values, fixtures, arc, currents):
    vdd = plan.corner.vdd
    own = {fixture.state: fixture for fixture in fixtures if fixture.arc == arc}
    tables = {"pin": arc.pin, "output": arc.output, "sense": arc.sense}
    for edge in ("rise", "fall"):
        delay, transition, energy = [], [], []
        for i, slew in enumerate(plan.slews):
            rows = ([], [], [])
            for j in range(len(plan.loads)):
                point = f"s{i}:l{j}"
                delays = {state: values[f"{point}:{fixture.name}:delay{fixture.window(edge)}"]
                          for state, fixture in own.items()}
                chosen = own[slowest(delays)]
                window = chosen.window(edge)
                levels = [frozenset(chosen.state + ((arc.pin, level),)) for level in (0, 1)]
                before, after = levels if window == 1 else levels[::-1]
                leakage = (currents[(chosen.cell.name, before)], currents[(chosen.cell.name, after)])
                rows[0].append(delays[chosen.state] * 1e9)
                rows[1].append(values[f"{point}:{chosen.name}:slew{window}"] * 1e9)
                rows[2].append(internal_energy(values, point, chosen.name, window, edge,
                                               vdd, slew, leakage, chosen.cell.supplies) * 1e12)
            for table, row in zip((delay, transition, energy), rows):
                table.append(row)
        tables[f"cell_{edge}"] = delay
        tables[f"{edge}_transition"] = transition
        tables[f"{edge}_power"] = energy
    return tables


def three_state_tables(plan, values, fixtures, arc):
    """The enable and the disable of a three-state arc, each edge from the slowest state that gives it.

    A disable takes the sense of its own input edge, the opposite of the enable's.
    """
    own = [fixture for fixture in fixtures if fixture.arc == arc]
    opposite = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    found = []
    for timing_type, disable in (("three_state_enable", False), ("three_state_disable", True)):
        tables = {"pin": arc.pin, "output": arc.output, "timing_type": timing_type,
                  "sense": opposite[arc.sense] if disable else arc.sense}
        for edge in ("rise", "fall"):
            windows = {}
            for fixture in own:
                window = 3 - fixture.enable_window if disable else fixture.enable_window
                if fixture.output_edge(window) == edge:
                    windows[fixture.state] = (fixture, window)
            if not windows:
                continue
            delay, transition = [], []
            for i in range(len(plan.slews)):
                rows = ([], [])
                for j in range(len(plan.loads)):
                    point = f"s{i}:l{j}"
                    delays = {state: values[f"{point}:{fixture.name}:delay{window}"]
                              for state, (fixture, window) in windows.items()}
                    chosen, window = windows[slowest(delays)]
                    rows[0].append(delays[chosen.state] * 1e9)
                    rows[1].append(values[f"{point}:{chosen.name}:slew{window}"] * 1e9)
                delay.append(rows[0])
                transition.append(rows[1])
            tables[f"cell_{edge}"] = delay
            tables[f"{edge}_transition"] = transition
        found.append(tables)
    return found


def output_capacitance(plan, values, cell, output):
    """Charge over swing (pF) of a three-state output with its driver off, the worst state of each edge."""
    own = [fixture for fixture in plan.outputs if fixture.cell.name == cell.name and fixture.output == output]
    if not own:
        raise CharacterisationError(f"{plan.corner.name}: {cell.name} {output}: no fixture with the driver off")
    entry = {}
    for edge, window, sign in (("rise", 1, -1), ("fall", 2, 1)):
        entry[f"{edge}_capacitance"] = max(sign * values[f"cap:{fixture.name}:q{window}"] / plan.corner.vdd * 1e12
                                           for fixture in own)
    entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
    return entry


def pin_capacitance(plan, values, fixtures, pin):
    """Charge over swing (pF): the reference point's worst state, and the range over the grid."""
    own = [fixture for fixture in fixtures if fixture.arc.pin == pin]
    entry = {}
    # The source delivers charge on the rising input (negative current) and takes it back on the fall.
    for edge, window, sign in (("rise", 1, -1), ("fall", 2, 1)):
        grid = {(fixture.name, i, j): sign * values[f"s{i}:l{j}:{fixture.name}:qin{window}"]
                / plan.corner.vdd * 1e12
                for fixture in own for i in range(len(plan.slews)) for j in range(len(plan.loads))}
        reference = {fixture.name: grid[(fixture.name, *plan.reference)] for fixture in own}
        entry[f"{edge}_capacitance"] = max(reference.values())
        entry[f"{edge}_capacitance_range"] = [min(grid.values()), max(grid.values())]
    entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
    return entry


def leakage_power(plan, values, cell):
    """Power from the supply and from every input held high, in each state (pW)."""
    vdd, table = plan.corner.vdd, []
    for fixture in plan.leakage:
        if fixture.cell.name != cell.name:
            continue
        current = sum(values[f"leak:{fixture.name}:{source}"] for source in fixture.sources())
        table.append({"when": cell.logic.when(dict(fixture.levels)), "value": -current * vdd * 1e12})
    return table


def reduce(plan, values):
    check_settled(plan, values)
    currents = supply_currents(plan, values)
    cells = {fixture.cell.name: fixture.cell for fixture in plan.fixtures}

    result = {}
    for name, cell in cells.items():
        fixtures = [fixture for fixture in plan.fixtures if fixture.cell.name == name]
        leakage = leakage_power(plan, values, cell)
        arcs = cell.logic.arcs()
        entry = {"skew": cell.skew, "fast_edge": cell.fast_edge, "slow_edge": cell.slow_edge,
                 "functions": cell.logic.functions,
                 "arcs": [arc_tables(plan, values, fixtures, arc, currents)
                          for arc in arcs if arc.kind == "combinational"],
                 "pins": {pin: pin_capacitance(plan, values, fixtures, pin) for pin in cell.logic.inputs},
                 "leakage": leakage,
                 "cell_leakage_power": sum(item["value"] for item in leakage) / len(leakage)}
        # Enable and disable groups hold one edge each, so they stand apart from the full arcs.
        if cell.logic.conditions:
            entry["three_state"] = cell.logic.conditions
            entry["three_state_arcs"] = [tables for arc in arcs if arc.kind == "three_state"
                                         for tables in three_state_tables(plan, values, fixtures, arc)]
            entry["outputs"] = {output: output_capacitance(plan, values, cell, output)
                                for output in cell.logic.conditions}

        if plan.search:
            limits = {}
            for output in cell.logic.outputs:
                found = {fixture.name: search_result(values, fixture)
                         for fixture in fixtures if fixture.arc.output == output and fixture.search_windows}
                limits[output] = found[least(found)]
            entry["max_capacitance"] = limits

        result[name] = entry
    return result


def search_result(values, fixture):
    """Largest load (pF) that keeps the slow edge within the grid's largest slew."""
    hi = values[f"search:{fixture.name}:hi"]
    if hi >= LOADS_PF[-1] * 1e-12:
        return LOADS_PF[-1]
    return values[f"search:{fixture.name}:lo"] * 1e12


# ============================================================================
# Run
# ============================================================================

def spice_environment():
    try:
        return spice.environment()
    except spice.SpiceError as error:
        raise CharacterisationError(str(error)) from None


def run_session(plan, cells, folder, step_ps=STEP_PS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit, environment = spice_environment()
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / DECK
    deck.write_text(deck_text(cells, plan.corner, plan.slews, plan.loads, step_ps, plan.search))
    for fixture in plan.fixtures:
        (folder / fixture.circuit).write_text(circuit_text(fixture, plan.corner, plan.slews, plan.loads))
    for fixture in plan.outputs:
        (folder / fixture.circuit).write_text(
            output_circuit_text(fixture, plan.corner, plan.slews[plan.reference[0]]))
    output = folder / "measurements.txt"
    output.unlink(missing_ok=True)
    log = folder / "ngspice.log"

    with open(log, "w") as handle:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT, env=environment)
    text = output.read_text() if output.is_file() else ""
    values = parse_measurements(text, str(output), plan.expected())
    if process.returncode != 0:
        missing = next((owner for name, owner in plan.expected().items() if name not in values),
                       "every cell")
        raise CharacterisationError(f"{plan.corner.name}: ngspice exited with {process.returncode} "
                                    f"while measuring {missing}; see {log}")
    check_complete(plan, values)
    return values


def characterise(cells, corner, folder, slews=SLEWS_NS, loads=LOADS_PF, step_ps=STEP_PS, search=None):
    if search is None:
        search = corner.name == SEARCH_CORNER
    fixtures, leakage = fixtures_of(cells)
    reference = reference_of(slews, loads)
    plan = Plan(corner, tuple(slews), tuple(loads), tuple(fixtures), tuple(leakage), search, reference,
                tuple(output_fixtures(cells)))

    started = time.monotonic()
    values = run_session(plan, cells, folder, step_ps)
    cells_data = reduce(plan, values)
    return {
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "slews": list(plan.slews),
        "loads": list(plan.loads),
        "step_ps": step_ps,
        "fixtures": len(plan.fixtures),
        "points": plan.points,
        "transients": plan.transients,
        "seconds": round(time.monotonic() - started, 1),
        "cells": cells_data,
    }


def summary(result):
    """The corner's cost line, in seconds for one fixture at one grid point or search step."""
    share = result["seconds"] / (result["fixtures"] * result["points"])
    return (f"{result['corner']['name']}: {result['fixtures']} fixtures, {result['points']} points, "
            f"{result['transients']} transients in {result['seconds']} s, "
            f"{share:.3f} s per fixture at one point")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.characterise",
                                     description="Characterise the cells at one corner with ngspice.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--config", default="signoff/tiskew.limits.toml")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--kit", action="store_true",
                        help="kit cells, read from the kit's CDL and Liberty, on the grid with the extra points")
    parser.add_argument("--kit-cdl", default=None, help="default: the kit's CDL under $PDK_ROOT")
    parser.add_argument("--kit-liberty", default=None, help="default: the kit's typical Liberty under $PDK_ROOT")
    parser.add_argument("--out", required=True, help="folder of the session")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.config)
        if args.corner not in corners:
            raise CharacterisationError(f"{args.config}: no corner {args.corner}")
        if args.kit:
            kit = spice.pdk_root() / spice.KIT
            library = read_kit_liberty(args.kit_liberty or kit / KIT_LIBERTY, args.cells)
            cells = [load_kit_cell(name, args.kit_cdl or kit / KIT_CDL, library, args.extracted)
                     for name in args.cells]
            grid = (KIT_SLEWS_NS, KIT_LOADS_PF)
        else:
            cells = [load_cell(name, args.schematics, args.extracted) for name in args.cells]
            grid = (SLEWS_NS, LOADS_PF)
        result = characterise(cells, corners[args.corner], args.out, *grid)
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    path = Path(args.out) / "measurements.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
