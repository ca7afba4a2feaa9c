# ============================================================================
# test_step.py   5 ps transient step against a 1 ps run
# ============================================================================

from pathlib import Path

import pytest

from char import characterise as ch
from char.cells import CELLS as LOGIC_CELLS

ROOT  = Path(__file__).resolve().parents[1]
CELLS = [cell.name for cell in LOGIC_CELLS]

# The smallest slew and load give the fastest edges. The second slew is the
# first at which the 5 ps bound, not the ramp, sets the step, and the largest
# slew gives the longest ramp in flight.
POINT = ((ch.SLEWS_NS[0], ch.SLEWS_NS[1], ch.SLEWS_NS[-1]), (ch.LOADS_PF[0],))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("value, reference, agrees", [
    (0.1019, 0.100, True), (0.1021, 0.100, False),
    (0.0981, 0.100, True), (0.0979, 0.100, False),
    (0.01049, 0.010, True), (0.01051, 0.010, False),
    (0.00951, 0.010, True), (0.00949, 0.010, False),
    (-0.0381, -0.040, True), (-0.0421, -0.040, False),
])
def test_tolerance_limits(value, reference, agrees):
    assert ch.agrees(value, reference) is agrees


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    extracted = ROOT / "build" / "extracted"
    missing = [cell for cell in CELLS if not (extracted / f"{cell}.spice").is_file()]
    assert not missing, f"no extracted netlist for {', '.join(missing)}: run make extract"
    corner = ch.read_corners(ROOT / "signoff" / "tiskew.limits.toml")["ss"]
    cells = [ch.load_cell(cell, ROOT / "cells", extracted) for cell in CELLS]
    work = tmp_path_factory.mktemp("step")
    return {step: ch.characterise(cells, corner, work / f"{step}ps", *POINT, step_ps=step, search=False)
            for step in (ch.STEP_PS, 1)}


# Listed miss: this delay is within 2 ps but near zero, where 5% is a few fs.
STEP_MISSES = {("tiskew_invh_1", "cell_rise", ch.SLEWS_NS[-1])}


def step_misses(runs, cell, listed):
    coarse, fine = runs[ch.STEP_PS]["cells"][cell], runs[1]["cells"][cell]
    misses = []
    for arc_coarse, arc_fine in zip(coarse["arcs"], fine["arcs"], strict=True):
        for table in TABLES:
            for row, slew in enumerate(POINT[0]):
                if ((cell, table, slew) in STEP_MISSES) != listed:
                    continue
                value, reference = arc_coarse[table][row][0], arc_fine[table][row][0]
                if not ch.agrees(value, reference):
                    misses.append(f"{arc_coarse['pin']}->{arc_coarse['output']} {table} at {slew} ns: "
                                  f"{value * 1e3:.3f} ps at 5 ps, {reference * 1e3:.3f} ps at 1 ps")
    return misses


@pytest.mark.parametrize("cell", CELLS)
def test_five_ps_step_agrees_with_one_ps(runs, cell):
    assert ch.STEP_PS == 5
    misses = step_misses(runs, cell, listed=False)
    assert not misses, f"{cell} at ss: " + "; ".join(misses)


@pytest.mark.xfail(strict=True, reason="listed miss plan:miss:step_near_zero_delay in signoff/pending")
@pytest.mark.parametrize("cell", sorted({cell for cell, _, _ in STEP_MISSES}))
def test_listed_step_misses(runs, cell):
    misses = step_misses(runs, cell, listed=True)
    assert not misses, f"{cell} at ss: " + "; ".join(misses)
