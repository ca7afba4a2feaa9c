# ============================================================================
# test_energy.py   switching energy of tiskew_invh_1 against the tt Liberty
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from char import spice
from char.figures import FigureError, parse_figures
from char.liberty import LibertyError, library_of, power_table, read_liberty
from char.netlist import read_ports

ROOT = Path(__file__).resolve().parents[1]
CELL = "tiskew_invh_1"

VDD     = 1.2
SLEW_NS = 0.0966
LOAD_PF = 0.0234

# ---------------------------------------------------------------- transient
# The ramp runs rail to rail, with the 20% to 80% time equal to the slew.
RAMP_NS    = SLEW_NS / 0.6
WINDOW_NS  = 3.0
STEP_PS    = 1
SETTLED    = 0.01

# A factor of 2 either way, or a swapped table (the rise value is positive, the
# fall value negative), leaves this band.
ENERGY_BAND = (0.9, 1.1)

DECK = """\
Tiskew {edge} output energy of {cell}
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
.option method=gear

* edge
vdd vdd 0 {vdd}
va a 0 pwl(0 {start} {ramp:.6g} {end})
{edge_instance}
cload y 0 {load:.6g}

* end state
vdd_end vdd_end 0 {vdd}
va_end a_end 0 {end}
{end_instance}

.control
set num_threads=1
op
let leakage = -i(vdd_end)
print leakage
tran 1e-13 {stop:.6g} 0 {step:.6g}
meas tran q_window integ i(vdd) from=0 to={window:.6g}
meas tran v_end find v(y) at={window:.6g}
let charge = q_window
let level = v_end
print charge level
.endc
.end
"""

class MeasurementError(RuntimeError):
    pass


# ============================================================================
# Deck and measurements
# ============================================================================

def instance(name, nodes, ports):
    return f"x_{name} " + " ".join(nodes[port] for port in ports) + f" {CELL}"


def deck(edge, netlist):
    """Output rises on a falling input and falls on a rising input."""
    start, end = (VDD, 0) if edge == "rise" else (0, VDD)
    ports = read_ports(netlist, CELL)
    return DECK.format(
        edge=edge, cell=CELL, netlist=netlist, vdd=VDD, start=start, end=end,
        ramp=RAMP_NS * 1e-9, load=LOAD_PF * 1e-12,
        edge_instance=instance("edge", {"Y": "y", "A": "a", "VDD": "vdd", "VSS": "0"}, ports),
        end_instance=instance("end", {"Y": "y_end", "A": "a_end", "VDD": "vdd_end", "VSS": "0"}, ports),
        stop=(WINDOW_NS + 0.01) * 1e-9, step=STEP_PS * 1e-12, window=WINDOW_NS * 1e-9)


def readings(output):
    return parse_figures(output, ["leakage", "charge", "level"])


def edge_energy(values, edge):
    """Energy drawn from VDD over the window (J), less leakage, and less the load's C V^2 on a rise.

    The end state's leakage is charged over the whole window. The start state's
    differs from it for only half the ramp, a few 1e-19 J.
    """
    target = VDD if edge == "rise" else 0.0
    if abs(values["level"] - target) > SETTLED * VDD:
        raise MeasurementError(f"{edge}: output at {values['level']:.4g} V at the end of the window, "
                               f"not within {SETTLED:.0%} of {target:g} V")

    # A supply that delivers reads a negative current.
    charge = -values["charge"] - values["leakage"] * WINDOW_NS * 1e-9
    energy = VDD * charge
    if edge == "rise":
        energy -= LOAD_PF * 1e-12 * VDD ** 2
    return energy


def within_band(band, measured, table):
    if not (math.isfinite(measured) and math.isfinite(table)) or table == 0:
        raise ValueError(f"no ratio of {measured} to {table}")
    return band[0] <= measured / table <= band[1]


# ============================================================================
# Simulation against lib/tiskew_tt.lib
# ============================================================================

@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"no extracted netlist {netlist}: run make extract"
    work = tmp_path_factory.mktemp("energy")
    found = {}
    for edge in ("rise", "fall"):
        output = spice.run(deck(edge, netlist), work, f"energy_{edge}")
        found[edge] = edge_energy(readings(output), edge)
    return found


@pytest.fixture(scope="module")
def library():
    return read_liberty(ROOT / "lib" / "tiskew_tt.lib")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_against_liberty(library, energies, edge):
    tables = {kind: power_table(library, CELL, "Y", "A", f"{kind}_power").at(SLEW_NS, LOAD_PF) * 1e-12
              for kind in ("rise", "fall")}
    measured = energies[edge]
    assert within_band(ENERGY_BAND, measured, tables[edge]), \
        f"{CELL} {edge}_power: Liberty {tables[edge] * 1e15:.4f} fJ, simulated {measured * 1e15:.4f} fJ"

    # the same check on a doubled, a halved and a swapped table
    other = "fall" if edge == "rise" else "rise"
    assert not any(within_band(ENERGY_BAND, measured, table)
                   for table in (2 * tables[edge], tables[edge] / 2, tables[other]))


def test_fall_energy_is_negative(energies):
    assert energies["rise"] > 0 > energies["fall"]


# ============================================================================
# Band, readings and tables
# ============================================================================

@pytest.mark.parametrize("table", [5.37e-15, -1.31e-15])
@pytest.mark.parametrize("ratio, inside", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
def test_band_limits(table, ratio, inside):
    assert within_band(ENERGY_BAND, ratio * table, table) is inside


def test_band_refuses_opposite_signs():
    assert not within_band(ENERGY_BAND, 5.37e-15, -1.31e-15)
    assert not within_band(ENERGY_BAND, -1.31e-15, 5.37e-15)


@pytest.mark.parametrize("measured, table", [(math.nan, 1e-15), (1e-15, math.nan), (1e-15, 0.0)])
def test_band_without_a_ratio(measured, table):
    with pytest.raises(ValueError):
        within_band(ENERGY_BAND, measured, table)


def test_readings():
    output = "leakage = 3.523650e-11\ncharge = -3.25520e-14\nlevel = 1.200000e+00\n"
    assert readings(output) == {"leakage": 3.52365e-11, "charge": -3.2552e-14, "level": 1.2}


@pytest.mark.parametrize("output, words", [
    ("leakage = 3.5e-11\nlevel = 1.2\n",                   "no line 'charge = number'"),
    ("leakage = 3.5e-11\ncharge = nan\nlevel = 1.2\n",    "garbled figure line 'charge = nan'"),
    ("leakage = 3.5e-11\ncharge = 1.2.3\nlevel = 1.2\n",  "garbled figure line 'charge = 1.2.3'"),
    ("",                                                  "no line 'leakage = number'"),
])
def test_failed_measurement(output, words):
    with pytest.raises(FigureError, match=re.escape(words)):
        readings(output)


@pytest.mark.parametrize("edge, level", [("rise", VDD * 0.989), ("fall", VDD * 0.011)])
def test_unsettled_output(edge, level):
    with pytest.raises(MeasurementError, match="not within 1%"):
        edge_energy({"leakage": 0.0, "charge": -3e-14, "level": level}, edge)


def test_energy_arithmetic():
    window = WINDOW_NS * 1e-9
    load = LOAD_PF * 1e-12 * VDD ** 2
    rise = edge_energy({"leakage": 1e-9, "charge": -3.3e-14, "level": VDD}, "rise")
    fall = edge_energy({"leakage": 1e-9, "charge": 1.1e-15, "level": 0.0}, "fall")
    assert rise == pytest.approx(VDD * (3.3e-14 - 1e-9 * window) - load)
    assert fall == pytest.approx(VDD * (-1.1e-15 - 1e-9 * window))


CASE = """\
library (case) {
  cell (case_inv) {
    pin (Y) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        rise_power (p) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0051, 0.0054", "0.0052, 0.0055");
        }
      }
    }
  }
}
"""


def test_power_table_read():
    table = power_table(library_of(CASE), "case_inv", "Y", "A", "rise_power")
    assert table.at(0.0966, 0.0234) == 0.0055


def test_missing_power_table():
    with pytest.raises(LibertyError, match="no fall_power"):
        power_table(library_of(CASE), "case_inv", "Y", "A", "fall_power")
    with pytest.raises(LibertyError, match="found 0"):
        power_table(library_of(CASE), "case_inv", "Y", "B", "rise_power")
    without = re.sub(r"      internal_power \(\) \{.*?\n      \}\n", "", CASE, flags=re.S)
    with pytest.raises(LibertyError, match="found 0"):
        power_table(library_of(without), "case_inv", "Y", "A", "rise_power")
