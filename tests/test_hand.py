# ============================================================================
# test_hand.py   hand calculations against the tt Liberty
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char.liberty import attribute, group, read_liberty, timing_table
from char.netlist import read_netlist

ROOT     = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS    = ["tiskew_invh_1", "tiskew_invl_1"]

VDD       = 1.2
SLEW_NS   = 0.0966
LOAD_PF   = 0.0234
EPSILON_0 = 8.854e-12

# A factor of 2 either way, or a swapped edge (the skew is 4), leaves these bands.
DELAY_BAND       = (1 / 1.5, 1.5)
CAPACITANCE_BAND = (0.6, 1.3)

DRIVE_DECK = """\
Tiskew drive currents on the extracted netlists
.lib cornerMOSlv.lib mos_tt
.temp 25
{includes}
{fixtures}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


@pytest.fixture(scope="module")
def library():
    return read_liberty(ROOT / "lib" / "tiskew_tt.lib")


@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    """Pull-down and pull-up currents (A), output held at the opposite rail, input at full swing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spiceinit = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"missing {spiceinit}"
    extracted = ROOT / "build" / "extracted"
    missing = [cell for cell in CELLS if not (extracted / f"{cell}.spice").is_file()]
    assert not missing, f"no extracted netlist for {', '.join(missing)}: run make extract"

    includes, fixtures, prints = [], [], []
    for cell in CELLS:
        includes.append(f".include {extracted / cell}.spice")
        for network, level in (("pd", VDD), ("pu", 0)):
            name = f"{cell}_{network}"
            fixtures += [f"x_{name} y_{name} a_{name} vdd_{name} 0 {cell}",
                         f"vy_{name} y_{name} 0 {level}",
                         f"va_{name} a_{name} 0 {level}",
                         f"vdd_{name} vdd_{name} 0 {VDD}"]
            prints.append(f"print i(vy_{name})")
    work = tmp_path_factory.mktemp("drive")
    shutil.copy(spiceinit, work / ".spiceinit")
    (work / "drive.sp").write_text(DRIVE_DECK.format(includes="\n".join(includes),
                                                     fixtures="\n".join(fixtures), prints="\n".join(prints)))
    result = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", output, re.I | re.M), output
    currents = {name: abs(float(value)) for name, value in re.findall(r"^i\(vy_(\w+)\) = (\S+)$", result.stdout, re.M)}
    expected = [f"{cell}_{network}" for cell in CELLS for network in ("pd", "pu")]
    assert sorted(currents) == sorted(expected), f"ngspice printed {sorted(currents)}"
    return currents


# ---------------------------------------------------------------- delay
def hand_delay(current, load, own):
    """0.69 R C with R = 3/4 VDD / I, combined with half the input ramp for a finite slope.

    The cell's own output capacitance is taken equal to its input capacitance.
    """
    resistance = 0.75 * VDD / current
    step = 0.69 * resistance * (load + own)
    ramp = SLEW_NS * 1e-9 / 0.6
    return math.hypot(step, ramp / 2)


def within(band, ratio):
    return band[0] <= ratio <= band[1]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge, network", [("rise", "pu"), ("fall", "pd")])
def test_delay_by_hand(library, drive, cell, edge, network):
    own = attribute(group(group(library, "cell", cell), "pin", "A"), "capacitance") * 1e-12
    expected = hand_delay(drive[f"{cell}_{network}"], LOAD_PF * 1e-12, own)
    delays = {other: timing_table(library, cell, "Y", "A", f"cell_{other}").at(SLEW_NS, LOAD_PF) * 1e-9
              for other in ("rise", "fall")}
    ratio = delays[edge] / expected
    assert within(DELAY_BAND, ratio), \
        f"{cell} cell_{edge}: table {delays[edge] * 1e12:.1f} ps, hand {expected * 1e12:.1f} ps, ratio {ratio:.2f}"

    # the same check on a doubled, a halved and a swapped table
    swapped = delays["fall" if edge == "rise" else "rise"] / expected
    assert not any(within(DELAY_BAND, wrong) for wrong in (2 * ratio, ratio / 2, swapped))


def test_drive_currents_follow_the_skew(drive):
    for cell in CELLS:
        skew = read_netlist(ROOT / "cells" / f"{cell}.spice").skew
        measured = drive[f"{cell}_pd"] / drive[f"{cell}_pu"]
        assert abs(measured / skew - 1) < 0.1, f"{cell}: skew {measured:.3f}"


# ---------------------------------------------------------------- input capacitance
def oxide_capacitance():
    """Cox (F/m2) of the LV NMOS and PMOS from the kit's model cards."""
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    found = {}
    for value, kind in re.findall(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_(nmos|pmos)_toxo'", text):
        found.setdefault(kind, set()).add(float(value))
    assert sorted(found) == ["nmos", "pmos"], f"no toxo for {sorted({'nmos', 'pmos'} - set(found))}"
    assert all(len(values) == 1 for values in found.values()), found
    return {kind: 3.9 * EPSILON_0 / values.pop() for kind, values in found.items()}


def test_oxide_capacitance_of_the_kit():
    cox = oxide_capacitance()
    assert cox["nmos"] * 1e3 == pytest.approx(15.4, rel=0.01)    # fF/um2, 2.24 nm
    assert cox["pmos"] * 1e3 == pytest.approx(17.5, rel=0.01)    # fF/um2, 1.97 nm


@pytest.mark.parametrize("cell", CELLS)
def test_input_capacitance_by_hand(library, cell):
    """Charge over swing against W*L*Cox of the gates on pin A.

    The channel charge is present over only part of the swing, while the overlap
    and Miller charge add back, so the ratio lies within CAPACITANCE_BAND.
    """
    cox = oxide_capacitance()
    netlist = read_netlist(ROOT / "cells" / f"{cell}.spice")
    expected = sum(device.w * device.l * device.m * cox[device.kind]
                   for device in netlist.devices if device.gate == "A")
    measured = attribute(group(group(library, "cell", cell), "pin", "A"), "capacitance") * 1e-12
    ratio = measured / expected
    assert within(CAPACITANCE_BAND, ratio), \
        f"{cell}: Liberty {measured * 1e15:.3f} fF, W*L*Cox {expected * 1e15:.3f} fF, ratio {ratio:.2f}"
    assert not any(within(CAPACITANCE_BAND, wrong) for wrong in (2 * ratio, ratio / 2))
