# ============================================================================
# lclayout_cell.py   lclayout run and template pass for one cell
# ============================================================================

import argparse
import logging
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from char.netlist import NetlistError, logical_lines, parse_netlist, read_text

ROOT = Path(__file__).resolve().parents[1]
TECH = ROOT / "tech" / "sg13g2_lclayout.py"

PLACE_MAX_CANDIDATES = 20
ROUTE_MAX_ITER = 100
LOG_FORMAT = "%(asctime)s %(module)16s %(levelname)8s: %(message)s"


class CellError(Exception):
    pass


# ---------------------------------------------------------------- netlist
def adapt_netlist(text, cell, source="<text>"):
    """Rewrites the kit's X-subcircuit MOS lines as M lines for lclayout.

    lclayout takes the channel type from the first letter of the model
    name and reads only M elements, so sg13_lv_nmos and sg13_lv_pmos become
    NMOS and PMOS with their W and L. Every other parameter is dropped, and
    the other lines are kept as they are.
    """
    try:
        netlist = parse_netlist(text, source, cell, require_skew=False)
    except NetlistError as error:
        raise CellError(f"{cell}: {error}") from None
    for device in netlist.devices:
        for key, value in (("ng", device.ng), ("m", device.m)):
            if value != 1:
                raise CellError(f"{cell}: {device.name} has {key}={value}; "
                                "draw fingers as separate devices")

    # The reader takes every X card as a device, in file order.
    devices = iter(netlist.devices)
    out = []
    for _, line in logical_lines(text):
        if line[:1].lower() != "x":
            out.append(line)
            continue
        device = next(devices)
        out.append(f"M{device.name[1:]} {device.drain} {device.gate} {device.source} "
                   f"{device.bulk} {device.kind.upper()} "
                   f"W={device.width_um:g}u L={device.length_um:g}u")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- lclayout
def run_lclayout(cell, netlist, placement, folder, place_max_candidates, route_max_iter):
    import klayout.db as db
    from lclayout import tech_util
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.lvs import lvs
    from lclayout.place import meta_placer
    from lclayout.standalone import LcLayout

    tech = tech_util.load_tech_file(str(TECH))

    # The standalone tool keeps a 1 nm layout while drawing in 5 nm units, so
    # its LVS would see every device five times too small.
    layout = db.Layout()
    layout.dbu = tech.db_unit * 1e6

    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=route_max_iter),
                           orientation_change_penalty=tech.orientation_change_penalty)
    layouter = LcLayout(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(),
                        router=router)
    layouter._place_max_candidates = place_max_candidates

    top, pins, _ = layouter.create_cell_layout(cell, str(netlist), str(placement))

    # lclayout's own LVS
    reference = lvs.read_netlist_mos4_to_mos3(str(netlist))
    circuit = reference.circuit_by_name(cell)
    if circuit is None:
        raise CellError(f"{cell} not found in {netlist}")
    for other in [c for c in reference.each_circuit() if c != circuit]:
        reference.remove(other)
    extracted = lvs.extract_netlist(layout, top)
    matched = lvs.compare_netlist(extracted, reference)
    logging.getLogger("lclayout_cell").info("LVS result: %s", "SUCCESS" if matched else "FAILED")

    for writer in tech.output_writers:
        writer.write_layout(layout=layout, pin_geometries=pins, top_cell=top,
                            output_dir=str(folder))
    return matched


def to_nanometre(source, target):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    scale = layout.dbu / 0.001
    if abs(scale - round(scale)) > 1e-9:
        raise CellError(f"{source}: database unit {layout.dbu} is no multiple of 1 nm")
    layout.transform(db.ICplxTrans(int(round(scale))))
    layout.dbu = 0.001
    layout.write(str(target))


# ---------------------------------------------------------------- command
def build(cell, netlist, placement, folder, place_max_candidates, route_max_iter,
          template=True):
    try:
        text = read_text(netlist)
    except NetlistError as error:
        raise CellError(str(error)) from None
    adapted_text = adapt_netlist(text, cell, str(netlist))

    folder.mkdir(parents=True, exist_ok=True)
    adapted = folder / f"{cell}.lclayout.spice"
    adapted.write_text(adapted_text)
    log_path = folder / "lclayout.log"
    handler = logging.FileHandler(log_path, mode="w")
    handler.setFormatter(logging.Formatter(LOG_FORMAT, datefmt="%Y-%m-%d %H:%M:%S"))
    root = logging.getLogger()
    root.setLevel(logging.INFO)
    root.addHandler(handler)
    log = logging.getLogger("lclayout_cell")
    times = {}

    # lclayout rewrites its placement file on every run, so it gets a copy
    work_placement = folder / f"{cell}.place.json"
    work_placement.unlink(missing_ok=True)
    if placement.exists():
        shutil.copyfile(placement, work_placement)

    start = time.perf_counter()
    try:
        matched = run_lclayout(cell, adapted, work_placement, folder,
                               place_max_candidates, route_max_iter)
    except Exception as error:
        log.error("lclayout failed: %s", error)
        raise CellError(f"{cell}: lclayout failed: {error} (see {log_path})") from error
    finally:
        times["lclayout"] = time.perf_counter() - start
        log.info("lclayout time %.1f s", times["lclayout"])
        root.removeHandler(handler)
        handler.close()

    if not matched:
        raise CellError(f"{cell}: lclayout's LVS failed (see {log_path})")
    if not placement.exists():
        shutil.copyfile(work_placement, placement)

    raw = folder / "lclayout.gds"
    to_nanometre(folder / f"{cell}.gds", raw)
    if not template:
        return raw, times

    start = time.perf_counter()
    final = folder / "final.gds"
    command = [sys.executable, "-m", "layout.template", str(raw), str(final),
               "--cell", cell, "--netlist", str(netlist)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "template.log").write_text(result.stdout + result.stderr)
    times["template"] = time.perf_counter() - start
    if result.returncode != 0:
        raise CellError(f"{cell}: template pass failed (see {folder / 'template.log'})")
    return final, times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one cell with lclayout and the template pass.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--placement", type=Path)
    parser.add_argument("--out", type=Path, help="work folder (default build/lclayout/CELL)")
    parser.add_argument("--place-max-candidates", type=int, default=PLACE_MAX_CANDIDATES)
    parser.add_argument("--route-max-iter", type=int, default=ROUTE_MAX_ITER)
    parser.add_argument("--no-template", action="store_true")
    args = parser.parse_args(argv)

    if not re.fullmatch(r"[a-z0-9_]+", args.cell):
        parser.error(f"bad cell name {args.cell!r}")
    netlist = args.netlist or ROOT / "cells" / f"{args.cell}.spice"
    placement = args.placement or ROOT / "cells" / f"{args.cell}.place.json"
    folder = args.out or ROOT / "build" / "lclayout" / args.cell
    for value, name in ((args.place_max_candidates, "place"), (args.route_max_iter, "route")):
        if value < 1:
            parser.error(f"--{name} count must be at least 1")
    if not Path(netlist).exists():
        parser.error(f"no netlist {netlist}")

    try:
        result, times = build(args.cell, netlist, Path(placement), Path(folder),
                              args.place_max_candidates, args.route_max_iter,
                              template=not args.no_template)
    except CellError as error:
        print(f"lclayout_cell: {error}", file=sys.stderr)
        return 1
    spent = ", ".join(f"{step} {seconds:.1f} s" for step, seconds in times.items())
    print(f"lclayout_cell: {args.cell} written to {result} ({spent})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
