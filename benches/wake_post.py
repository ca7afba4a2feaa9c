#!/usr/bin/env python3
# ============================================================================
# wake_post.py   peak ratio and wake times from wake.sp
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.figures import post_main, read_figures              # noqa: E402
from char.wake import HEADERS, WakeError, figure_names, wake   # noqa: E402


def post(run_dir, cells_dir, headers=HEADERS):
    names = [name for header in headers for name in figure_names(header)]
    figures = read_figures(Path(run_dir) / "run.log", names)
    printed = {}
    for header in headers:
        printed.update(wake(header, figures))
    return printed


def main(argv=None):
    return post_main("wake_post", "peak ratio and wake times of wake.sp", post,
                     (WakeError,), ROOT / "cells", argv)


if __name__ == "__main__":
    sys.exit(main())
