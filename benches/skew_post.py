#!/usr/bin/env python3
# ============================================================================
# skew_post.py   measured skew of each cell from skew.sp
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.cells import CELLS                                   # noqa: E402
from char.drive import DriveError, current_names, declared_skew, skew  # noqa: E402
from char.figures import post_main, read_figures              # noqa: E402
from char.netlist import NetlistError                          # noqa: E402


def post(run_dir, cells_dir, cells=CELLS):
    figures = read_figures(Path(run_dir) / "run.log", current_names(cells))
    printed = {}
    for cell in cells:
        printed.update(skew(cell, figures, declared_skew(cell, cells_dir)).figures())
    return printed


def main(argv=None):
    return post_main("skew_post", "skews from the drive currents of skew.sp", post,
                     (NetlistError, DriveError), ROOT / "cells", argv)


if __name__ == "__main__":
    sys.exit(main())
