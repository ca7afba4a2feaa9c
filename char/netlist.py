# ============================================================================
# netlist.py   reader and size check for cell netlists
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

# ---------------------------------------------------------------- kit devices
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SKEW_LINE = re.compile(r"^\*\s*skew\b(.*)$", re.I)
SKEW      = re.compile(r"^\s*((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    w:      float
    l:      float
    ng:     int
    m:      int
    params: dict = field(default_factory=dict)

    @property
    def finger_width(self):
        return self.w / self.ng

    # sizes in um, rounded to 1 pm for the layout grid
    @property
    def width_um(self):
        return round(self.w * 1e6, 6)

    @property
    def length_um(self):
        return round(self.l * 1e6, 6)

    @property
    def finger_width_um(self):
        return round(self.w * 1e6 / self.ng, 6)


@dataclass(frozen=True)
class Netlist:
    name:    str
    ports:   tuple
    skew:    float
    devices: tuple
    source:  str


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ---------------------------------------------------------------- reading
def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def logical_lines(text):
    lines, last_card = [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if last_card is None:
                raise NetlistError(f"line {number}: continuation without a card")
            first, card = lines[last_card]
            lines[last_card] = (first, f"{card} {line[1:].strip()}")
            continue
        if line and not line.startswith("*"):
            last_card = len(lines)
        lines.append((number, line))
    return lines


def parse_subckt(where, line):
    tokens = line.split()
    if len(tokens) < 2:
        raise NetlistError(f"{where}: .subckt without a name")
    name = tokens[1]

    # Parameters after the ports (PARAMS: or key=value) are not ports.
    ports = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    if not ports:
        raise NetlistError(f"{where}: .subckt {name} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NetlistError(f"{where}: .subckt {name} repeats port {', '.join(repeated)}")
    return name, tuple(ports)


def parse_device(where, line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    if len(tokens) < 6 or "=" in "".join(tokens[:6]):
        raise NetlistError(f"{where}: a device needs four nodes and a model: {line!r}")
    name, drain, gate, source, bulk, model = tokens[:6]
    kind = MODELS.get(model.lower())
    if kind is None:
        raise NetlistError(f"{where}: unknown device model {model!r}")

    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise NetlistError(f"{where}: parameter without a value: {token!r}")
        try:
            params[key.lower()] = parse_value(value)
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None

    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key}")
        if params[key] <= 0:
            raise NetlistError(f"{where}: device {name} has {key}={params[key]:g}")
    counts = {}
    for key in ("ng", "m"):
        value = params.get(key, 1.0)
        if value < 1 or value != int(value):
            raise NetlistError(f"{where}: device {name} has {key}={value:g}")
        counts[key] = int(value)

    return Device(name, kind, model, drain, gate, source, bulk,
                  params["w"], params["l"], counts["ng"], counts["m"], params)


def subckt_lines(lines, cell, source):
    """The lines of one named .subckt, where a file such as the kit's CDL holds many."""
    cards = [line.split() or [""] for _, line in lines]
    starts = [index for index, tokens in enumerate(cards) if tokens[0].lower() == ".subckt"]
    if len(starts) < 2:
        return lines
    named = [index for index in starts if cards[index][1:2] == [cell]]
    if not named:
        raise NetlistError(f"{source}: no .subckt {cell}")
    if len(named) > 1:
        numbers = ", ".join(str(lines[index][0]) for index in named)
        raise NetlistError(f"{source}: more than one .subckt {cell} (lines {numbers})")
    first = named[0]
    for index in range(first + 1, len(lines)):
        card = cards[index][0].lower()
        if card == ".ends":
            return lines[first:index + 1]
        if card == ".subckt":
            return lines[first:index]
    return lines[first:]


def parse_netlist(text, source="<text>", cell=None, require_skew=True, cdl=False):
    """One cell netlist: a single .subckt of kit devices, or the named one of many.

    Without require_skew the skew lines are read as plain comments and the
    skew is None, so that the layout and LEF flows never depend on them.
    A CDL netlist, such as the kit's, gives its devices on M lines, which
    ngspice would not take for the kit's subcircuit models.
    """
    device_card = "m" if cdl else "x"
    name = ports = None
    devices = []
    state = "before"
    skew_lines = []

    lines = logical_lines(text)
    if cell is not None:
        lines = subckt_lines(lines, cell, source)
    for index, (number, line) in enumerate(lines):
        where = f"{source}:{number}"
        if not line:
            continue
        if line.startswith("*"):
            match = SKEW_LINE.match(line)
            if match:
                skew_lines.append((index, number, match.group(1)))
            continue

        card = line.split()[0].lower()
        if card == ".subckt":
            if state != "before":
                raise NetlistError(f"{where}: more than one .subckt")
            name, ports = parse_subckt(where, line)
            subckt_index = index
            state = "inside"
        elif card == ".ends":
            if state != "inside":
                raise NetlistError(f"{where}: .ends without .subckt")
            state = "after"
        elif card == ".end" and state == "after":
            continue
        elif card.startswith(device_card) and state == "inside":
            devices.append(parse_device(where, line))
        else:
            raise NetlistError(f"{where}: unexpected line {line!r}")

    if state == "before":
        raise NetlistError(f"{source}: no .subckt")
    if state == "inside":
        raise NetlistError(f"{source}: .subckt {name} has no .ends")
    if not devices:
        raise NetlistError(f"{source}: .subckt {name} holds no devices")
    if cell is not None and name != cell:
        raise NetlistError(f"{source}: no .subckt {cell} (the netlist holds {name})")
    if not require_skew:
        return Netlist(name, ports, None, tuple(devices), source)

    # skew line
    if not skew_lines:
        raise NetlistError(f"{source}: no '* skew' line under .subckt {name}")
    if len(skew_lines) > 1:
        numbers = ", ".join(str(number) for _, number, _ in skew_lines)
        raise NetlistError(f"{source}: more than one skew line (lines {numbers})")
    index, number, value = skew_lines[0]
    if index != subckt_index + 1:
        raise NetlistError(f"{source}:{number}: skew line is not directly under .subckt")
    match = SKEW.match(value)
    if not match or float(match.group(1)) <= 0:
        raise NetlistError(f"{source}:{number}: garbled skew value {value.strip()!r}")
    skew = float(match.group(1))

    return Netlist(name, ports, skew, tuple(devices), source)


def read_netlist(path, cell=None, require_skew=True, cdl=False):
    return parse_netlist(read_text(path), str(path), cell, require_skew, cdl)


# ---------------------------------------------------------------- ports only
def parse_ports(text, cell, source="<text>"):
    """Ports of one .subckt in any netlist, a kit CDL with many cells included.

    The devices are not read, so cells without devices (a port list only)
    and M-line netlists are accepted.
    """
    for number, line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return parse_subckt(f"{source}:{number}", line)[1]
    raise NetlistError(f"{source}: no .subckt {cell}")


def read_ports(path, cell):
    return parse_ports(read_text(path), cell, str(path))
