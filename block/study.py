# ============================================================================
# study.py   pipeline supply study, Tiskew block against its kit twin
# ============================================================================

import argparse
import os
import json
import random
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from block import checks, energy, model, pipeline
from block.spice import PREFIX, SpiceError, read_spef
from char.logic import HEADERS
from block.spice import write as write_block
from char import spice
from char.cells import CELLS
from char.figures import FigureError, format_figures, parse_figures, sim_figures
from char.netlist import parse_value

ROOT      = Path(__file__).resolve().parents[1]
BENCH     = ROOT / "benches" / "pipeline.sp"
EXTRACTED = ROOT / "build" / "extracted"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LEF   = "platforms/ihp-sg13g2/lef"
KIT_LIB   = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

LANES = pipeline.LANES

# The two blocks of the study, each with its netlist and build folder
BLOCKS = {
    "tiskew": {"netlist": ROOT / "block" / "pipeline.v",     "build": ROOT / "build" / "block"},
    "kit":    {"netlist": ROOT / "block" / "pipeline_kit.v", "build": ROOT / "build" / "block_kit"},
}

# A sample counts as a level only within 20% of a rail.
LOW_FRACTION  = 0.2
HIGH_FRACTION = 0.8

# The ramp of the first rising clock edge starts here, after the operating point.
FIRST_RISE_NS = 0.5

SUPPLY_FIGURES = ("peak_ma", "didt_ma_ns", "charge_pc", "mean_ma")
WHERE_FIGURES  = ("peak_at_ns", "didt_at_ns")


class StudyError(RuntimeError):
    pass


# ============================================================================
# Bench parameters
# ============================================================================

@dataclass(frozen=True)
class Bench:
    seed:   int
    cycles: int
    warmup: int
    ramp:   float     # s, rail to rail
    delay:  float     # s, rising clock edge to D
    c_out:  float     # F

    @classmethod
    def read(cls, text=None, source=BENCH):
        text = Path(source).read_text() if text is None else text
        found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M))
        values = {}
        for name in ("seed", "cycles", "warmup", "slew", "delay", "c_out"):
            if name not in found:
                raise StudyError(f"{source}: no .param {name}")
            try:
                values[name] = parse_value(found[name])
            except ValueError:
                raise StudyError(f"{source}: .param {name} = {found[name]} is not a number") from None
        for name in ("seed", "cycles", "warmup"):
            if values[name] != int(values[name]) or values[name] < (1 if name == "cycles" else 0):
                raise StudyError(f"{source}: .param {name} = {found[name]} is not a whole count")
        return cls(int(values["seed"]), int(values["cycles"]), int(values["warmup"]),
                   values["slew"] / 0.6, values["delay"], values["c_out"])


# ============================================================================
# Sequence and schedule
# ============================================================================

def sequence(seed, count, lanes=LANES):
    """Lane inputs of each cycle, lane 0 in the lowest bit."""
    generator = random.Random(seed)
    return [[(word >> lane) & 1 for lane in range(lanes)]
            for word in (generator.getrandbits(lanes) for _ in range(count))]


@dataclass(frozen=True)
class Event:
    time:  float      # s, 50% point of the edge
    ports: dict


@dataclass
class Schedule:
    """Port changes of one run, and the samples that the model predicts.

    Cycle k runs from rising clock edge k to edge k + 1. Latch A takes the
    inputs set in cycle k at edge k + 1, block 1 evaluates them while the clock
    is high and latch B holds them from the falling edge, so latch A's outputs
    are read at the falling edge of cycle k + 1 and latch B's and Y at rising
    edge k + 2. The warm-up cycles come first and are not measured.
    """
    period:  float
    bench:   Bench
    vectors: list
    events:  list = field(default_factory=list)
    start:   float = 0.0
    end:     float = 0.0

    @classmethod
    def build(cls, period, bench):
        total = bench.warmup + bench.cycles
        vectors = sequence(bench.seed, total)
        schedule = cls(period, bench, vectors)
        first = FIRST_RISE_NS * 1e-9 + bench.ramp / 2

        def lanes(vector):
            return {f"D[{lane}]": level for lane, level in enumerate(vector)}

        events = [Event(0.0, {"CLK": 0, "RST_N": 1, "WAKE": 1, **lanes(vectors[0])})]
        for cycle in range(total + 1):
            rise = first + cycle * period
            events.append(Event(rise, {"CLK": 1}))
            if cycle == total:
                break
            if cycle > 0:
                events.append(Event(rise + bench.delay, lanes(vectors[cycle])))
            events.append(Event(rise + period / 2, {"CLK": 0}))
        if bench.delay + bench.ramp >= period / 2:
            raise StudyError(f"D changes {bench.delay * 1e9:g} ns after the rising edge, which does not "
                             f"settle before the falling edge at a {period * 1e9:g} ns period")
        schedule.events = events
        schedule.start = first + bench.warmup * period
        schedule.end = schedule.start + bench.cycles * period
        return schedule

    def rises(self):
        return [event.time for event in self.events if event.ports.get("CLK") == 1]

    def falls(self):
        return [event.time for event in self.events[1:] if event.ports.get("CLK") == 0]

    def after_edge(self, time):
        """The clock edge before a time, and how long after it, as words."""
        edges = [(event.time, "rising" if event.ports["CLK"] else "falling") for event in self.events[1:]
                 if "CLK" in event.ports and event.time <= time]
        if not edges:
            raise StudyError(f"{time * 1e9:g} ns is before the first clock edge")
        edge_time, edge = edges[-1]
        return f"{(time - edge_time) * 1e12:.0f} ps after a {edge} clock edge"

    def samples(self):
        """(name, time, net, index of the event before which it is read) of every sample."""
        found = []
        times = [event.time for event in self.events]
        rises, falls = self.rises(), self.falls()
        warm = self.bench.warmup
        for number in range(self.bench.cycles):
            cycle = warm + number
            fall = falls[cycle]
            rise = rises[cycle + 1]
            for lane in range(LANES):
                found.append((f"qa_{lane}_c{number}", fall, f"b1_l{lane}_q", times.index(fall)))
                found.append((f"qb_{lane}_c{number}", rise, f"b2_l{lane}_q", times.index(rise)))
                found.append((f"y_{lane}_c{number}", rise, f"Y[{lane}]", times.index(rise)))
        return found

    def window_states(self, states):
        """Settled states from the start of the window to its end, the first being the start."""
        index = [number for number, event in enumerate(self.events) if event.time < self.start]
        inside = [number for number, event in enumerate(self.events) if self.start <= event.time < self.end]
        return [states[index[-1]]] + [states[number] for number in inside]


# ============================================================================
# Stimulus
# ============================================================================

PORT_NODES = {"CLK": "clk", "RST_N": "rst_n", "WAKE": "wake",
              **{f"D[{lane}]": f"d_{lane}" for lane in range(LANES)}}

PROBES = tuple(f"b1_l{lane}_latch:Q" for lane in range(LANES)) + \
         tuple(f"b2_l{lane}_latch:Q" for lane in range(LANES))

SAMPLE_NODES = {**{f"b1_l{lane}_q": f"qa_{lane}" for lane in range(LANES)},
                **{f"b2_l{lane}_q": f"qb_{lane}" for lane in range(LANES)},
                **{f"Y[{lane}]": f"y_{lane}" for lane in range(LANES)}}


def waveform(schedule, port):
    """PWL points of one port, each change a ramp centred on its event."""
    ramp = schedule.bench.ramp
    level = schedule.events[0].ports[port]
    points = [(0.0, level)]
    for event in schedule.events[1:]:
        if port not in event.ports or event.ports[port] == level:
            continue
        begin = event.time - ramp / 2
        if begin <= points[-1][0]:
            raise StudyError(f"{port}: the edge at {event.time * 1e9:g} ns overlaps the one before")
        points += [(begin, level), (begin + ramp, event.ports[port])]
        level = event.ports[port]
    return points


def stimulus(schedule, vdd_name="vdd"):
    ramp = schedule.bench.ramp
    stop = schedule.end + ramp
    lines = [
        f"* clock, inputs and samples at a {schedule.period * 1e9:.4f} ns period, "
        f"seed {schedule.bench.seed}, written by block/study.py",
        f".param period = {schedule.period:.6g}",
        f".csparam stop         = {stop:.6g}",
        f".csparam window_start = {schedule.start:.6g}",
        f".csparam window_end   = {schedule.end:.6g}",
        f".csparam cycles_run   = {schedule.bench.cycles}",
        "",
    ]
    for port, node in PORT_NODES.items():
        points = " ".join(f"{time:.6g} {{{level}*{vdd_name}}}" for time, level in waveform(schedule, port))
        lines.append(f"V_{node.upper()} {node} 0 PWL({points})")
    lines += ["", "* samples, each read as the edge before which it stands begins"]
    for name, time, net, _ in schedule.samples():
        lines.append(f".meas tran {name} find v({SAMPLE_NODES[net]}) at={time - ramp / 2:.6g}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Model and comparison
# ============================================================================

def liberty_paths():
    return [FLOW_HOME / KIT_LIB, ROOT / "lib" / "tiskew_tt.lib"]


def lefs():
    found = [FLOW_HOME / KIT_LEF / "sg13g2_tech.lef", FLOW_HOME / KIT_LEF / "sg13g2_stdcell.lef",
             ROOT / "lef" / "tiskew_sites.lef"]
    return found + sorted(path for path in (ROOT / "lef").glob("tiskew_*.lef")
                          if path.name != "tiskew_sites.lef")


def reference(netlist):
    """The block's Verilog netlist and the Liberty cells of its masters."""
    try:
        found = checks.read_reference(netlist, "pipeline", lefs())
        masters = sorted({instance.master for instance in found.instances.values()})
        return found, energy.read_cells(liberty_paths(), masters)
    except (checks.NetlistError, energy.EnergyError) as error:
        raise StudyError(str(error)) from None


def expected(netlist, cells, schedule):
    behaviours = {name: cell.behaviour for name, cell in cells.items()}
    try:
        states = model.Model(netlist, behaviours).run([event.ports for event in schedule.events])
    except model.ModelError as error:
        raise StudyError(str(error)) from None
    return states


def level(volts, vdd):
    if volts >= HIGH_FRACTION * vdd:
        return 1
    if volts <= LOW_FRACTION * vdd:
        return 0
    return None


def compare(schedule, states, readings, vdd):
    """Samples that differ from the model, as text; an empty list is a pass."""
    wrong = []
    for name, time, net, index in schedule.samples():
        want = states[index - 1][net]
        volts = readings[name]
        got = level(volts, vdd)
        if got != want:
            seen = "between the rails" if got is None else str(got)
            wrong.append(f"{name} ({net}) at {time * 1e9:.3f} ns: {volts:.3f} V is {seen}, "
                         f"the model gives {want}")
    return wrong


# ============================================================================
# Charge from the Liberty
# ============================================================================

# Every table is read at the characterisation's reference slew.
REFERENCE_SLEW_NS = 0.0966


def charge_estimate(netlist, cells, schedule, states, spef_path, vdd):
    """Charge per cycle from the Liberty energies and C V over the model's toggles, in C."""
    try:
        wires = {name: net.total for name, net in read_spef(spef_path).nets.items()}
    except SpiceError as error:
        raise StudyError(str(error)) from None
    loads = {f"Y[{lane}]": schedule.bench.c_out for lane in range(LANES)}
    try:
        charge = energy.estimate(netlist, cells, schedule.window_states(states), wires, vdd,
                                 REFERENCE_SLEW_NS, loads)
    except energy.EnergyError as error:
        raise StudyError(str(error)) from None
    return charge, charge.total / schedule.bench.cycles


# ============================================================================
# Peak from the supply bench
# ============================================================================

# The supply bench names each cell without its library prefix.
def bench_cell(master):
    for prefix in (PREFIX, "sg13g2_"):
        if master.startswith(prefix):
            return master[len(prefix):]
    return master


def has_supply_figure(master):
    """Every Tiskew logic cell of the bench table and its kit cell are on the supply bench."""
    return any(master in (cell.name, cell.kit) for cell in CELLS)


def stage_of(instance):
    """The stage that an instance stands in across the lanes (b1_l2_nor as b1_nor)."""
    return re.sub(r"_l\d+_", "_", instance, count=1)


def supply_peaks(folder, masters):
    """Single-cell peak VDD current of each master on each output edge at tt, in A."""
    names = [f"{bench_cell(master)}_{edge}_peak_ua" for master in sorted(masters) for edge in ("rise", "fall")]
    try:
        figures = sim_figures(folder, "supply", "tt", names)
    except FigureError as error:
        raise StudyError(str(error)) from None
    return {(master, edge): figures[f"{bench_cell(master)}_{edge}_peak_ua"] * 1e-6
            for master in masters for edge in ("rise", "fall")}


@dataclass(frozen=True)
class PeakEstimate:
    current:  float       # A
    stage:    str
    edge:     str
    lanes:    int
    time:     float       # s, the event that starts it


def peak_estimate(netlist, cells, states, times, peaks):
    """The largest single-cell peak times the lanes of one stage that switch on the same edge.

    Only masters with a supply bench figure count, so the clock buffers and the
    latches are left out of the estimate.
    """
    best = None
    for before, after, time in zip(states, states[1:], times):
        changed = model.toggles(before, after)
        groups = {}
        for name, instance in netlist.instances.items():
            for pin, net in instance.pins.items():
                if net not in changed or (instance.master, "rise") not in peaks:
                    continue
                if pin not in cells[instance.master].outputs:
                    continue
                edge = "rise" if changed[net] else "fall"
                key = (stage_of(name), instance.master, edge)
                groups[key] = groups.get(key, 0) + 1
        for (stage, master, edge), lanes in groups.items():
            current = lanes * peaks[(master, edge)]
            if best is None or current > best.current:
                best = PeakEstimate(current, stage, edge, lanes, time)
    if best is None:
        raise StudyError("no cell with a supply bench figure switches in the window")
    return best


# ============================================================================
# Runs
# ============================================================================

def routed(build_folder):
    try:
        return checks.read_block(build_folder / "6_final.odb")["database"]
    except checks.NetlistError as error:
        raise StudyError(str(error)) from None


def extracted_kit(netlist):
    """Kit masters of the block with an extracted netlist beside the Tiskew cells'."""
    masters = {instance.master for instance in netlist.instances.values()}
    return sorted(master for master in masters
                  if not master.startswith(PREFIX) and (EXTRACTED / f"{master}.spice").is_file())


FILLERS = ("sg13g2_decap_", "sg13g2_fill_")


def summary(netlist):
    """Instances by master, and the area of the logic (neither filler nor header), in um2."""
    counts = {}
    for instance in netlist.instances.values():
        counts[instance.master] = counts.get(instance.master, 0) + 1
    area = 0.0
    for master, count in counts.items():
        if master.startswith(FILLERS) or master in HEADERS:
            continue
        if master not in netlist.sizes:
            raise StudyError(f"{netlist.source}: no size of master {master}")
        width, height = netlist.sizes[master]
        area += count * width * height
    return dict(sorted(counts.items())), area


def deck(corner, bench_text):
    title, _, body = bench_text.partition("\n")
    return f"{title}\n{spice.header(corner, [])}{body}"


# Measured over estimated. Each band leaves out a factor of 2 either way.
CHARGE_BAND = (0.7, 1.4)
PEAK_BAND   = (0.6, 1.6)


def within(band, measured, estimate):
    if not (estimate > 0 and measured > 0):
        raise StudyError(f"no ratio of {measured!r} to {estimate!r}")
    return band[0] <= measured / estimate <= band[1]


@dataclass
class Run:
    name:     str
    block:    str
    period:   float
    work:     Path
    schedule: Schedule
    netlist:  object
    cells:    dict
    states:   list


def prepare(name, block, period, work, bench):
    work.mkdir(parents=True, exist_ok=True)
    build_folder = BLOCKS[block]["build"]
    try:
        write_block(build_folder / "6_final.odb", build_folder / "6_final.spef", "chain", False,
                    work / "block.spice", extracted=EXTRACTED, probes=PROBES,
                    extracted_kit=extracted_kit(routed(build_folder)))
    except SpiceError as error:
        raise StudyError(f"{name}: {error}") from None
    schedule = Schedule.build(period, bench)
    (work / "stimulus.spice").write_text(stimulus(schedule))
    netlist, cells = reference(BLOCKS[block]["netlist"])
    return Run(name, block, period, work, schedule, netlist, cells, expected(netlist, cells, schedule))


def simulate(run, corner, reuse=False):
    """ngspice's output of the run, or with reuse the log that an earlier run left."""
    log = run.work / "pipeline.log"
    if reuse:
        if not log.is_file():
            raise StudyError(f"{run.name}: no earlier run, {log} is missing")
        return log.read_text(errors="replace")
    try:
        return spice.run(deck(corner, BENCH.read_text()), run.work, "pipeline")
    except spice.SpiceError as error:
        raise StudyError(f"{run.name}: {error}") from None


def judge(run, output, corner, peaks):
    names = list(SUPPLY_FIGURES) + list(WHERE_FIGURES) + [sample[0] for sample in run.schedule.samples()]
    try:
        readings = parse_figures(output, names, str(run.work / "pipeline.log"))
    except FigureError as error:
        raise StudyError(f"{run.name}: {error}") from None
    wrong = compare(run.schedule, run.states, readings, corner.vdd)

    charge, per_cycle = charge_estimate(run.netlist, run.cells, run.schedule, run.states,
                                        BLOCKS[run.block]["build"] / "6_final.spef", corner.vdd)
    window = run.schedule.window_states(run.states)
    times = [event.time for event in run.schedule.events
             if run.schedule.start <= event.time < run.schedule.end]
    peak = peak_estimate(run.netlist, {name: cell.behaviour for name, cell in run.cells.items()},
                         window, times, peaks)

    result = {name: readings[name] for name in SUPPLY_FIGURES}
    result.update({
        "peak_at": run.schedule.after_edge(readings["peak_at_ns"] * 1e-9),
        "didt_at": run.schedule.after_edge(readings["didt_at_ns"] * 1e-9),
        "block": run.block, "period_ns": run.period * 1e9, "outputs_ok": not wrong, "wrong": wrong,
        "charge_estimate_pc": per_cycle * 1e12,
        "charge_load_pc": charge.load / run.schedule.bench.cycles * 1e12,
        "charge_internal_pc": charge.internal / run.schedule.bench.cycles * 1e12,
        "rising_toggles": charge.rising, "toggles": charge.toggles, "unpriced": charge.unpriced,
        "charge_ratio": readings["charge_pc"] / (per_cycle * 1e12),
        "charge_within": within(CHARGE_BAND, readings["charge_pc"], per_cycle * 1e12),
        "peak_estimate_ma": peak.current * 1e3, "peak_stage": peak.stage, "peak_edge": peak.edge,
        "peak_lanes": peak.lanes,
        "peak_ratio": readings["peak_ma"] / (peak.current * 1e3),
        "peak_within": within(PEAK_BAND, readings["peak_ma"], peak.current * 1e3),
    })
    (run.work / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def read_period(build_folder):
    path = build_folder / "period.txt"
    try:
        text = path.read_text()
    except OSError:
        raise StudyError(f"cannot read {path}; `make block-period` writes it") from None
    match = re.search(r"^period_ns\s+(\S+)\s*$", text, re.M)
    if match is None:
        raise StudyError(f"{path}: no line 'period_ns NUMBER'")
    try:
        return float(match.group(1)) * 1e-9
    except ValueError:
        raise StudyError(f"{path}: garbled period {match.group(1)!r}") from None


def plan(periods):
    """Runs of the study: each block at its own period and at the longer of the two."""
    common = max(periods.values())
    runs = {}
    for block, period in periods.items():
        runs[f"{block}_own"] = (block, period)
        if period != common:
            runs[f"{block}_common"] = (block, common)
    return runs, common


def report(periods, common, results, blocks):
    """The study's figures as short text, each run under its own heading."""
    lines = [f"pipeline study at tt, seed {next(iter(results.values()))['seed']}, written by block/study.py",
             *(f"period {block:<8} {value * 1e9:.4f} ns" for block, value in periods.items()),
             f"period common   {common * 1e9:.4f} ns", ""]
    for block, (counts, area) in blocks.items():
        lines.append(f"---- {block} block, {sum(counts.values())} instances, logic area {area:.1f} um2")
        lines += [f"{master:<18} {count}" for master, count in counts.items()]
        lines.append("")
    for name, result in results.items():
        verdict = "outputs as the model" if result["outputs_ok"] else "WRONG OUTPUTS, figures not quoted"
        lines.append(f"---- {name}: {result['block']} at {result['period_ns']:.4f} ns, {verdict}")
        figures = {key: result[key] for key in (*SUPPLY_FIGURES, "charge_estimate_pc", "charge_load_pc",
                                                  "charge_internal_pc", "charge_ratio", "peak_estimate_ma",
                                                  "peak_ratio")}
        lines += format_figures(figures).splitlines()
        lines.append(f"peak at {result['peak_at']}, largest dI/dt at {result['didt_at']}")
        lines.append(f"{result['toggles']} output toggles in the model, {result['unpriced']} of them "
                     f"three-state enables without a Liberty energy")
        lines.append(f"charge within {CHARGE_BAND[0]:g} to {CHARGE_BAND[1]:g} of the estimate: "
                     f"{'yes' if result['charge_within'] else 'NO'}")
        lines.append(f"peak within {PEAK_BAND[0]:g} to {PEAK_BAND[1]:g} of the estimate "
                     f"({result['peak_lanes']} lanes of {result['peak_stage']}, {result['peak_edge']}): "
                     f"{'yes' if result['peak_within'] else 'NO'}")
        lines += [f"  {line}" for line in result["wrong"]]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.study")
    parser.add_argument("--out", type=Path, required=True, help="folder; each run works in OUT/RUN")
    parser.add_argument("--supply", type=Path, required=True,
                        help="output folder of `signoff sim` on the supply bench, for the single-cell peaks")
    parser.add_argument("--reuse", action="store_true", help="read the logs of the last runs in OUT")
    args = parser.parse_args(argv)

    corner = spice.TT
    try:
        bench = Bench.read()
        periods = {block: read_period(item["build"]) for block, item in BLOCKS.items()}
        runs, common = plan(periods)
        prepared = {name: prepare(name, block, period, args.out / name, bench)
                    for name, (block, period) in runs.items()}
        masters = {master for run in prepared.values() for master in run.cells}
        peaks = supply_peaks(args.supply, sorted(master for master in masters if has_supply_figure(master)))
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            futures = {name: pool.submit(simulate, run, corner, args.reuse) for name, run in prepared.items()}
            outputs = {name: future.result() for name, future in futures.items()}
        results = {name: judge(run, outputs[name], corner, peaks) for name, run in prepared.items()}
    except StudyError as error:
        print(f"study: ERROR {error}", file=sys.stderr)
        return 1

    for result in results.values():
        result["seed"] = bench.seed
    try:
        blocks = {block: summary(routed(item["build"])) for block, item in BLOCKS.items()}
    except StudyError as error:
        print(f"study: ERROR {error}", file=sys.stderr)
        return 1
    text = report(periods, common, results, blocks)
    sys.stdout.write(text)
    (args.out / "study.json").write_text(json.dumps({"periods_ns": {k: v * 1e9 for k, v in periods.items()},
                                                     "common_ns": common * 1e9, "runs": results}, indent=1) + "\n")
    (args.out / "report.txt").write_text(text)
    return 0 if all(result["outputs_ok"] for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
