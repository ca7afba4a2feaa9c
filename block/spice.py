# ============================================================================
# spice.py   routed block to an ngspice subcircuit
# ============================================================================

import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from block import checks
from block.checks import ACKNOWLEDGE, CONTROL, WAKE
from char.logic import HEADERS
from char.netlist import NetlistError as CellNetlistError
from char.netlist import read_ports

ROOT        = Path(__file__).resolve().parents[1]
EXTRACTED   = ROOT / "build" / "extracted"
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NETLIST = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PREFIX      = "tiskew_"
EXTRACTED_SUFFIX = "_extracted"
BUILD_HINT  = "`make block` builds the routed block"

SUBCIRCUIT = "pipeline_block"
PORTS = ("VDD", "VSS", "VDD_SW", "WAKE", "CLK", "RST_N",
         "D_0", "D_1", "D_2", "D_3", "Y_0", "Y_1", "Y_2", "Y_3")

CAPACITANCE = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
RESISTANCE  = {"OHM": 1.0, "KOHM": 1e3}

# SPEF sums are printed to six figures, so a net's total may differ from the
# sum of its entries in the last place.
TOTAL_TOLERANCE = 1e-4


class SpiceError(Exception):
    pass


def readable(path, what, hint=None):
    path = Path(path)
    if not path.is_file():
        reason = "no such file" if not path.exists() else "not a file"
        raise SpiceError(f"{path}: cannot read {what} ({reason})" + (f"; {hint}" if hint else ""))


# ============================================================================
# SPEF
# ============================================================================

# Reads the SPEF that OpenRCX writes: header units, *NAME_MAP, *PORTS and
# *D_NET sections with *CONN, *CAP and *RES. Values are scaled to F and ohm.
@dataclass
class SpefNet:
    name:      str
    total:     float
    ports:     list = field(default_factory=list)
    pins:      list = field(default_factory=list)
    grounded:  list = field(default_factory=list)
    coupled:   list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    line:      int = 0


@dataclass
class Spef:
    path:     str
    design:   str
    units:    dict
    nets:     dict
    node_net: dict

    def couplings(self):
        """Each coupling capacitor once, as (node, node, farads)."""
        seen = set()
        found = []
        for net in self.nets.values():
            for first, second, value in net.coupled:
                key = frozenset((first, second))
                if key not in seen:
                    seen.add(key)
                    found.append((first, second, value))
        return found


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


class SpefReader:
    def __init__(self, path):
        self.path = str(path)
        self.names = {}
        self.units = {}
        self.design = None
        self.nets = {}
        self.number = 0

    def fail(self, message):
        raise SpiceError(f"{self.path}:{self.number}: {message}")

    def value(self, token, unit):
        try:
            return float(token) * self.units[unit]
        except ValueError:
            self.fail(f"{token!r} is not a number")

    def resolve(self, token):
        """Node or object name with the name map applied."""
        head, colon, tail = token.partition(":")
        if head.startswith("*"):
            if head not in self.names:
                self.fail(f"{head} is not in the name map")
            head = self.names[head]
        return unescape(head + colon + tail)

    def unit(self, tokens, table, kind):
        if self.nets or self.names:
            self.fail(f"{tokens[0]} outside the header; units are read from the header only")
        if kind in self.units:
            self.fail(f"{tokens[0]} given twice in the header")
        if len(tokens) != 3 or tokens[2].upper() not in table:
            known = ", ".join(table)
            self.fail(f"unit {' '.join(tokens[1:])!r} is not one of {known}")
        try:
            scale = float(tokens[1])
        except ValueError:
            self.fail(f"{tokens[1]!r} is not a number")
        self.units[kind] = scale * table[tokens[2].upper()]

    def read(self):
        try:
            lines = Path(self.path).read_text(errors="replace").splitlines()
        except OSError as error:
            raise SpiceError(f"{self.path}: cannot read the SPEF ({error.strerror.lower()})") from None

        section = None
        net = None
        for self.number, raw in enumerate(lines, start=1):
            line = raw.split("//", 1)[0].strip()
            if not line:
                continue
            tokens = line.split()
            keyword = tokens[0]

            # header
            if keyword == "*DESIGN":
                self.design = line.split(None, 1)[1].strip('"') if len(tokens) > 1 else ""
                continue
            if keyword == "*C_UNIT":
                self.unit(tokens, CAPACITANCE, "C")
                continue
            if keyword == "*R_UNIT":
                self.unit(tokens, RESISTANCE, "R")
                continue
            if keyword in ("*NAME_MAP", "*PORTS"):
                if net is not None:
                    self.fail(f"{keyword} inside net {net.name}, whose *END is missing")
                section = keyword
                continue

            # nets
            if keyword == "*D_NET":
                if net is not None:
                    self.fail(f"*D_NET before the *END of net {net.name} (line {net.line})")
                self.require_units()
                if len(tokens) != 3:
                    self.fail("*D_NET needs a net and its total capacitance")
                net = SpefNet(self.resolve(tokens[1]), self.value(tokens[2], "C"), line=self.number)
                if net.name in self.nets:
                    self.fail(f"net {net.name} given twice")
                section = "*CONN"
                continue
            if keyword == "*END":
                if net is None:
                    self.fail("*END outside a net")
                self.nets[net.name] = net
                net = None
                section = None
                continue
            if keyword in ("*CONN", "*CAP", "*RES"):
                if net is None:
                    self.fail(f"{keyword} outside a net")
                section = keyword
                continue

            if section == "*NAME_MAP":
                if len(tokens) != 2 or not keyword.startswith("*"):
                    self.fail(f"name map entry {line!r} is not '*N name'")
                self.names[keyword] = tokens[1]
            elif section == "*CONN":
                if keyword not in ("*P", "*I") or len(tokens) < 3:
                    self.fail(f"connection {line!r} is not '*P' or '*I' with a node and direction")
                (net.ports if keyword == "*P" else net.pins).append(self.resolve(tokens[1]))
            elif section == "*CAP":
                if len(tokens) == 3:
                    net.grounded.append((self.resolve(tokens[1]), self.value(tokens[2], "C")))
                elif len(tokens) == 4:
                    net.coupled.append((self.resolve(tokens[1]), self.resolve(tokens[2]),
                                        self.value(tokens[3], "C")))
                else:
                    self.fail(f"capacitor {line!r} is not 'id node [node] value'")
            elif section == "*RES":
                if len(tokens) != 4:
                    self.fail(f"resistor {line!r} is not 'id node node value'")
                net.resistors.append((self.resolve(tokens[1]), self.resolve(tokens[2]),
                                      self.value(tokens[3], "R")))
            elif section == "*PORTS" or keyword.startswith("*"):
                continue
            else:
                self.fail(f"{line!r} is outside any section")

        if net is not None:
            self.number = len(lines)
            self.fail(f"file ends inside net {net.name} (line {net.line}) with no *END")
        self.require_units()
        return Spef(self.path, self.design, dict(self.units), self.nets, self.node_net())

    def require_units(self):
        for kind, keyword in (("C", "*C_UNIT"), ("R", "*R_UNIT")):
            if kind not in self.units:
                self.fail(f"no {keyword} in the header")

    def node_net(self):
        """Net of every node, checked against the net that names it."""
        owner = {}
        for net in self.nets.values():
            for node in net.ports + net.pins:
                if node in owner and owner[node] != net.name:
                    raise SpiceError(f"{self.path}: {node} is connected on nets {owner[node]} and {net.name}")
                owner[node] = net.name

        def net_of(node):
            if node in owner:
                return owner[node]
            head, colon, tail = node.rpartition(":")
            if colon and head in self.nets and tail.isdigit():
                return head
            return None

        found = {}
        for net in self.nets.values():
            own = [node for node, _ in net.grounded]
            own += [node for first, second, _ in net.resistors for node in (first, second)]
            for node in own:
                where = net_of(node)
                if where is None:
                    raise SpiceError(f"{self.path}: node {node} of net {net.name} is on no net")
                if where != net.name:
                    raise SpiceError(f"{self.path}: node {node} in the *CAP or *RES of net {net.name} "
                                     f"is on net {where}")
                found[node] = where
            for first, second, _ in net.coupled:
                places = [net_of(first), net_of(second)]
                for node, where in zip((first, second), places):
                    if where is None:
                        raise SpiceError(f"{self.path}: node {node} of net {net.name} is on no net")
                    found[node] = where
                if net.name not in places:
                    raise SpiceError(f"{self.path}: coupling {first} to {second} in net {net.name} "
                                     f"touches neither node of that net")
            for node in net.ports + net.pins:
                found[node] = net.name

            entries = sum(value for _, value in net.grounded) + sum(value for _, _, value in net.coupled)
            if abs(entries - net.total) > TOTAL_TOLERANCE * max(abs(net.total), abs(entries)):
                raise SpiceError(f"{self.path}: net {net.name} totals {net.total:.6g} F "
                                 f"but its *CAP entries sum to {entries:.6g} F")
        return found


def read_spef(path):
    readable(path, "the SPEF", BUILD_HINT)
    return SpefReader(path).read()


# ============================================================================
# Cell netlists
# ============================================================================

class Cells:
    """Subcircuit port order of every master, Tiskew or kit.

    A kit master named in extracted_kit takes its extracted netlist from the
    same folder as the Tiskew cells. The kit's file defines every kit cell, so
    that netlist goes into the block under a name of its own.
    """

    def __init__(self, extracted=EXTRACTED, kit=KIT_NETLIST, extracted_kit=()):
        self.extracted = Path(extracted)
        self.kit = Path(kit)
        self.extracted_kit = frozenset(extracted_kit)
        self.ports = {}

    def from_layout(self, master):
        return master.startswith(PREFIX) or master in self.extracted_kit

    def source(self, master):
        if self.from_layout(master):
            return self.extracted / f"{master}.spice"
        return self.kit

    def model(self, master):
        return f"{master}{EXTRACTED_SUFFIX}" if master in self.extracted_kit else master

    def port_order(self, master, instance):
        if master in self.ports:
            return self.ports[master]
        path = self.source(master)
        try:
            ports = read_ports(path, master)
        except CellNetlistError as error:
            raise SpiceError(f"master {master} of instance {instance} is in neither "
                             f"{self.extracted}/ nor {self.kit} ({error})") from None
        self.ports[master] = tuple(ports)
        return self.ports[master]

    def includes(self, masters):
        lines = []
        if any(not self.from_layout(master) for master in masters):
            lines.append(f".include {self.kit.name}")
        for master in sorted(master for master in masters if master.startswith(PREFIX)):
            lines.append(f".include {self.source(master).resolve()}")
        for master in sorted(master for master in masters if master in self.extracted_kit):
            lines += ["", f"* {master} as extracted in {self.source(master).resolve()}", *self.renamed(master)]
        return lines

    def renamed(self, master):
        path = self.source(master)
        readable(path, f"the extracted netlist of {master}")
        text = path.read_text()
        body = re.search(rf"^\.subckt\s+{master}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if body is None:
            raise SpiceError(f"{path}: no subcircuit {master}")
        lines = body.group(0).splitlines()
        lines[0] = re.sub(rf"^(\.subckt\s+){master}\b", rf"\g<1>{self.model(master)}", lines[0], flags=re.I)
        lines[-1] = f".ends {self.model(master)}"
        return lines


# ============================================================================
# Node names
# ============================================================================

# ngspice folds case and takes '.' for hierarchy, so names are kept to
# letters, digits, '_' and ':' and checked for clashes after folding.
class Nodes:
    def __init__(self):
        self.names = {}
        self.owners = {}

    def name(self, owner, wanted):
        if owner in self.names:
            return self.names[owner]
        name = re.sub(r"[^A-Za-z0-9_:]", "_", re.sub(r"\[(\d+)\]", r"_\1", wanted))
        folded = name.lower()
        if folded in self.owners and self.owners[folded] != owner:
            raise SpiceError(f"node name {name} stands for both {self.owners[folded]} and {owner}")
        self.owners[folded] = owner
        self.names[owner] = name
        return name


def element(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_name(name):
    """D[0] as D_0."""
    return element(re.sub(r"\[(\d+)\]$", r"_\1", name))


# ============================================================================
# Netlist
# ============================================================================

@dataclass
class Block:
    netlist: object
    spef:    Spef
    mode:    str
    reduced: bool
    probes:  tuple = ()


def port_nets(netlist):
    """Net of every subcircuit port, from the database's ports and nets."""
    nets = {}
    ports = {port_name(name): port for name, port in netlist.ports.items()}
    all_nets = set(netlist.pins_on_nets())
    for name in PORTS:
        if name in ports and ports[name].net is not None:
            nets[name] = ports[name].net
        elif name in all_nets:
            nets[name] = name
        else:
            raise SpiceError(f"{netlist.source}: no port or net for subcircuit port {name}")
    extra = sorted(set(ports) - set(PORTS))
    if extra:
        raise SpiceError(f"{netlist.source}: ports {', '.join(extra)} are not ports of {SUBCIRCUIT}")
    return nets


def build(block, cells, odb_name, spef_name):
    netlist, spef = block.netlist, block.spef
    nodes = Nodes()
    ports = port_nets(netlist)
    port_of = {net: name for name, net in ports.items()}
    for name in PORTS:
        nodes.name(("port", name), name)

    # nets against the SPEF
    on_net = netlist.pins_on_nets()
    supplies = checks.supply_nets(netlist)
    for name in sorted(spef.nets):
        if name not in on_net:
            raise SpiceError(f"{spef.path}: net {name} is not in the database {netlist.source}")
    missing = sorted(net for net in on_net if net not in supplies and net not in spef.nets)
    if missing:
        raise SpiceError(f"{spef.path}: signal nets {', '.join(missing)} of the database have no *D_NET")
    for name, net in spef.nets.items():
        pins = set(net.pins)
        for instance, pin in on_net[name]:
            if instance is not None and f"{instance.name}:{pin}" not in pins:
                raise SpiceError(f"{spef.path}: net {name} has no *I {instance.name}:{pin}, "
                                 f"which the database puts on it")
        for node in net.pins:
            instance_name, _, pin = node.rpartition(":")
            instance = netlist.instances.get(instance_name)
            if instance is None or instance.pins.get(pin) != name:
                raise SpiceError(f"{spef.path}: *I {node} of net {name} is not on that net in the database")
        if name in port_of and not net.ports:
            raise SpiceError(f"{spef.path}: net {name} of port {port_of[name]} has no *P connection")

    def lumped(net):
        if net in port_of:
            return nodes.name(("port", port_of[net]), port_of[net])
        return nodes.name(("net", net), net)

    def spef_node(node):
        net = spef.node_net[node]
        if block.reduced:
            return lumped(net)
        if node in spef.nets[net].ports:
            return lumped(net)
        return nodes.name(("spef", node), node)

    def pin_node(instance, pin):
        net = instance.pins[pin]
        if net in spef.nets:
            return spef_node(f"{instance.name}:{pin}")
        return lumped(net)

    # instances
    lines = []
    open_pins = []
    masters = Counter()
    headers = 0
    wake_node = lumped(ports[WAKE])
    for name in sorted(netlist.instances):
        instance = netlist.instances[name]
        order = cells.port_order(instance.master, name)
        unknown = sorted(set(instance.pins) - set(order))
        if unknown:
            raise SpiceError(f"instance {name}: pins {', '.join(unknown)} are not ports of "
                             f"{instance.master} in {cells.source(instance.master)}")
        is_header = instance.master in HEADERS
        headers += is_header
        masters[instance.master] += 1
        connected = []
        for pin in order:
            if pin not in instance.pins:
                if pin in instance.supplies:
                    raise SpiceError(f"{netlist.source}: supply pin {name}.{pin} ({instance.master}) "
                                     f"is on no net")
                open_pins.append(f"{name}.{pin}")
                connected.append(nodes.name(("open", name, pin), f"{name}:{pin}"))
            elif block.mode == "all" and is_header and pin == CONTROL and instance.pins[pin] != ports[WAKE]:
                connected.append(wake_node)
            else:
                connected.append(pin_node(instance, pin))
        lines.append(f"X{element(name)} {' '.join(connected)} {cells.model(instance.master)}")

    # parasitics
    parasitics = []
    if block.reduced:
        for name in sorted(spef.nets):
            parasitics.append(f"C{len(parasitics) + 1} {lumped(name)} VSS {spef.nets[name].total:.6g}")
    else:
        count = Counter()

        def add(kind, first, second, value):
            count[kind] += 1
            parasitics.append(f"{kind}{count[kind]} {first} {second} {value:.6g}")

        for name in sorted(spef.nets):
            net = spef.nets[name]
            for first, second, value in net.resistors:
                add("R", spef_node(first), spef_node(second), value)
            for node, value in net.grounded:
                add("C", spef_node(node), "VSS", value)
        for first, second, value in spef.couplings():
            add("C", spef_node(first), spef_node(second), value)

    # probes
    # A pin's node name holds ':', which ngspice cannot take in v(), so each
    # probed pin is brought out as a port after the block's own.
    probed = []
    for probe in block.probes:
        instance_name, colon, pin = probe.rpartition(":")
        instance = netlist.instances.get(instance_name)
        if not colon or instance is None:
            raise SpiceError(f"probe {probe}: no instance {instance_name or probe} in {netlist.source}")
        if pin not in instance.pins:
            raise SpiceError(f"probe {probe}: {instance_name} ({instance.master}) has no connected pin {pin}")
        node = pin_node(instance, pin)
        if node in PORTS:
            raise SpiceError(f"probe {probe} is on port {node} already")
        if node in probed:
            raise SpiceError(f"probe {probe} is given twice")
        probed.append(node)

    # listing
    counts = ", ".join(f"{master} {masters[master]}" for master in sorted(masters))
    power = sorted(net for net in supplies if net not in spef.nets)
    form = "reduced, each net's total capacitance on one node" if block.reduced else \
           "full, SPEF resistors, grounded and coupling capacitors"
    enable = ("every header EN on WAKE, each ENO net kept with its wire" if block.mode == "all"
              else "header EN as routed, the DAISY tree")
    text = [
        f"* {SUBCIRCUIT}   routed block from {odb_name} and {spef_name}",
        f"* parasitics  {form}",
        f"* mode {block.mode:<6} {enable}",
        f"* instances   {len(netlist.instances)}: {counts}",
        f"* headers     {headers}",
        f"* power nets  {', '.join(power)} are not in the SPEF, so their wire resistance and "
        f"capacitance are not in this netlist",
    ]
    if open_pins:
        text.append(f"* open pins   {', '.join(open_pins)}")
    if probed:
        text.append(f"* probes      {', '.join(block.probes)}, after the ports, in this order")
    text += cells.includes(masters)
    text += ["", f".subckt {SUBCIRCUIT} {' '.join(PORTS + tuple(probed))}", "", "* instances", *lines,
             "", "* parasitics", *parasitics, "", f".ends {SUBCIRCUIT}"]
    summary = {"instances": len(netlist.instances), "masters": masters, "headers": headers,
               "nets": len(spef.nets), "elements": len(parasitics), "open_pins": open_pins}
    return "\n".join(text) + "\n", summary


def read_database(path):
    readable(path, "the database", BUILD_HINT)
    try:
        return checks.read_block(path)["database"]
    except checks.NetlistError as error:
        raise SpiceError(str(error)) from None


def write(odb, spef_path, mode, reduced, out, extracted=EXTRACTED, kit=KIT_NETLIST, probes=(),
          extracted_kit=()):
    netlist = read_database(odb)
    spef = read_spef(spef_path)
    readable(kit, "the kit's cell netlist")
    text, summary = build(Block(netlist, spef, mode, reduced, tuple(probes)), Cells(extracted, kit, extracted_kit),
                          odb, spef_path)
    Path(out).write_text(text)
    return summary


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.spice")
    parser.add_argument("--odb", required=True, help="routed OpenROAD database (.odb)")
    parser.add_argument("--spef", required=True, help="OpenRCX parasitics of the same block")
    parser.add_argument("--mode", choices=("chain", "all"), required=True,
                        help="chain keeps the routed DAISY tree, all drives every EN from WAKE")
    parser.add_argument("--reduced", action="store_true", help="each net as its total capacitance")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the Tiskew CELL.spice")
    parser.add_argument("--kit", default=str(KIT_NETLIST), help="the kit's ngspice cell netlist")
    parser.add_argument("--probe", action="append", default=[], metavar="INSTANCE:PIN",
                        help="bring out this pin's node as a port after the block's own")
    parser.add_argument("--extracted-kit", action="append", default=[], metavar="MASTER",
                        help="kit master to take from the extracted folder rather than the kit's netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        summary = write(args.odb, args.spef, args.mode, args.reduced, args.out, args.extracted, args.kit,
                        args.probe, args.extracted_kit)
    except SpiceError as error:
        print(f"spice: ERROR {error}", file=sys.stderr)
        return 2
    print(f"spice: wrote {args.out}")
    print(f"  instances  {summary['instances']}")
    print(f"  headers    {summary['headers']}")
    print(f"  nets       {summary['nets']}")
    print(f"  elements   {summary['elements']}")
    for master in sorted(summary["masters"]):
        print(f"  {master:<18}{summary['masters'][master]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
