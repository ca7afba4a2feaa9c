# ============================================================================
# write_odb.py   case netlist to an OpenROAD database
# ============================================================================
# Runs in OpenROAD's own Python:
#   openroad -python -no_init -no_splash -exit write_odb.py --top NAME --lef LEF ...
#       --power NET ... --ground NET ... NETLIST DATABASE

import argparse

import openroad

parser = argparse.ArgumentParser(prog="write_odb.py")
parser.add_argument("--top", required=True)
parser.add_argument("--lef", action="append", required=True)
parser.add_argument("--power", action="append", default=[])
parser.add_argument("--ground", action="append", default=[])
parser.add_argument("netlist")
parser.add_argument("database")
args = parser.parse_args()

tech = openroad.Tech()
for lef in args.lef:
    tech.readLef(lef)
design = openroad.Design(tech)
design.readVerilog(args.netlist)
design.link(args.top)

# supply nets as pdngen leaves them
block = design.getBlock()
for kind, names in (("POWER", args.power), ("GROUND", args.ground)):
    for name in names:
        net = block.findNet(name)
        if net is None:
            raise SystemExit(f"write_odb.py: no net {name} in {args.netlist}")
        net.setSigType(kind)
        net.setSpecial()
        for bterm in net.getBTerms():
            bterm.setSigType(kind)
design.writeDb(args.database)
