# ============================================================================
# write_odb.py   case netlist to an OpenROAD database
# ============================================================================
# Runs in OpenROAD's own Python:
#   openroad -python -no_init -no_splash -exit write_odb.py --top NAME --lef LEF ... NETLIST DATABASE

import argparse

import openroad

parser = argparse.ArgumentParser(prog="write_odb.py")
parser.add_argument("--top", required=True)
parser.add_argument("--lef", action="append", required=True)
parser.add_argument("netlist")
parser.add_argument("database")
args = parser.parse_args()

tech = openroad.Tech()
for lef in args.lef:
    tech.readLef(lef)
design = openroad.Design(tech)
design.readVerilog(args.netlist)
design.link(args.top)
design.writeDb(args.database)
