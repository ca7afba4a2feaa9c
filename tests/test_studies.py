# ============================================================================
# test_studies.py   study figures against hand figures and second runs
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from char.netlist import parse_netlist, parse_value

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "benches"
DOC      = ROOT / "doc"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2"
LIBERTY  = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

NOISE_CASE     = "chain fall"
NOISE_GATE     = "tiskew_invl_1"
NOISE_BELOW_FF = 2
SNM_TOLERANCE  = 0.003

LIBERTY_BAND   = 0.15
HEADER_BAND    = 0.25
PEAK_BAND      = 0.25
WAKE_BAND      = (1.0, 1.9)
DIDT_BAND      = 0.05
RATIO_ROUNDING = 0.002
LINEAR_VDS     = 0.05


# ============================================================================
# Documents
# ============================================================================

SIMPLE_RULE = re.compile(r"^=+(?: +=+)+$")


def simple_tables(text):
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if SIMPLE_RULE.match(line)]
    tables = []
    for top, middle, bottom in zip(rules[0::3], rules[1::3], rules[2::3]):
        starts = [match.start() for match in re.finditer(r"=+", lines[top])]
        spans = list(zip(starts, starts[1:] + [None]))

        def cells(line):
            return [line[start:end].strip() for start, end in spans]

        header = cells(lines[top + 1])
        tables.append([dict(zip(header, cells(line))) for line in lines[middle + 1:bottom] if line.strip()])
    return tables


def list_tables(text):
    tables = []
    for block in re.split(r"^\.\. list-table::", text, flags=re.M)[1:]:
        rows = []
        for line in block.splitlines()[1:]:
            if line and not line.startswith(" "):
                break
            stripped = line.strip()
            if stripped.startswith("* - "):
                rows.append([stripped[4:]])
            elif stripped.startswith("- ") and rows:
                rows[-1].append(stripped[2:])
        if rows:
            tables.append([dict(zip(rows[0], row)) for row in rows[1:]])
    return tables


def doc_row(name, tables, column, key, field):
    text = (DOC / name).read_text()
    for table in tables(text):
        for row in table:
            if row.get(column) == key and field in row:
                return row
    raise AssertionError(f"doc/{name} has no table row with {column} = {key!r} and a {field!r} column")


def number(cell):
    match = re.search(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", cell)
    assert match, f"no number in table cell {cell!r}"
    return float(match.group(0))


# ============================================================================
# Simulation
# ============================================================================

@pytest.fixture(scope="module")
def kit():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spiceinit = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"missing {spiceinit}"
    return spiceinit


def workspace(kit, folder):
    benches = folder / "benches"
    benches.mkdir()
    shutil.copy(kit, benches / ".spiceinit")
    shutil.copy(BENCHES / "study_header_model.sp", benches)
    shutil.copytree(ROOT / "cells", folder / "cells")
    return benches


def run_deck(benches, deck, text):
    (benches / deck).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=benches, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", output, re.I | re.M), output[-4000:]
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))


def figure(figures, name):
    assert name in figures, f"ngspice printed no value for {name}"
    try:
        return float(figures[name])
    except ValueError:
        raise AssertionError(f"garbled value for {name}: {figures[name]!r}") from None


def deck_param(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)
    assert match, f"no .param {name} in the deck"
    return parse_value(match.group(1))


def subckt_text(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.M | re.S)
    assert match, f"no .subckt {name}"
    return match.group(0)


# ============================================================================
# Coupling noise
# ============================================================================

# The derived deck keeps the parameters, sources, chain-fall fixture and transfer
# curves of the committed deck and replaces its bisection with a fine DC sweep,
# the AC run that sizes the victim wire, and one transient per coupling.
NOISE_CONTROL = """\
.control
set num_threads=1

dc vtc 0 1.2 0.1m
wrdata vtc.txt v({vtc})

alterparam cw_{case} = 0
reset
ac lin 1 1g 1g
let device = imag(1 / v(vic_{case})) / (2 * pi * 1e9)
let wire = {victim} - device
let device_ff = device * 1e15
echo "device_ff = $&device_ff"
alterparam cw_{case} = $&wire

foreach coupling {couplings}
  alterparam cc_{case} = {{$coupling}}f
  reset
  tran {step} {stop}
  meas tran top_$coupling max v(aff_{case}) from={start} to={stop}
end
.endc

.end
"""


def noise_deck(text, case, gate, couplings):
    assert text.count("\n.control\n") == 1, "expected one .control block in the noise deck"
    head, control = text.split("\n.control\n")
    victim = re.search(r"^\s*let wire = (\S+) - device$", control, re.M)
    tran = re.search(r"^\s*tran (\S+) (\S+)$", control, re.M)
    window = re.search(r"^\s*meas tran worst_\$case .* from=(\S+) to=(\S+)$", control, re.M)
    assert victim and tran and window, "cannot read the victim load or the transient of the noise deck"
    group = "".join(word[0] for word in case.split()).upper()
    kept = []
    for line in head.splitlines():
        match = re.match(r"^[XCI]([A-Z]{2})_", line)
        if match and match.group(1) not in (group, "TC"):
            continue
        kept.append(line)
    body = "\n".join(kept)
    for name in ("AGG", "VIC", "AFF", "SUC"):
        assert f"X{group}_{name}" in body, f"no X{group}_{name} in the noise deck"
    vtc = f"vtc_{gate.removeprefix('tiskew_')}"
    assert re.search(rf"^X\w+ {vtc} ", body, re.M), f"no transfer curve of {gate} in the noise deck"
    return body + "\n" + NOISE_CONTROL.format(
        case=case.replace(" ", "_"), vtc=vtc, victim=victim.group(1), step=tran.group(1),
        stop=tran.group(2), start=window.group(1), couplings=" ".join(str(value) for value in couplings))


@pytest.fixture(scope="module")
def noise_doc():
    failing = doc_row("noise_direction.rst", simple_tables, "Case", NOISE_CASE, "Failing C_C, fF")
    margins = doc_row("noise_direction.rst", simple_tables, "Gate", NOISE_GATE, "V_IL, V")
    return {"failing_ff":  number(failing["Failing C_C, fF"]),
            "threshold":   number(failing["Threshold, V"]),
            "device_ff":   number(failing["Device share, fF"]),
            "vil":         number(margins["V_IL, V"]),
            "vih":         number(margins["V_IH, V"])}


@pytest.fixture(scope="module")
def noise_run(kit, noise_doc, tmp_path_factory):
    failing = int(noise_doc["failing_ff"])
    couplings = (failing, failing - NOISE_BELOW_FF)
    benches = workspace(kit, tmp_path_factory.mktemp("noise"))
    text = (BENCHES / "study_noise_direction.sp").read_text()
    figures = run_deck(benches, "noise_chain.sp", noise_deck(text, NOISE_CASE, NOISE_GATE, couplings))

    curve = np.loadtxt(benches / "vtc.txt")
    assert curve.ndim == 2 and len(curve) > 10000, "short transfer curve"
    return {"figures": figures, "couplings": couplings, "vin": curve[:, 0], "vout": curve[:, 1]}


# ---------------------------------------------------------------- noise margin points
def gain_points(vin, vout):
    gain = np.gradient(vout, vin) + 1
    crossings = np.nonzero(np.sign(gain[:-1]) != np.sign(gain[1:]))[0]
    return [vin[i] + (vin[i + 1] - vin[i]) * gain[i] / (gain[i] - gain[i + 1]) for i in crossings]


@pytest.mark.parametrize("point", ["vil", "vih"])
def test_noise_margin_point(noise_doc, noise_run, point):
    points = gain_points(noise_run["vin"], noise_run["vout"])
    assert len(points) == 2, f"{NOISE_GATE}: gain -1 reached {len(points)} times"
    swept = dict(zip(("vil", "vih"), points))[point]
    reported = noise_doc[point]
    assert abs(swept - reported) <= SNM_TOLERANCE, \
        f"{NOISE_GATE} {point}: reported {reported:.3f} V, fine sweep {swept:.4f} V"


# ---------------------------------------------------------------- failing coupling
def test_noise_threshold_is_the_low_point(noise_doc):
    assert noise_doc["threshold"] == noise_doc["vil"]


def test_noise_device_share(noise_doc, noise_run):
    device = figure(noise_run["figures"], "device_ff")
    assert abs(device - noise_doc["device_ff"]) <= 0.01, \
        f"{NOISE_CASE}: device share {device:.3f} fF, reported {noise_doc['device_ff']} fF"


# Falling noise gives a rising glitch, so the case fails once the affected
# output reaches the reported threshold.
@pytest.mark.parametrize("outcome", ["fails", "passes"])
def test_noise_failing_coupling(noise_doc, noise_run, outcome):
    coupling = noise_run["couplings"][0 if outcome == "fails" else 1]
    top = figure(noise_run["figures"], f"top_{coupling}")
    threshold = noise_doc["threshold"]
    failed = top >= threshold
    assert failed == (outcome == "fails"), \
        f"{NOISE_CASE} at {coupling} fF: affected output peaks at {top:.4f} V against {threshold} V"


# ============================================================================
# Leakage
# ============================================================================

LEAKAGE_FIGURES = ["hdr_1_off_leak_na", "hdr_1_switch_leak_na", "inv_in_low_leak_na",
                   "inv_in_high_leak_na", "inv_in_high_gate_na"]


def leakage_doc(name):
    row = doc_row("leakage_corners.rst", list_tables, "Figure", name, "Figure")
    column = next(key for key in row if key.startswith("tt"))
    return number(row[column])


@pytest.fixture(scope="module")
def leakage_run(kit, tmp_path_factory):
    benches = workspace(kit, tmp_path_factory.mktemp("leakage"))
    return run_deck(benches, "study_leakage_corners.sp",
                    (BENCHES / "study_leakage_corners.sp").read_text())


@pytest.mark.parametrize("name", LEAKAGE_FIGURES)
def test_leakage_deck_matches_doc(leakage_run, name):
    simulated = figure(leakage_run, name)
    reported = leakage_doc(name)
    assert abs(simulated / reported - 1) <= 0.005, f"{name}: deck {simulated:.4g} nA, doc {reported} nA"


# ---------------------------------------------------------------- kit Liberty
def liberty_leakage_na(cell, when):
    text = LIBERTY.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w)W"', text)
    voltage = re.search(r"nom_voltage\s*:\s*([\d.]+)", text)
    block = re.search(rf"cell \({cell}\) \{{(.*?)\n    pin \(", text, re.S)
    assert unit and voltage and block, f"cannot read {cell} leakage from {LIBERTY.name}"
    for value, condition in re.findall(r'value : ([\d.]+);\s*when : "([^"]+)"', block.group(1)):
        if condition == when:
            scale = {"n": 1.0, "p": 1e-3, "f": 1e-6}[unit.group(1)]
            return float(value) * scale / float(voltage.group(1))
    raise AssertionError(f"{cell} has no leakage_power when {when}")


# The kit's leakage comes from the same device models, so the deck lies within
# 7% of it. The 15% band still separates the two input states.
@pytest.mark.parametrize("state, when, names", [
    ("input low",  "!A&Y", ["inv_in_low_leak_na"]),
    ("input high", "A&!Y", ["inv_in_high_leak_na", "inv_in_high_gate_na"]),
], ids=["input_low", "input_high"])
def test_leakage_inverter_against_liberty(state, when, names):
    reported = sum(leakage_doc(name) for name in names)
    kit_figure = liberty_leakage_na("sg13g2_inv_1", when)
    assert abs(reported / kit_figure - 1) <= LIBERTY_BAND, \
        f"inverter, {state}: reported {reported:.4f} nA, kit Liberty {kit_figure:.4f} nA"


# ============================================================================
# Single devices for hand figures
# ============================================================================

DEVICE_DECK = """\
Tiskew header devices one at a time
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd = {vdd}

* ---------------------------------------------------------------- off
V_POFF  poff  0 {{vdd}}
X_POFF  0     poff  poff  poff  {pmos} w={finger} l={pl} ng=1 m=1
V_NOFF  noff  0 {{vdd}}
X_NOFF  noff  0     0     0     {nmos} w={nwidth} l={nl} ng=1 m=1

* ---------------------------------------------------------------- on
V_PSAT  psat  0 {{vdd}}
X_PSAT  0     0     psat  psat  {pmos} w={finger} l={pl} ng=1 m=1
V_PLIN  plin  0 {{vdd}}
V_PLD   pld   0 {{vdd-{linear}}}
X_PLIN  pld   0     plin  plin  {pmos} w={finger} l={pl} ng=1 m=1
V_NSAT  nsat  0 {{vdd}}
X_NSAT  nsat  nsat  0     0     {nmos} w={nwidth} l={nl} ng=1 m=1

* ---------------------------------------------------------------- gate capacitance
V_PCS   pcs   0 {{vdd}}
V_PCG   pcg   0 0 AC 1
X_PCG   pcs   pcg   pcs   pcs   {pmos} w={finger} l={pl} ng=1 m=1

.control
set num_threads=1
op
let p_off = -i(v_poff)
let n_off = -i(v_noff)
let p_sat = -i(v_psat)
let p_lin = -i(v_plin)
let n_sat = -i(v_nsat)
echo "p_off = $&p_off"
echo "n_off = $&n_off"
echo "p_sat = $&p_sat"
echo "p_lin = $&p_lin"
echo "n_sat = $&n_sat"
ac lin 1 1g 1g
let p_cg = imag(-i(v_pcg)) / (2 * pi * 1e9)
echo "p_cg = $&p_cg"
.endc

.end
"""


@pytest.fixture(scope="module")
def header():
    text = (BENCHES / "study_header_model.sp").read_text()
    devices = {device.name: device
               for device in parse_netlist(subckt_text(text, "study_hdr_1"), require_skew=False).devices}
    for name in ("XP_SW", "XP_ENO", "XN_ENO", "XN_DRV"):
        assert name in devices, f"study_hdr_1 has no {name}"
    return devices


@pytest.fixture(scope="module")
def devices(kit, header, tmp_path_factory):
    switch, driver = header["XP_SW"], header["XN_DRV"]
    assert switch.ng == 1 and driver.ng == 1 and driver.m == 1, "expected single-finger devices"
    vdd = deck_param((BENCHES / "study_wake_shared_rail.sp").read_text(), "vdd")
    deck = DEVICE_DECK.format(vdd=vdd, linear=LINEAR_VDS, pmos=switch.model, nmos=driver.model,
                              finger=switch.w, pl=switch.l, nwidth=driver.w, nl=driver.l)
    benches = workspace(kit, tmp_path_factory.mktemp("devices"))
    figures = run_deck(benches, "devices.sp", deck)
    return {name: figure(figures, name) for name in ("p_off", "n_off", "p_sat", "p_lin", "n_sat", "p_cg")}


# ---------------------------------------------------------------- header off leakage
# Hand figure: the per-um off current of one switch finger over the off PMOS
# (switch and ENO pull-up), plus the off driver NMOS held at the full supply.
def test_leakage_header_hand_figure(header, devices):
    switch, eno, driver = header["XP_SW"], header["XP_ENO"], header["XN_DRV"]
    per_meter = devices["p_off"] / switch.w
    hand = (per_meter * (switch.w * switch.m + eno.w * eno.m) + devices["n_off"]) * 1e9
    reported = leakage_doc("hdr_1_off_leak_na")
    assert abs(reported / hand - 1) <= HEADER_BAND, \
        f"hdr_1 off leakage: reported {reported} nA, hand figure {hand:.4f} nA"


# ============================================================================
# Wake on the shared rail
# ============================================================================

WAKE_CASE  = "1SA"
WAKE_ROW   = ("hdr_1", "separate")
WAKE_BANK  = "all_hdr_1"
CASE_LINE  = re.compile(r"^[VRLX]_L?(\d[SJ][CA])\b", re.I)

# The full deck runs eight cases in about 115 s. The reduced deck keeps only the
# drive-1 all-together case on separate nodes and the .meas lines that depend on
# it, and adds the largest slope of the source current as a second dI/dt reading.
DIDT_LINES = """\
let slope = abs(deriv(-i(v_{case}))) * 1e-6
let slope_top = vecmax(slope)
echo "didt_deriv_ma_ns = $&slope_top"
"""


def wake_deck(text, case):
    tags = {match.group(1).lower() for match in map(CASE_LINE.match, text.splitlines()) if match}
    assert case.lower() in tags, f"no case {case} in the wake deck"
    others = re.compile(r"\b\w*(%s)\b" % "|".join(sorted(tags - {case.lower()})))
    kept, dropped = [], set()
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match and match.group(1).lower() != case.lower():
            continue
        if line.lower().startswith(".meas"):
            words = set(re.findall(r"\w+", line.lower()))
            if others.search(line.lower()) or words & dropped:
                dropped.add(line.split()[2].lower())
                continue
        kept.append(line)
    body = "\n".join(kept) + "\n"
    assert re.search(r"^run$", body, re.M), "the wake deck has no run line"
    return re.sub(r"^run$", "run\n" + DIDT_LINES.format(case=case.lower()).rstrip(), body,
                  count=1, flags=re.M)


def wake_rows():
    return [row for table in list_tables((DOC / "wake_shared_rail.rst").read_text())
            for row in table if "Ratio" in row]


def wake_doc():
    for row in wake_rows():
        if (row.get("Header"), row.get("Switched nodes")) == WAKE_ROW:
            return row
    raise AssertionError(f"doc/wake_shared_rail.rst has no row for {WAKE_ROW}")


@pytest.fixture(scope="module")
def wake_run(kit, tmp_path_factory):
    benches = workspace(kit, tmp_path_factory.mktemp("wake"))
    text = (BENCHES / "study_wake_shared_rail.sp").read_text()
    return run_deck(benches, "wake_reduced.sp", wake_deck(text, WAKE_CASE))


@pytest.mark.parametrize("name, column", [
    ("peak_all_ma",     "peak_all_ma"),
    ("didt_all_ma_ns",  "dI/dt max, all (mA/ns)"),
    ("wake_all_ns",     "Wake, all (ns)"),
], ids=["peak", "didt", "wake"])
def test_wake_reduced_deck_matches_doc(wake_run, name, column):
    prefix = "_".join(WAKE_ROW)
    simulated = figure(wake_run, f"{prefix}_{name}")
    reported = number(wake_doc()[column])
    assert abs(simulated / reported - 1) <= 0.005, f"{prefix} {name}: deck {simulated:.4g}, doc {reported}"


# ---------------------------------------------------------------- peak current
def test_wake_peak_hand_figure(header, devices):
    text = (BENCHES / "study_wake_shared_rail.sp").read_text()
    headers = len(re.findall(r"^X\d+ .* study_hdr_1$", subckt_text(text, WAKE_BANK), re.M))
    assert headers, f"no headers in {WAKE_BANK}"
    switch = header["XP_SW"]
    hand = headers * switch.m * devices["p_sat"] * 1e3
    reported = number(wake_doc()["peak_all_ma"])
    assert abs(reported / hand - 1) <= PEAK_BAND, \
        f"peak with every EN together: reported {reported} mA, {headers} x Idsat = {hand:.2f} mA"


# ---------------------------------------------------------------- dI/dt
def test_wake_didt_second_reading(wake_run):
    slope = figure(wake_run, "didt_deriv_ma_ns")
    reported = number(wake_doc()["dI/dt max, all (mA/ns)"])
    assert abs(reported / slope - 1) <= DIDT_BAND, \
        f"dI/dt: reported {reported} mA/ns, slope of the source current {slope:.1f} mA/ns"


# ---------------------------------------------------------------- peak ratio
@pytest.mark.parametrize("row", wake_rows(), ids=lambda row: f"{row['Header']}-{row['Switched nodes']}")
def test_wake_ratio_arithmetic(row):
    quotient = number(row["peak_chain_ma"]) / number(row["peak_all_ma"])
    assert abs(number(row["Ratio"]) - quotient) <= RATIO_ROUNDING, \
        f"ratio {row['Ratio']}, chain over all {quotient:.4f}"


# ---------------------------------------------------------------- wake time
# Hand figure: R_on from the linear-region current at 50 mV, times the node
# capacitance, times ln 20, plus the driver delay C_G * VDD/2 / Idsat. It is a
# lower bound, because the switch starts in saturation and the 10 kohm load and
# the package slow the end of the rise, so the band is one-sided.
def test_wake_time_hand_figure(header, devices):
    text = (BENCHES / "study_wake_shared_rail.sp").read_text()
    vdd, node = deck_param(text, "vdd"), deck_param(text, "c_node")
    switch, eno_p, eno_n = header["XP_SW"], header["XP_ENO"], header["XN_ENO"]

    resistance = LINEAR_VDS / (devices["p_lin"] * switch.m)
    gate = devices["p_cg"] / switch.w * (switch.w * switch.m + eno_p.w * eno_p.m + eno_n.w * eno_n.m)
    delay = gate * vdd / 2 / devices["n_sat"]
    hand = (resistance * node * math.log(20) + delay) * 1e9

    reported = number(wake_doc()["Wake, all (ns)"])
    low, high = WAKE_BAND
    assert low <= reported / hand <= high, \
        f"wake with every EN together: reported {reported} ns, hand figure {hand:.3f} ns " \
        f"(R_on {resistance:.0f} ohm, driver delay {delay * 1e12:.0f} ps)"
