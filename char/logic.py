# ============================================================================
# logic.py   cell functions, arcs and switch-level check
# ============================================================================

import itertools
import re
from dataclasses import dataclass, field

# ---------------------------------------------------------------- cell functions
# Liberty syntax. The switch-level check holds each netlist to its entry.
FUNCTIONS = {
    "tiskew_invh_1": {"Y": "!(A)"},
    "tiskew_invl_1": {"Y": "!(A)"},
    "tiskew_nand2h_1": {"Y": "!(A&B)"},
    "tiskew_nor2l_1": {"Y": "!(A|B)"},
    "tiskew_invh_4": {"Y": "!(A)"},
    "tiskew_invl_4": {"Y": "!(A)"},
    "tiskew_a21oil_1": {"Y": "!((A1&A2)|B1)"},
    "tiskew_a21oilc_1": {"Y": "!((A1&A2)|B1)"},
    "tiskew_hdr_1": {"ENO": "EN"},
}

# ---------------------------------------------------------------- three-state outputs
# Liberty's three_state condition: the output is undriven while it holds.
THREE_STATE = {
    "tiskew_a21oilc_1": {"Y": "A1&!A2&!B1"},
}

POWER  = "VDD"
GROUND = "VSS"

# ---------------------------------------------------------------- headers
# A header's gate driver and ENO inverter run from TVDD, the true supply, and
# VDD is the switch's output. The characteriser feeds both from the corner's
# supply. Headers declare no skew.
TRUE_POWER = "TVDD"
HEADERS    = ("tiskew_hdr_1",)


def supplies(name):
    """Power ports of a cell, each held at the corner's supply."""
    return (POWER, TRUE_POWER) if name in HEADERS else (POWER,)

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!()&*|+^']))")


class LogicError(ValueError):
    pass


# ============================================================================
# Expressions
# ============================================================================

@dataclass(frozen=True)
class Expr:
    op:    str            # "pin", "not", "and", "or", "xor"
    args:  tuple = ()
    name:  str = ""

    def value(self, levels):
        if self.op == "pin":
            if self.name not in levels:
                raise LogicError(f"no level for pin {self.name}")
            return levels[self.name]
        values = [arg.value(levels) for arg in self.args]
        if self.op == "not":
            return 1 - values[0]
        if self.op == "and":
            return int(all(values))
        if self.op == "or":
            return int(any(values))
        return sum(values) % 2

    def pins(self):
        if self.op == "pin":
            return (self.name,)
        found = []
        for arg in self.args:
            found += [pin for pin in arg.pins() if pin not in found]
        return tuple(found)


def tokenize(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"garbled function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def parse_function(text):
    tokens = tokenize(text)
    if not tokens:
        raise LogicError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operators, op, lower):
        def parse():
            args = [lower()]
            while peek() in operators:
                take()
                args.append(lower())
            return args[0] if len(args) == 1 else Expr(op, tuple(args))
        return parse

    def unary():
        token = peek()
        if token == "!":
            take()
            node = Expr("not", (unary(),))
        elif token == "(":
            take()
            node = alternatives()
            if take_if(")") is None:
                raise LogicError(f"unbalanced parentheses in {text!r}")
        elif token is not None and re.match(r"[A-Za-z_]", token):
            node = Expr("pin", name=take())
        else:
            raise LogicError(f"garbled function {text!r}: unexpected {token or 'end'}")
        while peek() == "'":
            take()
            node = Expr("not", (node,))
        return node

    def take_if(token):
        return take() if peek() == token else None

    exclusive    = binary(("^",), "xor", unary)
    conjunctions = binary(("&", "*"), "and", exclusive)
    alternatives = binary(("|", "+"), "or", conjunctions)

    tree = alternatives()
    if position != len(tokens):
        raise LogicError(f"garbled function {text!r}: unexpected {tokens[position]!r}")
    return tree


# ============================================================================
# Arcs and states
# ============================================================================

@dataclass(frozen=True)
class Arc:
    pin:    str
    output: str
    sense:  str           # "negative_unate" or "positive_unate"; of the enabling edge for a three-state arc
    states: tuple         # side states, each a tuple of (pin, level)
    kind:   str = "combinational"     # "three_state": one side of each state leaves the output undriven


@dataclass(frozen=True)
class CellLogic:
    name:       str
    inputs:     tuple
    outputs:    dict      # output pin -> Expr
    functions:  dict      # output pin -> Liberty text
    undriven:   dict = field(default_factory=dict)    # output pin -> Expr of its three_state condition
    conditions: dict = field(default_factory=dict)    # output pin -> Liberty text of that condition

    def vectors(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def level(self, output, levels):
        """Level of one output, or None while its three-state condition holds."""
        condition = self.undriven.get(output)
        if condition is not None and condition.value(levels):
            return None
        return self.outputs[output].value(levels)

    def outputs_at(self, levels):
        return {pin: self.level(pin, levels) for pin in self.outputs}

    def when(self, levels):
        """Liberty condition of one input state; an undriven output is left out."""
        driven = {pin: value for pin, value in self.outputs_at(levels).items() if value is not None}
        values = dict(levels, **driven)
        return "&".join(pin if values[pin] else f"!{pin}" for pin in self.inputs + tuple(driven))

    def arcs(self):
        """Combinational arcs, driven on both sides, and three-state arcs, undriven on one side."""
        found = []
        for output, expr in self.outputs.items():
            condition = self.undriven.get(output)
            used = expr.pins() + (condition.pins() if condition is not None else ())
            for pin in self.inputs:
                if pin not in used:
                    continue
                sides = [other for other in self.inputs if other != pin]
                driven, floating = {}, {}
                for levels in itertools.product((0, 1), repeat=len(sides)):
                    state = tuple(zip(sides, levels))
                    low = self.level(output, dict(state, **{pin: 0}))
                    high = self.level(output, dict(state, **{pin: 1}))
                    if low == high:
                        continue
                    if low is None or high is None:
                        floating[state] = 1 if low is None else -1
                    else:
                        driven[state] = high - low
                for kind, states in (("combinational", driven), ("three_state", floating)):
                    if not states:
                        continue
                    if len(set(states.values())) > 1:
                        what = "is not unate" if kind == "combinational" else "enables on both input edges"
                        raise LogicError(f"{self.name}: {kind.replace('_', '-')} arc {pin} -> {output} {what}, "
                                         "which the characteriser does not handle")
                    sense = "positive_unate" if set(states.values()) == {1} else "negative_unate"
                    found.append(Arc(pin, output, sense, tuple(states), kind))
        return found


def cell_logic(name, ports, functions=None, three_state=None):
    table = FUNCTIONS if functions is None else functions
    conditions = THREE_STATE if three_state is None else three_state
    if name not in table:
        raise LogicError(f"{name}: no function is listed in char/logic.py")
    outputs = {}
    for pin, text in table[name].items():
        try:
            outputs[pin] = parse_function(text)
        except LogicError as error:
            raise LogicError(f"{name}: pin {pin}: {error}") from None

    undriven = {}
    for pin, text in conditions.get(name, {}).items():
        if pin not in outputs:
            raise LogicError(f"{name}: three_state of pin {pin}, which has no function")
        try:
            undriven[pin] = parse_function(text)
        except LogicError as error:
            raise LogicError(f"{name}: pin {pin}: three_state: {error}") from None

    inputs = []
    for expr in [*outputs.values(), *undriven.values()]:
        inputs += [pin for pin in expr.pins() if pin not in inputs]
    rails = [*supplies(name), GROUND]
    for pin in list(outputs) + inputs + rails:
        if pin not in ports:
            raise LogicError(f"{name}: pin {pin} is not a port of the netlist ({' '.join(ports)})")
    unused = [port for port in ports if port not in list(outputs) + inputs + rails]
    if unused:
        raise LogicError(f"{name}: port {', '.join(unused)} is neither an input, an output nor a supply")

    ordered = tuple(port for port in ports if port in inputs)
    return CellLogic(name, ordered, outputs, dict(table[name]), undriven, dict(conditions.get(name, {})))


# ============================================================================
# Switch-level check
# ============================================================================

def conducting(netlist, gates):
    """Groups of nodes joined by devices whose gate level is known and turns them on."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in netlist.devices:
        if gates.get(device.gate) == (1 if device.kind == "nmos" else 0):
            parent[root(device.drain)] = root(device.source)
    return root


def switch_level(netlist, levels, power=(POWER,)):
    """Level of each node that a conducting path ties to one rail, else None.

    Inner nets that drive gates (a header's switch gate) take their level
    from the stage before them, one stage per pass. A level once found can
    only change through a short, which stops the check.
    """
    rails = dict.fromkeys(power, 1) | {GROUND: 0}
    gate_nets = {device.gate for device in netlist.devices}
    state = " ".join(f"{pin}={bit}" for pin, bit in levels.items())

    def levels_of(gates):
        root = conducting(netlist, gates)
        high, low = {root(rail) for rail in power}, root(GROUND)
        if low in high:
            raise LogicError(f"{netlist.name}: a supply and {GROUND} are shorted at {state}")
        return lambda node: 1 if root(node) in high else 0 if root(node) == low else None

    gates = dict(levels) | rails
    for _ in range(len(netlist.devices) + 1):
        level = levels_of(gates)
        found = {net: level(net) for net in gate_nets - set(gates) if level(net) is not None}
        if not found:
            break
        gates |= found

    for device in netlist.devices:
        if device.gate not in gates:
            raise LogicError(f"{netlist.name}: gate of {device.name} is on inner net {device.gate}, "
                             f"which no rail drives at {state}")
    return levels_of(gates)


def check_netlist(logic, netlist):
    """Each output at its function's level in every input state, and undriven exactly where its three_state holds."""
    for levels in logic.vectors():
        level = switch_level(netlist, levels, supplies(logic.name))
        for pin, value in logic.outputs_at(levels).items():
            found = level(pin)
            if found == value:
                continue
            state = " ".join(f"{name}={bit}" for name, bit in levels.items())
            if value is None:
                raise LogicError(f"{logic.name}: {pin} is driven to {found} at {state}, "
                                 f"where its three_state {logic.conditions[pin]} holds")
            shown = "undriven" if found is None else found
            raise LogicError(f"{logic.name}: {pin} is {shown} at {state}, "
                             f"the function {logic.functions[pin]} gives {value}")
