# ============================================================================
# model.py   zero-delay logic model of the pipeline netlist
# ============================================================================

from dataclasses import dataclass

from char.liberty import LibertyError, attribute, group, groups, plain, read_liberty
from char.logic import LogicError, parse_function


class ModelError(Exception):
    pass


# ============================================================================
# Cell behaviour from the Liberty
# ============================================================================

@dataclass(frozen=True)
class Latch:
    state:    str           # Liberty name of the stored value (IQ)
    inverted: str           # and of its complement (IQN)
    enable:   object
    data:     object
    clear:    object = None


@dataclass(frozen=True)
class Behaviour:
    name:      str
    inputs:    tuple
    outputs:   dict         # output pin -> Expr
    latch:     Latch = None
    undriven:  dict = None  # output pin -> Expr of its three_state condition


def expression(cell, what, text):
    try:
        return parse_function(text)
    except LogicError as error:
        raise ModelError(f"{cell}: {what} {text!r}: {error}") from None


def behaviour(cell):
    name = plain(cell.args)[0]
    inputs, outputs, undriven = [], {}, {}
    for pin in groups(cell, "pin"):
        pin_name = plain(pin.args)[0]
        direction = attribute(pin, "direction")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            if not pin.get_attributes("function"):
                raise ModelError(f"{name}: output {pin_name} has no function")
            outputs[pin_name] = expression(name, f"function of {pin_name}", attribute(pin, "function"))
            if pin.get_attributes("three_state"):
                undriven[pin_name] = expression(name, f"three_state of {pin_name}",
                                                attribute(pin, "three_state"))
        else:
            raise ModelError(f"{name}: pin {pin_name} is {direction}, which the model does not handle")

    latch = None
    found = groups(cell, "latch")
    if len(found) > 1:
        raise ModelError(f"{name}: more than one latch group")
    if found:
        item = found[0]
        names = plain(item.args)
        if len(names) != 2:
            raise ModelError(f"{name}: latch group names {names}, not a value and its complement")
        keys = {key: attribute(item, key) for key in ("enable", "data_in", "clear")
                if item.get_attributes(key)}
        for key in ("enable", "data_in"):
            if key not in keys:
                raise ModelError(f"{name}: latch without {key}")
        latch = Latch(names[0], names[1], expression(name, "enable", keys["enable"]),
                      expression(name, "data_in", keys["data_in"]),
                      expression(name, "clear", keys["clear"]) if "clear" in keys else None)
    if groups(cell, "ff"):
        raise ModelError(f"{name}: flip-flops are not modelled")
    if not outputs:
        raise ModelError(f"{name}: no output pin")
    return Behaviour(name, tuple(inputs), outputs, latch, undriven)


def behaviours(liberty_paths, masters):
    """Behaviour of every master, each from the first Liberty file that holds it."""
    found = {}
    for path in liberty_paths:
        try:
            library = read_liberty(path, cells=masters)
            for cell in groups(library, "cell"):
                name = plain(cell.args)[0]
                if name not in found:
                    found[name] = behaviour(cell)
        except LibertyError as error:
            raise ModelError(str(error)) from None
    missing = sorted(set(masters) - set(found))
    if missing:
        raise ModelError(f"no Liberty cell for {', '.join(missing)} in {', '.join(map(str, liberty_paths))}")
    return found


# ============================================================================
# Netlist model
# ============================================================================

class Model:
    """Settled net levels of a netlist after each change of its input ports.

    Every net and latch starts low. A latch follows its data while enabled,
    an output whose three_state condition holds keeps the level that its net
    had, and a netlist that keeps changing after one round per instance is
    refused as a loop.
    """

    def __init__(self, netlist, cells):
        self.netlist = netlist
        self.cells = cells
        self.order = sorted(netlist.instances)
        self.inputs = {name: port.net for name, port in netlist.ports.items()
                       if port.direction == "input" and not port.supply and port.net is not None}
        self.values = {}
        self.latches = {}
        for name in self.order:
            instance = netlist.instances[name]
            cell = cells.get(instance.master)
            if cell is None:
                raise ModelError(f"instance {name}: no behaviour for {instance.master}")
            for pin in cell.inputs:
                if pin not in instance.pins:
                    raise ModelError(f"instance {name} ({instance.master}): input {pin} is on no net")
            for pin in cell.outputs:
                if pin in instance.pins:
                    self.values[instance.pins[pin]] = 0
            if cell.latch:
                self.latches[name] = 0
        for net in self.inputs.values():
            self.values[net] = 0
        self.drivers = self.driver_pins()

    def driver_pins(self):
        drivers = {}
        for name in self.order:
            instance = self.netlist.instances[name]
            for pin in self.cells[instance.master].outputs:
                net = instance.pins.get(pin)
                if net is None:
                    continue
                if net in drivers or net in self.inputs.values():
                    raise ModelError(f"net {net} has more than one driver")
                drivers[net] = (name, pin)
        return drivers

    def levels(self, instance, cell, values):
        levels = {pin: values[instance.pins[pin]] for pin in cell.inputs}
        if cell.latch:
            latch = cell.latch
            state = self.latches[instance.name]
            if latch.clear is not None and latch.clear.value(levels):
                state = 0
            elif latch.enable.value(levels):
                state = latch.data.value(levels)
            self.latches[instance.name] = state
            levels[latch.state] = state
            levels[latch.inverted] = 1 - state
        return levels

    def settle(self, ports):
        unknown = sorted(set(ports) - set(self.inputs))
        if unknown:
            raise ModelError(f"{', '.join(unknown)} are not input ports of {self.netlist.module}")
        for name, level in ports.items():
            if level not in (0, 1):
                raise ModelError(f"port {name} set to {level!r}, not 0 or 1")
            self.values[self.inputs[name]] = level

        for _ in range(len(self.order) + 1):
            changed = False
            for name in self.order:
                instance = self.netlist.instances[name]
                cell = self.cells[instance.master]
                levels = self.levels(instance, cell, self.values)
                for pin, expr in cell.outputs.items():
                    net = instance.pins.get(pin)
                    if net is None:
                        continue
                    if cell.undriven and pin in cell.undriven and cell.undriven[pin].value(levels):
                        continue
                    level = expr.value(levels)
                    if self.values[net] != level:
                        self.values[net] = level
                        changed = True
            if not changed:
                return dict(self.values)
        raise ModelError(f"{self.netlist.module} does not settle after {len(self.order) + 1} rounds")

    def run(self, steps):
        """Settled levels after each step, a step being the ports that it sets."""
        return [self.settle(step) for step in steps]


def toggles(before, after):
    """Nets that change between two settled states, with their new level."""
    return {net: level for net, level in after.items() if before.get(net) != level}
