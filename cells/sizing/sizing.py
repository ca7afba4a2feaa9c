#!/usr/bin/env python3
# ============================================================================
# sizing.py   drive currents and skews of the drive-1 inverters
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char.netlist import read_netlist  # noqa: E402

DECK   = Path(__file__).with_name("sizing.sp")
CELLS  = {"tiskew_invh_1": "invh_1", "tiskew_invl_1": "invl_1", "sg13g2_inv_1": "inv_1"}
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (.*)$")

# sweep partners: the fixed NMOS and the number of PMOS fingers
LO_NMOS     = "0.74"
LO_PMOS     = ["0.30", "0.31", "0.32", "0.33", "0.34", "0.35", "0.36", "0.37", "0.38"]
HI_NMOS     = "0.30"
HI_FINGERS  = 2
HI_PMOS     = ["1.06", "1.07", "1.08", "1.09", "1.10", "1.11", "1.12", "1.13", "1.14", "1.15", "1.16"]


class SizingError(RuntimeError):
    pass


def expected_figures():
    names = [f"{short}_{edge}_ua" for short in CELLS.values() for edge in ("pd", "pu")]
    names += [f"nmos_{width}" for width in (HI_NMOS, LO_NMOS)]
    names += [f"pmos_{width}" for width in LO_PMOS + HI_PMOS]
    return names


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise SizingError(f"garbled figure line: {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise SizingError("ngspice printed no value for " + ", ".join(missing))
    return figures


def run_deck(work):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    if not spiceinit.is_file():
        raise SizingError(f"missing {spiceinit}")

    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, work / ".spiceinit")
    shutil.copy(DECK, work / DECK.name)
    for cell in ("tiskew_invh_1", "tiskew_invl_1"):
        shutil.copy(ROOT / "cells" / f"{cell}.spice", work)

    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=work, env=environment,
                            capture_output=True, text=True)
    (work / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise SizingError(f"ngspice failed, see {work / 'ngspice.out'}")
    return result.stdout


def report(figures):
    lines = ["Cell drive at tt, 1.2 V, 25 C",
             f"  {'cell':<15}{'pull-down uA':>14}{'pull-up uA':>12}{'skew':>9}{'declared':>10}{'error %':>9}"]
    for cell, short in CELLS.items():
        down, up = figures[f"{short}_pd_ua"], figures[f"{short}_pu_ua"]
        skew = down / up
        row = f"  {cell:<15}{down:>14.1f}{up:>12.1f}{skew:>9.4f}"
        if cell.startswith("tiskew_"):
            declared = read_netlist(ROOT / "cells" / f"{cell}.spice").skew
            row += f"{declared:>10g}{100 * (skew / declared - 1):>+9.2f}"
        lines.append(row)

    nmos = figures[f"nmos_{LO_NMOS}"]
    lines += ["", f"LO-skew slow PMOS against one {LO_NMOS} um NMOS ({nmos:.1f} uA)",
              f"  {'PMOS um':<10}{'current uA':>12}{'skew':>9}"]
    for width in LO_PMOS:
        current = figures[f"pmos_{width}"]
        lines.append(f"  {width:<10}{current:>12.1f}{nmos / current:>9.4f}")

    nmos = figures[f"nmos_{HI_NMOS}"]
    lines += ["", f"HI-skew fast PMOS, {HI_FINGERS} fingers against one {HI_NMOS} um NMOS ({nmos:.1f} uA)",
              f"  {'finger um':<10}{'current uA':>12}{'skew':>9}"]
    for width in HI_PMOS:
        current = HI_FINGERS * figures[f"pmos_{width}"]
        lines.append(f"  {width:<10}{current:>12.1f}{nmos / current:>9.4f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Drive currents and skews of the drive-1 inverters.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing",
                        help="run folder (default build/sizing)")
    arguments = parser.parse_args()
    try:
        figures = read_figures(run_deck(arguments.work.resolve()), expected_figures())
    except SizingError as error:
        sys.exit(f"sizing: {error}")
    print(report(figures))


if __name__ == "__main__":
    main()
