#!/usr/bin/env python3
# ============================================================================
# sizing.py   drive currents and skews of the drive-1 cells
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
CELLS  = {"tiskew_invh_1": "invh_1", "tiskew_invl_1": "invl_1", "sg13g2_inv_1": "inv_1",
          "tiskew_nand2h_1": "nand2h_1", "sg13g2_nand2_1": "nand2_1",
          "tiskew_nor2l_1": "nor2l_1", "sg13g2_nor2_1": "nor2_1"}
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (.*)$")

# sweep partners: the fixed NMOS and the number of PMOS fingers
LO_NMOS     = "0.74"
LO_PMOS     = ["0.30", "0.31", "0.32", "0.33", "0.34", "0.35", "0.36", "0.37", "0.38"]
HI_NMOS     = "0.30"
HI_FINGERS  = 2
HI_PMOS     = ["1.06", "1.07", "1.08", "1.09", "1.10", "1.11", "1.12", "1.13", "1.14", "1.15", "1.16"]

# two-input cells: the slow stack swept against the fast single device
NAND_PMOS   = ["1.12", "1.14", "1.16", "1.18", "1.20"]
NAND_STACK  = ["0.30", "0.32", "0.34"]
NOR_NMOS    = LO_NMOS
NOR_STACK   = ["0.70", "0.71", "0.72", "0.73", "0.74", "0.75", "0.76"]


class SizingError(RuntimeError):
    pass


def expected_figures():
    names = [f"{short}_{edge}_ua" for short in CELLS.values() for edge in ("pd", "pu")]
    names += [f"nmos_{width}" for width in (HI_NMOS, LO_NMOS)]
    names += [f"pmos_{width}" for width in sorted(set(LO_PMOS + HI_PMOS + NAND_PMOS))]
    names += [f"nstack_{width}" for width in NAND_STACK]
    names += [f"pstack_{width}" for width in NOR_STACK]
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
    for cell in (name for name in CELLS if name.startswith("tiskew_")):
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

    lines += ["", "HI-skew NAND2, two-NMOS stack against one fast PMOS",
              f"  {'stack um':<10}{'stack uA':>10}" + "".join(f"{'P ' + width:>10}" for width in NAND_PMOS)]
    for width in NAND_STACK:
        stack = figures[f"nstack_{width}"]
        lines.append(f"  {width:<10}{stack:>10.1f}"
                     + "".join(f"{stack / figures[f'pmos_{pmos}']:>10.4f}" for pmos in NAND_PMOS))

    nmos = figures[f"nmos_{NOR_NMOS}"]
    lines += ["", f"LO-skew NOR2, two-PMOS stack against one {NOR_NMOS} um NMOS ({nmos:.1f} uA)",
              f"  {'stack um':<10}{'current uA':>12}{'skew':>9}"]
    for width in NOR_STACK:
        current = figures[f"pstack_{width}"]
        lines.append(f"  {width:<10}{current:>12.1f}{nmos / current:>9.4f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Drive currents and skews of the drive-1 cells.")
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
