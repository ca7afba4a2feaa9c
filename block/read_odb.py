# ============================================================================
# read_odb.py   block netlists through OpenROAD, written as JSON
# ============================================================================
# Runs in OpenROAD's own Python, not in the project's environment:
#   openroad -python -no_init -no_splash -exit block/read_odb.py --out FILE ...

import argparse
import json
import sys

import odb
import openroad

SUPPLY = ("POWER", "GROUND")


def reading(path):
    # A damaged database aborts the process, so the file being read is
    # named on stderr first for block/checks.py to report.
    print(f"read_odb: reading {path}", file=sys.stderr, flush=True)


def netlist(block):
    ports = {}
    for bterm in block.getBTerms():
        net = bterm.getNet()
        ports[bterm.getName()] = {
            "direction": bterm.getIoType().lower(),
            "net":       net.getName() if net else None,
            "supply":    bterm.getSigType() in SUPPLY,
        }

    instances = {}
    for instance in block.getInsts():
        pins = {}
        supplies = []
        for iterm in instance.getITerms():
            mterm = iterm.getMTerm()
            net = iterm.getNet()
            if net is not None:
                pins[mterm.getName()] = net.getName()
            if mterm.getSigType() in SUPPLY:
                supplies.append(mterm.getName())
        instances[instance.getName()] = {
            "master":   instance.getMaster().getName(),
            "pins":     pins,
            "supplies": supplies,
        }

    supply_nets = [net.getName() for net in block.getNets() if net.getSigType() in SUPPLY]
    micron = block.getDbUnitsPerMicron()
    sizes = {}
    for instance in block.getInsts():
        master = instance.getMaster()
        sizes[master.getName()] = [master.getWidth() / micron, master.getHeight() / micron]
    return {"module": block.getName(), "ports": ports, "instances": instances,
            "supply_nets": supply_nets, "sizes": sizes}


# ---------------------------------------------------------------- sources
# Only one design can be linked into OpenROAD's own database, so the routed
# database goes into a database of its own.
def read_database(path):
    reading(path)
    database = odb.dbDatabase.create()
    if odb.read_db(database, path) is None:
        raise RuntimeError("OpenROAD returned no database")
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise RuntimeError("the database holds no block")
    return netlist(block)


def read_verilog(path, top, lefs):
    tech = openroad.Tech()
    for lef in lefs:
        reading(lef)
        tech.readLef(lef)
    reading(path)
    design = openroad.Design(tech)
    design.readVerilog(path)
    design.link(top)
    return netlist(design.getBlock())


def main():
    parser = argparse.ArgumentParser(prog="read_odb.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("--database")
    parser.add_argument("--reference")
    parser.add_argument("--top")
    parser.add_argument("--lef", action="append", default=[])
    args = parser.parse_args()

    if not (args.database or args.reference):
        parser.error("give --database, --reference or both")
    found = {}
    if args.reference:
        found["reference"] = read_verilog(args.reference, args.top, args.lef)
    if args.database:
        found["database"] = read_database(args.database)

    with open(args.out, "w") as out:
        json.dump(found, out)


if __name__ == "__main__":
    main()
