# ============================================================================
# config_kit.mk   flow configuration of the kit-cell twin
# ============================================================================

# Same floorplan, PDN, headers and seed as the Tiskew block, other netlist
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/pipeline_kit.v
