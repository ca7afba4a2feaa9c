#!/usr/bin/env python3
# ============================================================================
# supply_post.py   settled edges and worst leakage state from supply.sp
# ============================================================================

import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.cells import CELLS                                   # noqa: E402
from char.figures import post_main, read_figures              # noqa: E402

KIT_PREFIX  = "sg13g2_"
EDGES       = ("rise", "fall")
SETTLED_PCT = 0.1


class SupplyError(ValueError):
    pass


# ---------------------------------------------------------------- figure names
def bench_cells(cells=CELLS):
    """Short name and input count of every Tiskew cell and of its kit cell, each once."""
    found = {}
    for cell in cells:
        found.setdefault(cell.short, len(cell.inputs))
        found.setdefault(cell.kit.removeprefix(KIT_PREFIX), len(cell.inputs))
    return found


def states(inputs):
    """Input levels in port order, as the bench names its leakage states."""
    return ["".join(bits) for bits in product("01", repeat=inputs)]


def edge_names(short):
    return [f"{short}_{edge}_{kind}" for edge in EDGES
            for kind in ("peak_ua", "charge_fc", "didt_ma_ns", "end_pct")]


def leakage_names(short, inputs):
    return [f"{short}_leak_{bits}_na" for bits in states(inputs)]


def figure_names(cells=CELLS):
    return [name for short, inputs in bench_cells(cells).items()
            for name in edge_names(short) + leakage_names(short, inputs)]


# ---------------------------------------------------------------- checks
def check_edges(short, figures):
    """Each window must end with the output settled, and the supply must have delivered."""
    for edge in EDGES:
        level = figures[f"{short}_{edge}_end_pct"]
        off = 100 - level if edge == "rise" else level
        if not abs(off) <= SETTLED_PCT:
            raise SupplyError(f"{short}: output at {level:g}% of VDD at the end of the {edge} window, "
                              f"not within {SETTLED_PCT:g}% of its rail")
        peak = figures[f"{short}_{edge}_peak_ua"]
        if not peak > 0:
            raise SupplyError(f"{short}: peak VDD current {peak:g} uA on the {edge} edge, "
                              f"where the supply must deliver")
    charge = figures[f"{short}_rise_charge_fc"]
    if not charge > 0:
        raise SupplyError(f"{short}: {charge:g} fC drawn from VDD on the rising edge, "
                          f"which must charge the load")


def worst_leakage(leakage):
    """The state that draws the most. leakage maps input levels -> nA."""
    if not leakage:
        raise SupplyError("no leakage state")
    for bits, value in leakage.items():
        if not value > 0:
            raise SupplyError(f"leakage {value:g} nA in state {bits}, where the sources must deliver")
    return max(sorted(leakage), key=lambda bits: leakage[bits])


def post(run_dir, cells_dir, cells=CELLS):
    figures = read_figures(Path(run_dir) / "run.log", figure_names(cells))
    printed = {}
    for short, inputs in bench_cells(cells).items():
        check_edges(short, figures)
        leakage = {bits: figures[f"{short}_leak_{bits}_na"] for bits in states(inputs)}
        printed[f"{short}_leak_na"] = leakage[worst_leakage(leakage)]
    return printed


def main(argv=None):
    return post_main("supply_post", "settled edges and worst leakage of supply.sp", post,
                     (SupplyError,), ROOT / "cells", argv)


if __name__ == "__main__":
    sys.exit(main())
