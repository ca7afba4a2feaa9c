# ============================================================================
# wake.py   wake of the routed block's header tree
# ============================================================================

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import spice
from char.characterise import CharacterisationError, read_corners
from char.figures import FigureError, format_figures, parse_figures
from char.netlist import parse_value

ROOT   = Path(__file__).resolve().parents[1]
ODB    = ROOT / "build" / "block" / "6_final.odb"
SPEF   = ROOT / "build" / "block" / "6_final.spef"
LIMITS = ROOT / "signoff" / "tiskew.limits.toml"
BENCH  = ROOT / "benches" / "wake.sp"

MODES    = ("chain", "all")
SUBCKT   = "pipeline_block"
HEADER   = "tiskew_hdr_1"
KIT_TEXT = "sg13g2_stdcell.spice"
SETTLED_PCT = 95.0

# The rail is above 95% of VDD within 0.9 ns of WAKE at ss, and the run goes
# on to 5 ns after the wake edge starts.
STOP_NS = 6.0

# The rail charge run ramps VDD_SW from a source with every header off.
RAIL_START_NS = 0.5
RAIL_RAMP_NS  = 1.0
RAIL_STOP_NS  = 4.0
RAIL_LEAK_NS  = 0.5

WAKE_FIGURES = ("peak_ma", "didt_ma_ns", "wake_ns", "en_ns", "rail_start_pct", "rail_end_pct")
RAIL_FIGURES = ("rail_pf", "rail_leak_ua")


class WakeError(RuntimeError):
    pass


# ============================================================================
# Package path and wake driver
# ============================================================================

def bench_params(text=None):
    """The package path and wake driver of benches/wake.sp, so that both benches use one."""
    text = BENCH.read_text() if text is None else text
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M))
    params = {}
    for name in ("r_pkg", "l_pkg", "slew", "start", "r_drv"):
        if name not in found:
            raise WakeError(f"{BENCH.name} has no .param {name}")
        params[name] = parse_value(found[name])
    return params


# ============================================================================
# Netlists
# ============================================================================

def generate(mode, out, reduced, odb=ODB, spef=SPEF):
    command = [sys.executable, "-m", "block.spice", "--odb", str(odb), "--spef", str(spef),
               "--mode", mode, "--out", str(out)]
    if reduced:
        command.append("--reduced")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not Path(out).is_file():
        raise WakeError(f"block.spice --mode {mode} failed:\n{result.stdout}{result.stderr}")
    return Path(out)


# ---------------------------------------------------------------- header netlist
# signoff hands a bench the header netlist that it extracted itself, which
# then stands in for the build's copy.
def use_header(netlist, header):
    header = Path(header).resolve()
    if not header.is_file():
        raise WakeError(f"missing header netlist {header}")
    if not re.search(rf"^\.subckt\s+{HEADER}\b", header.read_text(), re.M):
        raise WakeError(f"{header} holds no subcircuit {HEADER}")
    text, count = re.subn(rf"^\.include\s+\S*/{HEADER}\.spice\s*$", f".include {header}",
                          netlist.read_text(), flags=re.M)
    if count != 1:
        raise WakeError(f"{netlist} includes {HEADER}.spice {count} times, not once")
    netlist.write_text(text)
    return netlist


def header_instances(text):
    """Each header instance of the block's netlist with its EN and ENO nets, in netlist order."""
    body = subckt_body(text, SUBCKT)
    ports = subckt_ports(header_text(text), HEADER)
    instances = []
    for line in joined_lines(body):
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] in (HEADER, f"{HEADER}_slow"):
            pins = dict(zip(ports, fields[1:-1]))
            instances.append((fields[0], pins["EN"], pins["ENO"]))
    if not instances:
        raise WakeError(f"the netlist holds no {HEADER} in {SUBCKT}")
    return instances


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise WakeError(f"no subcircuit {name}")
    return match.group(1)


def subckt_ports(text, name):
    for line in joined_lines(text):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise WakeError(f"no subcircuit {name}")


def kit_include(text):
    """The kit's cell netlist, unless the block's netlist includes it already."""
    if re.search(rf"^\.(include|inc|lib)\s+\S*{re.escape(KIT_TEXT)}", text, re.M | re.I):
        return []
    return [f".include {KIT_TEXT}"]


# ---------------------------------------------------------------- slowed header
# The study of a slow turn-on puts a resistance between the header's gate
# driver NMOS and the gate, in a renamed copy of the header, so only the
# gate's fall is slowed.
def slowed_header(text, ohms):
    body = subckt_body(text, HEADER)
    lines = []
    found = 0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and "nmos" in fields[5] \
           and re.match(r"EN(__|$)", fields[2]):
            gate = [index for index in (1, 3) if not fields[index].startswith("VSS")]
            if len(gate) != 1:
                raise WakeError(f"cannot tell the gate side of {fields[0]} in {HEADER}")
            node = fields[gate[0]]
            fields[gate[0]] = "gate_slow"
            line = " ".join(fields) + f"\nR_SLOW gate_slow {node} {ohms:g}"
            found += 1
        lines.append(line)
    if found != 1:
        raise WakeError(f"{HEADER} has {found} gate driver NMOS on EN, not one")
    ports = " ".join(subckt_ports(text, HEADER))
    return f".subckt {HEADER}_slow {ports}\n" + "\n".join(lines).strip("\n") + "\n.ends\n"


def header_text(netlist_text):
    if re.search(rf"^\.subckt\s+{HEADER}\b", netlist_text, re.M):
        return netlist_text
    extracted = ROOT / "build" / "extracted" / f"{HEADER}.spice"
    if not extracted.is_file():
        raise WakeError(f"missing {extracted}")
    return extracted.read_text()


def slow_netlist(netlist, ohms, out):
    text = netlist.read_text()
    renamed = re.sub(rf"(^[xX]\S*\s.*\s){HEADER}\s*$", rf"\g<1>{HEADER}_slow", text, flags=re.M)
    out.write_text(renamed + "\n" + slowed_header(header_text(text), ohms))
    return out


# ============================================================================
# Decks
# ============================================================================

def deck_header(title, corner, netlist_text, netlist):
    lines = [title,
             f".lib cornerMOSlv.lib {corner.models}",
             f".temp {corner.temp:g}",
             f".param vdd = {corner.vdd:g}",
             *kit_include(netlist_text),
             f".include {netlist.resolve()}"]
    return "\n".join(lines) + "\n"


def wake_deck(mode, corner, netlist, params, gate=None):
    text = netlist.read_text()
    ramp = params["slew"] / 0.6
    start = params["start"]
    probe = ""
    if gate:
        probe = f"""
* ---------------------------------------------------------------- gate fall
let gate_high = 0.9 * v(vdd)[0]
let gate_low  = 0.1 * v(vdd)[0]
meas tran gate_top when v({gate})=$&gate_high fall=1
meas tran gate_bottom when v({gate})=$&gate_low fall=1
let gate_fall_ns = 1e9 * (gate_bottom - gate_top)
print gate_fall_ns
"""
    return deck_header(f"Tiskew routed block wake, {mode}, corner {corner.name}", corner, text, netlist) + f"""
.param r_pkg = {params['r_pkg']:g}
.param l_pkg = {params['l_pkg']:g}
.csparam l_pkg = {params['l_pkg']:g}
.csparam stop  = {STOP_NS * 1e-9:g}

* ---------------------------------------------------------------- supply
V_SUPPLY supply 0    {{vdd}}
R_PKG    supply pkg  {{r_pkg}}
L_PKG    pkg    vdd  {{l_pkg}}

* ---------------------------------------------------------------- wake driver
V_WAKE wake_src 0    PWL(0 0 {start:g} 0 {start + ramp:g} {{vdd}})
R_DRV  wake_src wake {params['r_drv']:g}

* ---------------------------------------------------------------- block, inputs low
* Off-header leakage would hold the rail part way up at the operating point,
* so the rail starts discharged and is let go when the run begins.
XBLOCK vdd 0 vdd_sw wake 0 0 0 0 0 0 y_0 y_1 y_2 y_3 {SUBCKT}
.ic v(vdd_sw) = 0

.control
set num_threads=1
tran 1p $&stop 0 1p

* ---------------------------------------------------------------- peak current
let supply_ma = -1e3 * i(v_supply)
let slope     = abs(v(pkg) - v(vdd)) / l_pkg * 1e-6
meas tran top   max supply_ma
meas tran steep max slope
let peak_ma    = top
let didt_ma_ns = steep
print peak_ma
print didt_ma_ns

* ---------------------------------------------------------------- wake time
let half   = v(supply)[0] / 2
let margin = v(vdd_sw) - {SETTLED_PCT / 100:g} * v(vdd)
let level  = 100 * v(vdd_sw) / v(vdd)
meas tran en_t   when v(wake)=$&half rise=1
meas tran done_t when margin=0 rise=last
meas tran finish find level at=$&stop
let en_ns          = 1e9 * en_t
let wake_ns        = 1e9 * (done_t - en_t)
let rail_start_pct = level[0]
let rail_end_pct   = finish
print en_ns
print wake_ns
print rail_start_pct
print rail_end_pct
{probe}.endc
.end
"""


def rail_deck(corner, netlist):
    text = netlist.read_text()
    start, ramp, stop = RAIL_START_NS, RAIL_RAMP_NS, RAIL_STOP_NS
    return deck_header(f"Tiskew routed block rail charge, corner {corner.name}", corner, text, netlist) + f"""
.csparam stop  = {stop * 1e-9:g}
.csparam leak  = {(stop - RAIL_LEAK_NS) * 1e-9:g}
.csparam spent = {(stop - start) * 1e-9:g}

* ---------------------------------------------------------------- supplies
* WAKE is held low, so every header is off and the rail source alone charges
* the cells on VDD_SW. The headers' TVDD side stays on the steady VDD.
V_SUPPLY vdd  0 {{vdd}}
V_RAIL   rail 0 PWL(0 0 {start:g}n 0 {start + ramp:g}n {{vdd}})

XBLOCK vdd 0 rail 0 0 0 0 0 0 0 y_0 y_1 y_2 y_3 {SUBCKT}

.control
set num_threads=1
tran 1p $&stop 0 1p

* ---------------------------------------------------------------- charge
* Leakage after the ramp is taken off the charge.
let rail_a = -i(v_rail)
meas tran charge integ rail_a from=0 to=$&stop
meas tran drain  avg   rail_a from=$&leak to=$&stop
let rail_pf      = (charge - drain * spent) / v(vdd)[0] * 1e12
let rail_leak_ua = drain * 1e6
print rail_pf
print rail_leak_ua
.endc
.end
"""


# ============================================================================
# Runs
# ============================================================================

def simulate(deck, work, names):
    try:
        output = spice.run(deck, work)
    except spice.SpiceError as error:
        raise WakeError(str(error)) from None
    try:
        return parse_figures(output, names, str(Path(work) / "run.log"))
    except FigureError as error:
        raise WakeError(f"{error}; see {Path(work) / 'run.log'}") from None


def first_gate(netlist):
    instance, _, _ = header_instances(netlist.read_text())[0]
    return f"xblock.{instance.lower()}.g"


def ratio(chain, together, name):
    if chain <= 0 or together <= 0:
        raise WakeError(f"{name} must be positive, chain {chain:g}, all together {together:g}")
    return chain / together


def check_settled(mode, figures):
    if figures["rail_end_pct"] < SETTLED_PCT:
        raise WakeError(f"{mode}: VDD_SW ends at {figures['rail_end_pct']:g}% of VDD, "
                        f"below {SETTLED_PCT:g}%")
    if figures["wake_ns"] <= 0:
        raise WakeError(f"{mode}: VDD_SW crosses {SETTLED_PCT:g}% of VDD {figures['wake_ns']:g} ns "
                        f"from the first EN edge, not after it")


def figures_of(runs, rail):
    """The printed figures of both modes and the rail, chain over all where both exist."""
    printed = {}
    for mode in MODES:
        printed[f"peak_{mode}_ma"] = runs[mode]["peak_ma"]
    printed["peak_ratio"] = ratio(runs["chain"]["peak_ma"], runs["all"]["peak_ma"], "peak currents")
    for mode in MODES:
        printed[f"didt_{mode}_ma_ns"] = runs[mode]["didt_ma_ns"]
    printed["didt_ratio"] = ratio(runs["chain"]["didt_ma_ns"], runs["all"]["didt_ma_ns"], "dI/dt")
    for mode in MODES:
        printed[f"wake_{mode}_ns"] = runs[mode]["wake_ns"]
    printed["wake_ratio"] = ratio(runs["chain"]["wake_ns"], runs["all"]["wake_ns"], "wake times")
    for mode in MODES:
        printed[f"rail_start_{mode}_pct"] = runs[mode]["rail_start_pct"]
        printed[f"rail_end_{mode}_pct"] = runs[mode]["rail_end_pct"]
        if "gate_fall_ns" in runs[mode]:
            printed[f"gate_fall_{mode}_ns"] = runs[mode]["gate_fall_ns"]
    if rail is not None:
        printed.update(rail)
    return printed


def run_corner(corner, out, reduced=False, gate_ohms=None, rail=True, odb=ODB, spef=SPEF, header=None):
    params = bench_params()
    out.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for mode in MODES:
        work = out / mode
        work.mkdir(parents=True, exist_ok=True)
        netlist = generate(mode, work / f"{SUBCKT}.spice", reduced, odb, spef)
        if header is not None:
            use_header(netlist, header)
        gate = None
        if gate_ohms is not None:
            netlist = slow_netlist(netlist, gate_ohms, work / f"{SUBCKT}_slow.spice")
            gate = first_gate(netlist)
        names = list(WAKE_FIGURES) + (["gate_fall_ns"] if gate else [])
        jobs[mode] = (wake_deck(mode, corner, netlist, params, gate), work, names)
        if mode == "all" and rail:
            jobs["rail"] = (rail_deck(corner, netlist), out / "rail", list(RAIL_FIGURES))

    # Each deck is one single-threaded ngspice, so the decks run side by side.
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        pending = {name: pool.submit(simulate, *job) for name, job in jobs.items()}
        results = {}
        for name, future in pending.items():
            results[name] = future.result()

    runs = {mode: results[mode] for mode in MODES}
    for mode in MODES:
        check_settled(mode, runs[mode])
    measured = results.get("rail")
    if measured is not None and measured["rail_pf"] <= 0:
        raise WakeError(f"rail capacitance {measured['rail_pf']:g} pF is not positive")
    return figures_of(runs, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block.wake", description="wake of the routed block's header tree")
    parser.add_argument("--corner", required=True, help="corner of signoff/tiskew.limits.toml")
    parser.add_argument("--out", required=True, type=Path, help="folder; each corner runs in OUT/CORNER")
    parser.add_argument("--reduced", action="store_true", help="one node of total capacitance a net")
    parser.add_argument("--gate-ohms", type=float, help="resistance added to each header's gate fall")
    parser.add_argument("--header-netlist", type=Path, help=f"{HEADER} netlist in place of the build's")
    parser.add_argument("--odb", type=Path, default=ODB)
    parser.add_argument("--spef", type=Path, default=SPEF)
    args = parser.parse_args(argv)

    try:
        corners = read_corners(LIMITS)
    except CharacterisationError as error:
        print(f"block.wake: {error}", file=sys.stderr)
        return 1
    if args.corner not in corners:
        print(f"block.wake: no corner {args.corner} in {LIMITS.name}", file=sys.stderr)
        return 1

    out = args.out / args.corner
    began = time.monotonic()
    try:
        figures = run_corner(corners[args.corner], out, args.reduced, args.gate_ohms,
                             rail=args.gate_ohms is None, odb=args.odb, spef=args.spef,
                             header=args.header_netlist)
    except WakeError as error:
        print(f"block.wake: {args.corner}: {error}", file=sys.stderr)
        return 1

    text = format_figures(figures)
    (out / "figures.txt").write_text(text)
    sys.stdout.write(f"block wake {args.corner}{' reduced' if args.reduced else ''}\n{text}")
    print(f"block wake {args.corner}: {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
