# ============================================================================
# checks.py   enable-chain and master checks on the routed block
# ============================================================================

import argparse
import json
import subprocess
import sys
import tempfile
from collections import defaultdict, deque
from dataclasses import dataclass, field
from pathlib import Path

from char.logic import HEADERS

WAKE        = "WAKE"
CONTROL     = "EN"
ACKNOWLEDGE = "ENO"

OPENROAD = "openroad"
READER   = Path(__file__).resolve().with_name("read_odb.py")
TIMEOUT  = 600


class NetlistError(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

# Supply marks come from the LEF's USE POWER or GROUND, on a pin, port or net.
@dataclass
class Instance:
    name:     str
    master:   str
    pins:     dict = field(default_factory=dict)
    supplies: frozenset = frozenset()


@dataclass
class Port:
    direction: str
    net:       str = None
    supply:    bool = False


@dataclass
class Netlist:
    source:      str
    module:      str
    ports:       dict = field(default_factory=dict)
    instances:   dict = field(default_factory=dict)
    supply_nets: frozenset = frozenset()
    sizes:       dict = field(default_factory=dict)

    @classmethod
    def load(cls, data, source):
        ports = {name: Port(port["direction"], port["net"], port["supply"])
                 for name, port in data["ports"].items()}
        instances = {name: Instance(name, item["master"], dict(item["pins"]), frozenset(item["supplies"]))
                     for name, item in data["instances"].items()}
        sizes = {name: tuple(size) for name, size in data.get("sizes", {}).items()}
        return cls(source, data["module"], ports, instances, frozenset(data["supply_nets"]), sizes)

    def pins_on_nets(self):
        """Instance pins by net, with ports as (None, port)."""
        pins = defaultdict(list)
        for name, port in self.ports.items():
            if port.net is not None:
                pins[port.net].append((None, name))
        for instance in self.instances.values():
            for pin, net in instance.pins.items():
                pins[net].append((instance, pin))
        return pins


# ---------------------------------------------------------------- reader
def readable(path, what):
    try:
        with open(path, "rb"):
            pass
    except OSError as error:
        raise NetlistError(f"{path}: cannot read {what} ({error.strerror.lower()})") from None


def failure(result, database):
    """The file being read when OpenROAD stopped, and its own words on why."""
    errors = result.stderr.splitlines()
    where = [line.split("reading ", 1)[1] for line in errors if line.startswith("read_odb: reading ")]
    logged = [line.strip() for line in result.stdout.splitlines() if line.startswith("[ERROR")]
    thrown = [line.split("what():", 1)[1].strip() for line in errors if "what():" in line]
    last = [line.strip() for line in errors if line.strip() and not line.startswith("read_odb:")]
    reason = (logged or thrown or last[-1:] or ["no message"])[0]
    if result.returncode < 0:
        status = f"killed by signal {-result.returncode}"
    else:
        status = f"exit {result.returncode}"
    return f"{where[-1] if where else database}: cannot be read by openroad ({status}): {reason}"


def read_block(database, reference=None, top=None, lefs=()):
    """Netlists of the database and, when given, of the reference, by role."""
    if database is not None:
        readable(database, "the database")
    arguments = ["--database", str(database)] if database is not None else []
    if reference is not None:
        readable(reference, "the reference")
        for lef in lefs:
            readable(lef, "the LEF")
        arguments += ["--reference", str(reference), "--top", top]
        arguments += [item for lef in lefs for item in ("--lef", str(lef))]
    source = database if database is not None else reference

    with tempfile.TemporaryDirectory(prefix="block_checks_") as folder:
        out = Path(folder) / "netlists.json"
        command = [OPENROAD, "-python", "-no_init", "-no_splash", "-exit", str(READER), "--out", str(out)]
        try:
            result = subprocess.run(command + arguments, capture_output=True, text=True,
                                    errors="replace", timeout=TIMEOUT)
        except FileNotFoundError:
            raise NetlistError(f"{OPENROAD} is not on PATH, so {source} cannot be read") from None
        except OSError as error:
            raise NetlistError(f"{OPENROAD} cannot be started ({error}), so {source} cannot be read") from None
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{OPENROAD} took longer than {TIMEOUT} s reading {source}") from None
        if result.returncode != 0:
            raise NetlistError(failure(result, source))
        try:
            data = json.loads(out.read_text())
            found = {}
            if database is not None:
                found["database"] = Netlist.load(data["database"], str(database))
            if reference is not None:
                found["reference"] = Netlist.load(data["reference"], str(reference))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise NetlistError(f"{source}: openroad exited 0 but left no netlist ({error})") from None
    return found


def read_reference(reference, top, lefs):
    """The Verilog netlist alone, linked against the LEFs."""
    return read_block(None, reference, top, lefs)["reference"]


# ============================================================================
# Enable chain
# ============================================================================

def describe(entry):
    instance, pin = entry
    if instance is None:
        return f"port {pin}"
    return f"{instance.name}.{pin} ({instance.master})"


def enable_chain(netlist):
    """Return (problems, tree), tree mapping each header to (driver, depth)."""
    problems = []
    headers = {name: instance for name, instance in netlist.instances.items()
               if instance.master in HEADERS}
    if not headers:
        problems.append(f"no header ({', '.join(HEADERS)}) in the netlist")

    wake = netlist.ports.get(WAKE)
    if wake is None:
        problems.append(f"no scalar port {WAKE}")
    elif wake.direction != "input":
        problems.append(f"{WAKE} is an {wake.direction} port, not an input")
    elif wake.net is None:
        problems.append(f"port {WAKE} is on no net")
    if problems:
        return problems, {}

    # nets of the chain
    on_net = netlist.pins_on_nets()
    chain_nets = {wake.net}
    for header in headers.values():
        for pin in (CONTROL, ACKNOWLEDGE):
            if pin in header.pins:
                chain_nets.add(header.pins[pin])

    # A driver is ("port", WAKE) or ("header", name), so that no header name
    # can stand for the port.
    drivers = {}
    for net in sorted(chain_nets):
        sources = []
        for entry in on_net[net]:
            instance, pin = entry
            if instance is None and pin == WAKE:
                sources.append(("port", WAKE))
            elif instance is not None and instance.master in HEADERS and pin == ACKNOWLEDGE:
                sources.append(("header", instance.name))
            elif instance is None or instance.master not in HEADERS or pin != CONTROL:
                problems.append(f"{describe(entry)} is on chain net {net}")
        if len(sources) > 1:
            named = ", ".join(f"{kind} {name}" for kind, name in sources)
            problems.append(f"chain net {net} has {len(sources)} drivers: {named}")
        drivers[net] = sources

    # driver of each header
    driver_of = {}
    for name in sorted(headers):
        net = headers[name].pins.get(CONTROL)
        if net is None:
            problems.append(f"{CONTROL} of {name} is not connected")
        elif not drivers[net]:
            problems.append(f"{CONTROL} of {name} is on net {net}, which nothing drives")
        elif len(drivers[net]) == 1:
            driver_of[name] = drivers[net][0]

    # depth from WAKE
    loads = defaultdict(list)
    for name, driver in driver_of.items():
        loads[driver].append(name)
    depth = {("port", WAKE): 0}
    queue = deque([("port", WAKE)])
    while queue:
        driver = queue.popleft()
        for name in sorted(loads[driver]):
            if ("header", name) not in depth:
                depth[("header", name)] = depth[driver] + 1
                queue.append(("header", name))
    unreached = sorted(name for name in driver_of if ("header", name) not in depth)
    if unreached:
        problems.append(f"not reached from {WAKE}: {', '.join(unreached)}")

    tree = {}
    for name in headers:
        driver = driver_of.get(name)
        tree[name] = (driver[1] if driver else None, depth.get(("header", name)))
    return problems, tree


def longest(tree):
    """Headers on the longest chain from WAKE, or None when none is reached."""
    reached = [depth for _, depth in tree.values() if depth is not None]
    return max(reached) if reached else None


def chain_report(tree):
    if not tree:
        return []
    length = longest(tree)
    if length is None:
        summary = f"no header reached from {WAKE}"
    else:
        summary = f"{length} header{'s' if length > 1 else ''} from {WAKE}"
    labels = ["header", "driver", *tree, *(driver for driver, _ in tree.values() if driver)]
    width = max(len(label) for label in labels) + 2
    lines = [
        f"  headers         {len(tree)}",
        f"  longest chain   {summary}",
        "",
        f"  {'header':<{width}}{'driver':<{width}}depth",
    ]
    order = sorted(tree, key=lambda name: (tree[name][1] is None, tree[name][1] or 0, name))
    for name in order:
        driver, depth = tree[name]
        lines.append(f"  {name:<{width}}{driver or '-':<{width}}{depth or '-'}")
    return lines


# ============================================================================
# Masters against the reference
# ============================================================================

def supply_nets(netlist):
    """Nets of USE POWER or GROUND, and nets that hold supply pins and ports only."""
    nets = set(netlist.supply_nets)
    for net, entries in netlist.pins_on_nets().items():
        if all(netlist.ports[pin].supply if instance is None else pin in instance.supplies
               for instance, pin in entries):
            nets.add(net)
    return nets


# The reference carries no supplies, so a supply pin or port is left out of
# the comparison when its net is a supply net. On a signal net it counts.
def signal_pins(instance, supplies):
    return {pin: net for pin, net in instance.pins.items()
            if not (pin in instance.supplies and net in supplies)}


def signal_ports(netlist, supplies):
    return {name: port for name, port in netlist.ports.items()
            if not (port.supply and port.net in supplies)}


def masters(reference, final):
    problems = []
    if reference.module != final.module:
        problems.append(f"module is {final.module}, reference {reference.module}")

    # ports
    reference_supplies = supply_nets(reference)
    supplies = supply_nets(final)
    expected = signal_ports(reference, reference_supplies)
    found = signal_ports(final, supplies)
    for name in sorted(set(expected) | set(found)):
        if name not in found:
            problems.append(f"port {name} is missing")
        elif name not in expected:
            problems.append(f"port {name} is not in the reference")
        elif expected[name].direction != found[name].direction:
            problems.append(f"port {name} is an {found[name].direction}, reference {expected[name].direction}")
        elif expected[name].net != found[name].net:
            problems.append(f"port {name} is on {found[name].net or 'no net'}, "
                            f"reference {expected[name].net or 'no net'}")

    # reference instances
    for name, wanted in reference.instances.items():
        instance = final.instances.get(name)
        if instance is None:
            problems.append(f"instance {name} ({wanted.master}) is missing")
            continue
        if instance.master != wanted.master:
            problems.append(f"{name} is {instance.master}, reference {wanted.master}")
        wanted_pins = signal_pins(wanted, reference_supplies)
        pins = signal_pins(instance, supplies)
        for pin in sorted(set(wanted_pins) | set(pins)):
            if wanted_pins.get(pin) != pins.get(pin):
                problems.append(f"{name}.{pin} is on {pins.get(pin) or 'no net'}, "
                                f"reference {wanted_pins.get(pin) or 'no net'}")

    # extra instances
    extras = {"header": 0, "physical": 0}
    for name in sorted(set(final.instances) - set(reference.instances)):
        instance = final.instances[name]
        pins = signal_pins(instance, supplies)
        if instance.master in HEADERS:
            # EN and ENO are held by the enable-chain check
            others = {pin: net for pin, net in pins.items() if pin not in (CONTROL, ACKNOWLEDGE)}
            if others:
                touched = ", ".join(f"{pin} on {net}" for pin, net in sorted(others.items()))
                problems.append(f"extra header {name} has {touched} beside {CONTROL} and {ACKNOWLEDGE}")
            extras["header"] += 1
        elif pins:
            touched = ", ".join(f"{pin} on {net}" for pin, net in sorted(pins.items()))
            problems.append(f"extra instance {name} ({instance.master}) has {touched}")
        else:
            extras["physical"] += 1
    return problems, extras


# ============================================================================
# Command line
# ============================================================================

def run_enable_chain(args):
    netlist = read_block(args.database)["database"]
    problems, tree = enable_chain(netlist)
    print(f"enable-chain: {netlist.module} in {netlist.source}")
    for line in chain_report(tree):
        print(line)
    if problems:
        for problem in problems:
            print(f"enable-chain: FAIL {problem}")
        return 1
    print(f"enable-chain: PASS every header's {CONTROL} comes from {WAKE} through header {ACKNOWLEDGE} pins only")
    return 0


def run_masters(args):
    found = read_block(args.database, args.reference, args.top, args.lef)
    reference, final = found["reference"], found["database"]
    problems, extras = masters(reference, final)
    print(f"masters: {final.source} against {reference.source}")
    print(f"  reference instances   {len(reference.instances)}")
    print(f"  final instances       {len(final.instances)}")
    print(f"  extra headers         {extras['header']}")
    print(f"  extra without signal  {extras['physical']}")
    if problems:
        for problem in problems:
            print(f"masters: FAIL {problem}")
        return 1
    print("masters: PASS every reference instance has its master and connections, and the ports match")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    chain = commands.add_parser("enable-chain", help="header enable chain from WAKE")
    chain.add_argument("database", help="routed OpenROAD database (.odb)")
    chain.set_defaults(run=run_enable_chain)
    compare = commands.add_parser("masters", help="masters and connections against the reference")
    compare.add_argument("--reference", required=True, help="Verilog netlist of the block")
    compare.add_argument("--top", required=True, help="module of the reference to link")
    compare.add_argument("--lef", action="append", required=True,
                         help="technology LEF first, then the cell LEFs (repeat)")
    compare.add_argument("database", help="routed OpenROAD database (.odb)")
    compare.set_defaults(run=run_masters)
    args = parser.parse_args(argv)

    try:
        return args.run(args)
    except NetlistError as error:
        print(f"{args.command}: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
