# ============================================================================
# tiskew.toml   case configuration of the datasheet tests
# ============================================================================

include = "limits.toml"

[library]
cells     = ["tiskew_invh_1", "tiskew_invl_1", "tiskew_hdr_1", "tiskew_a21oilc_1"]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef       = ["lef/{cell}.lef", "lef/tiskew_sites.lef"]

[[cell]]
name  = "tiskew_invh_1"
ports = "Y A VDD VSS"

[[cell]]
name  = "tiskew_invl_1"
ports = "Y A VDD VSS"

[[cell]]
name  = "tiskew_a21oilc_1"
ports = "Y A1 A2 B1 VDD VSS"

[[cell]]
name  = "tiskew_hdr_1"
ports = "VSS VDD TVDD EN ENO"
