#!/usr/bin/env python3
# ============================================================================
# sizing.py   drive currents and skews of the logic cells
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
          "tiskew_nor2l_1": "nor2l_1", "sg13g2_nor2_1": "nor2_1",
          "tiskew_invh_4": "invh_4", "tiskew_invl_4": "invl_4", "sg13g2_inv_4": "inv_4"}
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (.*)$")

# LO-skew inverter, drive 1: slow PMOS against the kit's NMOS
LO_NMOS     = "0.74"
LO_PMOS     = ["0.30", "0.31", "0.32", "0.33", "0.34", "0.35", "0.36", "0.37", "0.38"]

# HI-skew inverter, drive 1: slow NMOS networks against 1.12 um of PMOS
HI_PMOS     = [("1 x 1.12", "1.12", 1), ("2 x 0.56", "0.56", 2)]
HI_STACK    = "0.30"
HI_LENGTHS  = ["0.13", "0.20", "0.30", "0.40", "0.50", "0.55", "0.60", "0.65", "0.70"]

# two-input cells: the slow stack swept against the fast single device
NAND_PMOS   = ["1.12", "1.14", "1.16", "1.18", "1.20"]
NAND_STACK  = ["0.30", "0.32", "0.34"]
NOR_NMOS    = LO_NMOS
NOR_STACK   = ["0.70", "0.71", "0.72", "0.73", "0.74", "0.75", "0.76"]

# drive-4 inverters: the kit's four fast fingers against slow fingers
FINGERS_4   = 4
HI4_PMOS    = "1.12"
HI4_NMOS    = [(1, width) for width in ("0.56", "0.57", "0.58", "0.59", "0.60", "0.61",
                                        "0.62", "0.63", "0.64")] + [(2, "0.30")]
LO4_NMOS    = "0.74"
LO4_PMOS    = [(2, width) for width in ("0.64", "0.66", "0.68", "0.70")] \
            + [(3, width) for width in ("0.44", "0.45", "0.46")] \
            + [(4, width) for width in ("0.33", "0.34", "0.35")]

# inverter candidates in the transient: name, kit cell and description
CANDIDATES  = [
    ("inv_1",    "inv_1", "sg13g2_inv_1"),
    ("hi1_wide", "inv_1", "2 x 1.11 um PMOS, 0.30 um NMOS (first tiskew_invh_1)"),
    ("hi1_pair", "inv_1", "2 x 0.56 um PMOS, stack of 2 x 0.30 um NMOS"),
    ("hi1_long", "inv_1", "1 x 1.12 um PMOS, 0.30 um NMOS at L = 0.60 um"),
    ("invh_1",   "inv_1", "tiskew_invh_1, 1 x 1.12 um PMOS, stack of 2 x 0.30 um NMOS"),
    ("inv_4",    "inv_4", "sg13g2_inv_4"),
    ("hi4_pair", "inv_4", "4 x 1.12 um PMOS, 2 x 0.30 um NMOS"),
    ("invh_4",   "inv_4", "tiskew_invh_4, 4 x 1.12 um PMOS, 1 x 0.61 um NMOS"),
    ("lo4_four", "inv_4", "4 x 0.74 um NMOS, 4 x 0.34 um PMOS"),
    ("invl_4",   "inv_4", "tiskew_invl_4, 4 x 0.74 um NMOS, 2 x 0.68 um PMOS"),
]


class SizingError(RuntimeError):
    pass


def expected_figures():
    names = [f"{short}_{edge}_ua" for short in CELLS.values() for edge in ("pd", "pu")]
    nmos = {LO_NMOS, LO4_NMOS} | {width for _, width in HI4_NMOS}
    pmos = set(LO_PMOS + NAND_PMOS) | {width for _, width, _ in HI_PMOS} | {HI4_PMOS} \
         | {width for _, width in LO4_PMOS}
    names += [f"nmos_{width}" for width in sorted(nmos)]
    names += [f"pmos_{width}" for width in sorted(pmos)]
    names += [f"nlong_{length}" for length in HI_LENGTHS]
    names += [f"nstack_{width}" for width in sorted(set(NAND_STACK) | {HI_STACK})]
    names += [f"pstack_{width}" for width in NOR_STACK]
    names += [f"{name}_{figure}" for name, _, _ in CANDIDATES
              for figure in ("cin_ff", "rise_peak_ua", "fall_peak_ua")]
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
             f"  {'cell':<16}{'pull-down uA':>14}{'pull-up uA':>12}{'skew':>9}{'declared':>10}{'error %':>9}"]
    for cell, short in CELLS.items():
        down, up = figures[f"{short}_pd_ua"], figures[f"{short}_pu_ua"]
        skew = down / up
        row = f"  {cell:<16}{down:>14.1f}{up:>12.1f}{skew:>9.4f}"
        if cell.startswith("tiskew_"):
            declared = read_netlist(ROOT / "cells" / f"{cell}.spice").skew
            row += f"{declared:>10g}{100 * (skew / declared - 1):>+9.2f}"
        lines.append(row)

    # drive-1 inverters
    nmos = figures[f"nmos_{LO_NMOS}"]
    lines += ["", f"LO-skew slow PMOS against one {LO_NMOS} um NMOS ({nmos:.1f} uA)",
              f"  {'PMOS um':<10}{'current uA':>12}{'skew':>9}"]
    for width in LO_PMOS:
        current = figures[f"pmos_{width}"]
        lines.append(f"  {width:<10}{current:>12.1f}{nmos / current:>9.4f}")

    fast = {label: count * figures[f"pmos_{width}"] for label, width, count in HI_PMOS}
    lines += ["", "HI-skew slow NMOS against 1.12 um of PMOS ("
              + ", ".join(f"{label} um {current:.1f} uA" for label, current in fast.items()) + ")",
              f"  {'NMOS':<22}{'current uA':>12}" + "".join(f"{'P ' + label:>12}" for label in fast)]
    slow = [(f"stack of 2 x {HI_STACK} um", figures[f"nstack_{HI_STACK}"])]
    slow += [(f"0.30 um, L = {length} um", figures[f"nlong_{length}"]) for length in HI_LENGTHS]
    for label, current in slow:
        lines.append(f"  {label:<22}{current:>12.1f}"
                     + "".join(f"{current / pull_up:>12.4f}" for pull_up in fast.values()))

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

    # drive-4 inverters
    pmos = FINGERS_4 * figures[f"pmos_{HI4_PMOS}"]
    lines += ["", f"HI-skew drive 4, slow NMOS against {FINGERS_4} x {HI4_PMOS} um PMOS ({pmos:.1f} uA)",
              f"  {'NMOS um':<12}{'current uA':>12}{'skew':>9}"]
    for count, width in HI4_NMOS:
        current = count * figures[f"nmos_{width}"]
        lines.append(f"  {f'{count} x {width}':<12}{current:>12.1f}{current / pmos:>9.4f}")

    nmos = FINGERS_4 * figures[f"nmos_{LO4_NMOS}"]
    lines += ["", f"LO-skew drive 4, slow PMOS against {FINGERS_4} x {LO4_NMOS} um NMOS ({nmos:.1f} uA)",
              f"  {'PMOS um':<12}{'current uA':>12}{'skew':>9}"]
    for count, width in LO4_PMOS:
        current = count * figures[f"pmos_{width}"]
        lines.append(f"  {f'{count} x {width}':<12}{current:>12.1f}{nmos / current:>9.4f}")

    # candidates in the transient
    lines += ["", "Inverter candidates, four kit inverters of the same drive as load, 96.6 ps input slew",
              f"  {'candidate':<12}{'Cin fF':>8}{'to kit':>8}{'rise peak uA':>14}{'to kit':>8}"
              f"{'fall peak uA':>14}{'to kit':>8}  sizes"]
    for name, kit, about in CANDIDATES:
        row = f"  {name:<12}"
        for figure, width in (("cin_ff", 8), ("rise_peak_ua", 14), ("fall_peak_ua", 14)):
            value = figures[f"{name}_{figure}"]
            row += f"{value:>{width}.{3 if figure == 'cin_ff' else 1}f}{value / figures[f'{kit}_{figure}']:>8.3f}"
        lines.append(f"{row}  {about}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Drive currents and skews of the logic cells.")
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
