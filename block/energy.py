# ============================================================================
# energy.py   supply charge from Liberty energies and net loads
# ============================================================================

import bisect
import math
from collections import defaultdict
from dataclasses import dataclass

from block.model import Model, ModelError, behaviour, toggles
from char.liberty import LibertyError, attribute, floats, groups, plain, read_liberty
from char.logic import LogicError, parse_function

PICO  = 1e-12
SLEW  = "input_transition_time"
LOAD  = "total_output_net_capacitance"
EDGES = ("rise", "fall")


class EnergyError(Exception):
    pass


# ============================================================================
# Energy tables
# ============================================================================

@dataclass(frozen=True)
class Curve:
    """Energy table in pJ over input slew (ns) and output load (pF).

    Between grid points the value is interpolated bilinearly, and outside the
    grid it is clamped to the value at the edge, never extrapolated. A table
    over slew alone holds a single load, and a scalar table a single point.
    """
    slews:  tuple
    loads:  tuple
    values: tuple           # one row per slew

    def at(self, slew, load):
        low, high, weight = place(self.slews, slew)
        near, far, share = place(self.loads, load)
        rows = self.values
        return ((1 - weight) * ((1 - share) * rows[low][near] + share * rows[low][far])
                + weight * ((1 - share) * rows[high][near] + share * rows[high][far]))


def place(axis, value):
    """Grid points either side of the value and the weight of the upper one."""
    if value <= axis[0]:
        return 0, 0, 0.0
    if value >= axis[-1]:
        return len(axis) - 1, len(axis) - 1, 0.0
    high = bisect.bisect_right(axis, value)
    low = high - 1
    return low, high, (value - axis[low]) / (axis[high] - axis[low])


def numbers(value, what):
    try:
        found = floats(value, what)
    except LibertyError as error:
        raise EnergyError(str(error)) from None
    if not found or not all(math.isfinite(number) for number in found):
        raise EnergyError(f"garbled numbers in {what}: {value!r}")
    return found


def axis(value, what):
    points = tuple(numbers(value, what))
    if any(second <= first for first, second in zip(points, points[1:])):
        raise EnergyError(f"{what} does not rise point by point: {value!r}")
    return points


def curve(table, library, where):
    what = f"{where} {table.group_name}"
    name = plain(table.args)[0] if table.args else "scalar"
    found = groups(library, "power_lut_template", name)
    template = found[0] if found else None
    if template is None and name != "scalar" and not table.get_attributes("index_1"):
        raise EnergyError(f"{what}: no index_1 and no power_lut_template ({name}) in the library")

    # axes
    axes = []
    for position, expected in enumerate((SLEW, LOAD), start=1):
        key = f"index_{position}"
        variable = template.get_attributes(f"variable_{position}") if template else []
        if variable and plain(variable[0]) != expected:
            raise EnergyError(f"{what}: {key} is over {plain(variable[0])}, not {expected}")
        index = table.get_attributes(key) or (template.get_attributes(key) if template else [])
        if variable and not index:
            raise EnergyError(f"{what}: no {key}")
        axes.append(axis(plain(index[0]), f"{what} {key}") if index else None)
    slews, loads = axes

    # values
    found = table.get_attributes("values")
    if len(found) != 1:
        raise EnergyError(f"{what}: {'no' if not found else 'more than one'} values")
    items = plain(found[0])
    rows = [numbers(row, f"{what} values") for row in (items if isinstance(items, tuple) else (items,))]
    if loads is None:
        width = len(slews) if slews else 1
        if len(rows) != 1 or len(rows[0]) != width:
            raise EnergyError(f"{what}: values do not match an index of {width}")
        return Curve(slews or (0.0,), (0.0,), tuple((value,) for value in rows[0]))
    slews = slews or (0.0,)
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise EnergyError(f"{what}: values do not match the {len(slews)} by {len(loads)} index")
    return Curve(slews, loads, tuple(tuple(row) for row in rows))


# ============================================================================
# Cells
# ============================================================================

@dataclass(frozen=True)
class Power:
    when: object            # Expr, or None for the group that holds otherwise
    rise: Curve
    fall: Curve

    def energy(self, edge, slew, load):
        return getattr(self, edge).at(slew, load)


@dataclass(frozen=True)
class Cell:
    name:        str
    source:      str
    behaviour:   object
    capacitance: dict       # input pin -> F
    arcs:        dict       # (output, related pin) -> [Power]
    pins:        dict       # input pin -> [Power]

    def where(self, pin):
        return f"{self.source}: {self.name} pin {pin}"


def power(item, library, where):
    if item.get_attributes("related_pg_pin"):
        raise EnergyError(f"{where}: internal_power with a related_pg_pin is not handled")
    when = None
    if item.get_attributes("when"):
        text = attribute(item, "when")
        try:
            when = parse_function(text)
        except LogicError as error:
            raise EnergyError(f"{where}: when {text!r}: {error}") from None
    tables = {}
    for edge in EDGES:
        found = groups(item, f"{edge}_power")
        if len(found) != 1:
            raise EnergyError(f"{where}: {'no' if not found else 'more than one'} {edge}_power")
        tables[edge] = curve(found[0], library, where)
    return Power(when, tables["rise"], tables["fall"])


def read_cell(cell, library, source):
    name = plain(cell.args)[0]
    try:
        logic = behaviour(cell)
    except ModelError as error:
        raise EnergyError(f"{source}: {error}") from None
    capacitance, arcs, pins = {}, defaultdict(list), {}
    for pin in groups(cell, "pin"):
        for pin_name in plain(pin.args):
            where = f"{source}: {name} pin {pin_name}"
            try:
                items = groups(pin, "internal_power")
                if pin_name in logic.inputs:
                    capacitance[pin_name] = numbers(attribute(pin, "capacitance"),
                                                    f"{where} capacitance")[0] * PICO
                    pins[pin_name] = [power(item, library, where) for item in items]
                    continue
                for item in items:
                    if not item.get_attributes("related_pin"):
                        raise EnergyError(f"{where}: internal_power without related_pin")
                    for related in str(attribute(item, "related_pin")).split():
                        arcs[pin_name, related].append(power(item, library, f"{where} from {related}"))
            except LibertyError as error:
                raise EnergyError(f"{where}: {error}") from None
    return Cell(name, source, logic, capacitance, dict(arcs), pins)


def read_cells(liberty_paths, masters):
    """Logic, pin capacitances and internal energies of every master.

    Each master is taken from the first file that holds it.
    """
    found = {}
    for path in liberty_paths:
        wanted = set(masters) - set(found)
        if not wanted:
            break
        try:
            library = read_liberty(path, cells=wanted)
        except LibertyError as error:
            raise EnergyError(str(error)) from None
        for cell in groups(library, "cell"):
            name = plain(cell.args)[0]
            if name in wanted and name not in found:
                found[name] = read_cell(cell, library, str(path))
    missing = sorted(set(masters) - set(found))
    if missing:
        raise EnergyError(f"no Liberty cell {', '.join(missing)} in {', '.join(map(str, liberty_paths))}")
    return found


def chosen(powers, levels, where):
    """The group whose when holds at the levels, else the group without one."""
    try:
        holding = [item for item in powers if item.when is not None and item.when.value(levels)]
    except LogicError as error:
        raise EnergyError(f"{where}: {error} in a when condition") from None
    state = " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))
    if len(holding) > 1:
        raise EnergyError(f"{where}: {len(holding)} when conditions hold at {state}")
    if holding:
        return holding[0]
    default = [item for item in powers if item.when is None]
    if not default:
        raise EnergyError(f"{where}: no when condition holds at {state}, and no group has none")
    if len(default) > 1:
        raise EnergyError(f"{where}: {len(default)} internal_power groups without a when condition")
    return default[0]


# ============================================================================
# Estimate
# ============================================================================

@dataclass(frozen=True)
class Charge:
    """Charge drawn from the supply over a run of states, in C."""
    load:     float         # C V of every rising net driven by a cell
    internal: float         # Liberty internal energies over V
    rising:   int           # rising toggles of nets driven by a cell
    toggles:  int           # toggles of nets driven by a cell
    unpriced: int = 0       # three-state output toggles whose arc has no internal_power

    @property
    def total(self):
        return self.load + self.internal


class Block:
    def __init__(self, netlist, cells, wires, port_loads, vdd, slew_ns):
        self.netlist, self.cells = netlist, cells
        self.vdd, self.slew = vdd, slew_ns
        for instance in netlist.instances.values():
            if instance.master not in cells:
                raise EnergyError(f"instance {instance.name}: no Liberty cell {instance.master} was read")
        try:
            model = Model(netlist, {name: cell.behaviour for name, cell in cells.items()})
        except ModelError as error:
            raise EnergyError(str(error)) from None
        self.drivers = model.drivers
        self.nets = set(model.drivers) | set(model.inputs.values())
        self.receivers = self.input_pins()
        external = self.external(port_loads)
        self.loads = {net: self.load(net, wires, external) for net in self.drivers}

    def input_pins(self):
        found = defaultdict(list)
        for instance in self.netlist.instances.values():
            cell = self.cells[instance.master]
            for pin, net in instance.pins.items():
                if pin in instance.supplies or net is None or net in self.netlist.supply_nets:
                    continue
                if pin in cell.capacitance:
                    found[net].append((instance, pin))
                elif pin not in cell.behaviour.outputs:
                    raise EnergyError(f"{cell.source}: {cell.name} has no pin {pin} "
                                      f"(instance {instance.name}, net {net})")
        return found

    def external(self, port_loads):
        found = defaultdict(float)
        for name, farads in port_loads.items():
            port = self.netlist.ports.get(name)
            if port is None or port.direction != "output" or port.net is None:
                raise EnergyError(f"{name} is not an output port of {self.netlist.module}")
            if not (math.isfinite(farads) and farads >= 0):
                raise EnergyError(f"output port {name}: load {farads!r} F")
            found[port.net] += farads
        return found

    def load(self, net, wires, external):
        """Wire, input pins and port load of a net, in F."""
        wire = wires.get(net)
        if wire is None or not (math.isfinite(wire) and wire >= 0):
            instance, pin = self.drivers[net]
            reason = "no" if wire is None else f"a {wire!r} F"
            raise EnergyError(f"net {net} (driven by {instance} pin {pin}) has {reason} wire capacitance")
        pins = sum(self.cells[instance.master].capacitance[pin] for instance, pin in self.receivers[net])
        return wire + pins + external.get(net, 0.0)

    def check(self, states):
        if len(states) < 2:
            raise EnergyError(f"{len(states)} states hold no step")
        for number, state in enumerate(states):
            unknown = sorted(set(state) - self.nets)
            missing = sorted(self.nets - set(state))
            levels = sorted(net for net, level in state.items() if level not in (0, 1))
            for nets, problem in ((unknown, f"driven by no cell or input port of {self.netlist.module}"),
                                  (missing, "without a level"),
                                  (levels, "at a level other than 0 or 1")):
                if nets:
                    raise EnergyError(f"state {number}: net {', '.join(nets[:4])}"
                                      f"{' and others' if len(nets) > 4 else ''} {problem}")

    def causes(self, instance, changed, levels):
        """Inputs whose change toggled the output, the opening gate of a latch before its data."""
        logic = self.cells[instance.master].behaviour
        moved = [pin for pin in logic.inputs if instance.pins[pin] in changed]
        latch = logic.latch
        if latch is None:
            return moved
        if latch.clear is not None:
            clear = [pin for pin in moved if pin in latch.clear.pins()]
            if clear:
                return clear
        if not latch.enable.value(levels):
            return []
        enable = [pin for pin in moved if pin in latch.enable.pins()]
        return enable or [pin for pin in moved if pin in latch.data.pins()]

    def output(self, net, edge, changed, after):
        name, output = self.drivers[net]
        instance = self.netlist.instances[name]
        cell = self.cells[instance.master]
        levels = levels_of(instance, after)
        causes = self.causes(instance, changed, levels)
        if not causes:
            raise EnergyError(f"instance {name} ({cell.name}): {output} toggles with no input that could cause it")

        # Inputs that change in one step have no order in a zero-delay model,
        # so the arc of the larger energy is taken. A three-state output's
        # enable arcs carry no internal_power, so such a toggle is counted
        # as unpriced rather than taken as free.
        three_state = output in (cell.behaviour.undriven or {})
        energies = []
        for pin in causes:
            where = f"{cell.where(output)} from {pin}"
            if (output, pin) not in cell.arcs:
                if three_state:
                    continue
                raise EnergyError(f"{where}: no internal_power")
            group = chosen(cell.arcs[output, pin], levels, where)
            energies.append(group.energy(edge, self.slew, self.loads[net] / PICO))
        if not energies:
            self.unpriced += 1
            return 0.0
        return max(energies)

    def input(self, instance, pin, edge, after):
        cell = self.cells[instance.master]
        if not cell.pins[pin]:
            return 0.0
        group = chosen(cell.pins[pin], levels_of(instance, after), cell.where(pin))
        return group.energy(edge, self.slew, 0.0)

    def run(self, states):
        self.check(states)
        self.unpriced = 0
        load = energy = 0.0
        rising = outputs = 0
        for before, after in zip(states, states[1:]):
            changed = toggles(before, after)
            for net, level in changed.items():
                edge = EDGES[1 - level]
                if net in self.drivers:
                    outputs += 1
                    energy += self.output(net, edge, changed, after)
                    if level:
                        rising += 1
                        load += self.loads[net] * self.vdd
                for instance, pin in self.receivers.get(net, ()):
                    energy += self.input(instance, pin, edge, after)
        return Charge(load, energy * PICO / self.vdd, rising, outputs, self.unpriced)


def levels_of(instance, state):
    return {pin: state[net] for pin, net in instance.pins.items() if net in state}


def estimate(netlist, cells, states, wires, vdd, slew_ns, port_loads=None):
    """Charge drawn from VDD over the steps between consecutive settled states.

    cells come from read_cells, and states from the model of the same
    netlist. wires gives each net's wire capacitance in F (the SPEF total),
    and port_loads the external load of output ports in F. Every table is
    read at the one input slew given (ns). Nets driven by input ports draw
    nothing from the block's supply, but their input pins' energies count.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise EnergyError(f"supply of {vdd!r} V")
    if not math.isfinite(slew_ns):
        raise EnergyError(f"input slew of {slew_ns!r} ns")
    return Block(netlist, cells, wires, port_loads or {}, vdd, slew_ns).run(states)
