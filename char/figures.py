# ============================================================================
# figures.py   figure lines printed by ngspice decks
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"^\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*$")


class FigureError(ValueError):
    pass


def parse_figures(text, names, source="<text>"):
    """Values of the named figures in an ngspice log, each printed as 'name = number'.

    Lines of other names are left alone. A named figure that is missing, garbled,
    not finite or printed twice with different values is an error.
    """
    wanted = set(names)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise FigureError(f"{source}:{number}: garbled figure line {line.strip()!r}")
        if name in figures and figures[name] != float(value):
            raise FigureError(f"{source}:{number}: {name} printed twice, "
                              f"{figures[name]:g} and {float(value):g}")
        figures[name] = float(value)

    missing = [name for name in names if name not in figures]
    if missing:
        listed = ", ".join(f"'{name} = number'" for name in missing)
        raise FigureError(f"{source}: no line {listed}")
    return {name: figures[name] for name in names}


def read_figures(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    return parse_figures(text, names, str(path))


# ---------------------------------------------------------------- signoff sim runs
# `signoff sim CONFIG BENCH --out OUT` keeps each run in OUT/spec/BENCH/RUN,
# where RUN is the corner (tt) or the corner and its settings (ff_temp_125.0).
# A run's figures are the lines of its deck's log and of its post script's.
def run_folder(out, bench, corner, temp=None):
    name = corner if temp is None else f"{corner}_temp_{float(temp):.1f}"
    return Path(out) / "spec" / bench / name


def sim_figures(out, bench, corner, names, temp=None):
    """Named figures of one run of a bench, read from the folder that signoff sim left."""
    folder = run_folder(out, bench, corner, temp)
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"no run of bench {bench} at {folder.name}: {log} is missing")
    text = log.read_text(errors="replace")
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    return parse_figures(text, names, str(folder))


def format_figures(figures):
    width = max(len(name) for name in figures)
    return "".join(f"{name:<{width}} = {value:.6g}\n" for name, value in figures.items())


# ---------------------------------------------------------------- post scripts
def post_main(name, description, post, errors, cells_dir, argv=None):
    """Command line of a bench's post script: read the run folder, print the figures."""
    parser = argparse.ArgumentParser(prog=name, description=description)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cells", default=str(cells_dir), help="folder of cell netlists")
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    try:
        printed = post(args.run_dir, args.cells)
    except (FigureError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(printed))
    return 0
