# ============================================================================
# limits.toml   case corners of the datasheet tests
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25
lib     = ["lib/tiskew_tt.lib"]

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
lib     = ["lib/tiskew_ss.lib"]

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = -40
lib     = ["lib/tiskew_ff.lib"]
