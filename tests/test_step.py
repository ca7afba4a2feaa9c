# ============================================================================
# test_step.py   5 ps transient step against a 1 ps run
# ============================================================================

from pathlib import Path

import pytest

from char import characterise as ch

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ["tiskew_invh_1", "tiskew_invl_1"]

# The smallest slew and load give the fastest edges, where the step matters most.
POINT = ((ch.SLEWS_NS[0],), (ch.LOADS_PF[0],))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("value, reference, agrees", [
    (0.1049, 0.100, True), (0.1051, 0.100, False),
    (0.0951, 0.100, True), (0.0949, 0.100, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False),
    (0.0081, 0.010, True), (0.0079, 0.010, False),
    (-0.0391, -0.040, True), (-0.0430, -0.040, False),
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


@pytest.mark.parametrize("cell", CELLS)
def test_five_ps_step_agrees_with_one_ps(runs, cell):
    coarse, fine = runs[ch.STEP_PS]["cells"][cell], runs[1]["cells"][cell]
    assert ch.STEP_PS == 5
    misses = []
    for arc_coarse, arc_fine in zip(coarse["arcs"], fine["arcs"], strict=True):
        for table in TABLES:
            value, reference = arc_coarse[table][0][0], arc_fine[table][0][0]
            if not ch.agrees(value, reference):
                misses.append(f"{arc_coarse['pin']}->{arc_coarse['output']} {table}: "
                              f"{value * 1e3:.3f} ps at 5 ps, {reference * 1e3:.3f} ps at 1 ps")
    assert not misses, f"{cell} at ss: " + "; ".join(misses)
