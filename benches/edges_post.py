#!/usr/bin/env python3
# ============================================================================
# edges_post.py   smallest slow-less-fast margin of each cell from edges.sp
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.cells import CELLS                                   # noqa: E402
from char.drive import declared_skew                           # noqa: E402
from char.edges import EdgeError, delay_names, margins, smallest_margin  # noqa: E402
from char.figures import post_main, read_figures              # noqa: E402
from char.netlist import NetlistError                          # noqa: E402


def post(run_dir, cells_dir, cells=CELLS):
    figures = read_figures(Path(run_dir) / "run.log", delay_names(cells))
    printed = {}
    for cell in cells:
        found = margins(cell, figures, declared_skew(cell, cells_dir))
        for margin in found:
            printed[f"{cell.short}_{margin.arc}_margin_ps"] = margin.margin_ps
        printed[f"{cell.short}_margin_ps"] = smallest_margin(found).margin_ps
    return printed


def main(argv=None):
    return post_main("edges_post", "edge margins from the arc delays of edges.sp", post,
                     (NetlistError, EdgeError), ROOT / "cells", argv)


if __name__ == "__main__":
    sys.exit(main())
