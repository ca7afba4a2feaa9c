#!/usr/bin/env python3
# ============================================================================
# edges_post.py   smallest slow-less-fast margin of each cell from edges.sp
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.cells import CELLS                                   # noqa: E402
from char.drive import declared_skew                           # noqa: E402
from char.edges import EdgeError, delay_names, margins, smallest_margin  # noqa: E402
from char.figures import FigureError, format_figures, read_figures      # noqa: E402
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
    parser = argparse.ArgumentParser(description="edge margins from the arc delays of edges.sp")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of cell netlists")
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    try:
        printed = post(args.run_dir, args.cells)
    except (FigureError, NetlistError, EdgeError) as error:
        print(f"edges_post: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
