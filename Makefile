# ============================================================================
# Makefile   build and test the Tiskew cell library
# ============================================================================

SHELL  := /bin/bash
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed

# ---------------------------------------------------------------- cells
# Generator of each cell, as recorded in cells/generators.md
FALLBACK_CELLS := tiskew_invh_1 tiskew_invl_1 tiskew_nand2h_1 tiskew_nor2l_1 tiskew_invh_4 tiskew_invl_4 \
                  tiskew_a21oil_1 tiskew_a21oilc_1
LCLAYOUT_CELLS :=
HEADER_CELLS   := tiskew_hdr_1
CELLS          := $(FALLBACK_CELLS) $(LCLAYOUT_CELLS) $(HEADER_CELLS)

# Kit cells that the benches compare against, extracted like the Tiskew cells
KIT_CELLS      := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_inv_4 sg13g2_a21oi_1

# Cells also drawn by lclayout for the width comparison in cells/generators.md
PLACED_CELLS   := $(basename $(basename $(notdir $(wildcard cells/*.place.json))))

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef) build/lef/tiskew_sites.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)

LAYOUT_SOURCES := layout/template.py layout/gdsutil.py rules/sg13g2_rules.py char/netlist.py
LCLAYOUT_SOURCES := tech/sg13g2_lclayout.py layout/lclayout_cell.py $(LAYOUT_SOURCES)

# ---------------------------------------------------------------- corners
# ss also finds every output's max_capacitance, which all three files carry.
CORNERS       := tt ss ff
SEARCH_CORNER := ss
MEASUREMENTS  := $(CORNERS:%=build/char/%/measurements.json)
LIBS          := $(CORNERS:%=build/lib/tiskew_%.lib)
VERILOG       := $(CELLS:%=build/verilog/%.v)
CHAR_SOURCES  := char/characterise.py char/logic.py char/netlist.py char/spice.py

# ---------------------------------------------------------------- kit reference
# The kit cells that the datasheets stand beside, as signoff/kitref.toml lists them
PDK_ROOT            ?= /opt/pdk
KIT_VIEWS           := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_CDL             := $(KIT_VIEWS)/cdl/sg13g2_stdcell.cdl
KIT_LIBERTY         := $(KIT_VIEWS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LEF             := $(KIT_VIEWS)/lef/sg13g2_stdcell.lef
KITREF_CELLS        := $(shell python3 -c "import tomllib; \
                         print(*tomllib.load(open('signoff/kitref.toml', 'rb'))['library']['cells'])")
KITREF_EXTRACTED    := $(KITREF_CELLS:%=build/kitref/extracted/%.spice)
KITREF_MEASUREMENTS := $(CORNERS:%=build/char/kitref_%/measurements.json)
KITREF_LIBS         := $(CORNERS:%=build/kitref/kitref_%.lib)

.PHONY: all venv gds lef extract lclayout liberty kitref verilog rules tech views abutment block block-period block-checks block-wake study datasheets test pytest signoff pending clean
.DELETE_ON_ERROR:

all: venv gds lef extract lclayout liberty kitref verilog block datasheets block-wake

# ---------------------------------------------------------------- environment
venv: $(STAMP)

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- layout
gds: $(GDS)

$(FALLBACK_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%.spice layout/fallback.py $(LAYOUT_SOURCES) $(STAMP)
	@mkdir -p build/gds build/fallback/$*
	$(PY) -m layout.fallback --cell $* --netlist $< --gds $@ > build/fallback/$*/run.log 2>&1 \
	  || { cat build/fallback/$*/run.log; exit 1; }

$(HEADER_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%.spice layout/header.py $(LAYOUT_SOURCES) $(STAMP)
	@mkdir -p build/gds build/header/$*
	$(PY) -m layout.header --cell $* --netlist $< --gds $@ > build/header/$*/run.log 2>&1 \
	  || { cat build/header/$*/run.log; exit 1; }

$(LCLAYOUT_CELLS:%=build/gds/%.gds): build/gds/%.gds: build/lclayout/%/final.gds
	@mkdir -p build/gds
	cp $< $@

lclayout: $(PLACED_CELLS:%=build/lclayout/%/final.gds)

build/lclayout/%/final.gds: cells/%.spice cells/%.place.json $(LCLAYOUT_SOURCES) $(STAMP)
	@mkdir -p build/lclayout/$*
	$(PY) -m layout.lclayout_cell $* --netlist $< --placement cells/$*.place.json --out build/lclayout/$*

# ---------------------------------------------------------------- abstracts
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/%.spice layout/lef_writer.py layout/gdsutil.py char/netlist.py $(STAMP)
	@mkdir -p build/lef
	$(PY) -m layout.lef_writer --gds $< --netlist cells/$*.spice --lef $@

build/lef/tiskew_sites.lef: layout/lef_writer.py $(STAMP)
	@mkdir -p build/lef
	$(PY) -m layout.lef_writer --sites --lef $@

# ---------------------------------------------------------------- extraction
extract: $(EXTRACTED)

$(CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/tiskew.toml
	@mkdir -p build/extracted
	signoff extract signoff/tiskew.toml $*

$(KIT_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: signoff/tiskew.toml
	@mkdir -p build/extracted
	signoff extract signoff/tiskew.toml $*

# The kit reference is characterised on its own configuration's netlists,
# which are the ones that its signoff run simulates.
$(KITREF_EXTRACTED): build/kitref/extracted/%.spice: signoff/kitref.toml
	@mkdir -p build/kitref/extracted
	signoff extract signoff/kitref.toml $* --to build/kitref/extracted

# ---------------------------------------------------------------- characterisation
# One ngspice session per corner, each in its own folder.
liberty: $(LIBS)

# Kept after the build, so that a Liberty writer change does not rerun ngspice.
.SECONDARY: $(MEASUREMENTS)

build/char/%/measurements.json: $(EXTRACTED) $(CELLS:%=cells/%.spice) $(CHAR_SOURCES) signoff/tiskew.limits.toml $(STAMP)
	@mkdir -p build/char/$*
	$(PY) -m char.characterise --corner $* --cells $(CELLS) --out build/char/$*

build/lib/tiskew_%.lib: build/char/%/measurements.json build/char/$(SEARCH_CORNER)/measurements.json \
                        $(CELLS:%=build/lef/%.lef) char/liberty.py char/logic.py
	@mkdir -p build/lib
	$(PY) -m char.liberty --measurements $< --search build/char/$(SEARCH_CORNER)/measurements.json \
	  --lef build/lef --out $@

# Kit cells take their schematics from the kit's CDL and their functions
# from its typical Liberty. Each corner is one session beside the library's.
kitref: $(KITREF_LIBS)

.SECONDARY: $(KITREF_MEASUREMENTS)

$(KITREF_MEASUREMENTS): build/char/kitref_%/measurements.json: $(KITREF_EXTRACTED) $(CHAR_SOURCES) \
                        signoff/kitref.limits.toml $(KIT_CDL) $(KIT_LIBERTY) $(STAMP)
	@mkdir -p build/char/kitref_$*
	$(PY) -m char.characterise --kit --corner $* --cells $(KITREF_CELLS) --config signoff/kitref.limits.toml \
	  --extracted build/kitref/extracted --out build/char/kitref_$*

$(KITREF_LIBS): build/kitref/kitref_%.lib: build/char/kitref_%/measurements.json \
                build/char/kitref_$(SEARCH_CORNER)/measurements.json char/liberty.py char/logic.py
	@mkdir -p build/kitref
	$(PY) -m char.liberty --measurements $< --search build/char/kitref_$(SEARCH_CORNER)/measurements.json \
	  --lef $(KIT_LEF) --out $@

# The specify delays come from the committed tt Liberty, so that a rebuild gives the same file.
verilog: $(VERILOG)

build/verilog/%.v: lib/tiskew_tt.lib char/verilog.py char/liberty.py char/logic.py $(STAMP)
	@mkdir -p build/verilog
	$(PY) -m char.verilog --liberty lib/tiskew_tt.lib --cells $* --out build/verilog

# ---------------------------------------------------------------- generated tables
# Regenerate the committed tables; their tests hold them to a fresh generation.
rules: $(STAMP)
	$(PY) rules/gen_sg13g2_rules.py

tech: $(STAMP)
	$(PY) -m tech.gen_sg13g2_lclayout

# ---------------------------------------------------------------- committed views
# Copies the built views over the committed ones; signoff's rebuilt check compares them.
views: lef liberty
	cp $(LEF) lef/
	cp $(LIBS) lib/
	$(MAKE) --no-print-directory verilog
	cp $(VERILOG) verilog/

# ---------------------------------------------------------------- abutment
# Each header beside kit cells: the kit deck in MX and R180, NW.b1 in all
# four orientations against every kit row cell.
abutment: $(HEADER_CELLS:%=build/abutment/%/passed)

build/abutment/%/passed: build/gds/%.gds layout/abutment.py layout/gdsutil.py rules/sg13g2_rules.py $(STAMP)
	$(PY) -m layout.abutment --cell $* --gds $< --out build/abutment

# ---------------------------------------------------------------- block
# The stage 1 pipeline through OpenROAD-flow-scripts, and its kit-cell twin
# for the pipeline study, with the same floorplan, PDN, headers and seed.
# Both read the committed LEF and Liberty, so they run beside characterisation.
FLOW_HOME     ?= /opt/orfs/flow
BLOCK_STAGES  := 2_1_floorplan 2_4_floorplan_pdn 3_3_place_gp 3_5_place_dp 5_1_grt 5_2_route \
                 6_1_merge 6_report
BLOCK_SOURCES := block/pipeline.sdc block/config.mk $(wildcard block/*.tcl) \
                 $(CELLS:%=lef/%.lef) lef/tiskew_sites.lef $(CORNERS:%=lib/tiskew_%.lib) $(GDS) \
                 block/flowlog.py $(STAMP)
PERIOD_KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

block: build/block/6_final.odb build/block/period.txt build/block_kit/6_final.odb build/block_kit/period.txt

block/pipeline.v: block/pipeline.py
	python3 block/pipeline.py --out $@

block/pipeline_kit.v: block/pipeline.py
	python3 block/pipeline.py --twin --out $@

# The flow's own make is not safe under -j, so each block runs it on one job
# and takes its threads from NUM_CORES. Clock tree synthesis would have to
# rewire dont_touch clock loads, so the placed database stands in for its
# result and the netlist carries the clock buffers. ORD-2011 in any log
# stops the build. $(1) is the block's folder, $(2) its flow configuration,
# $(3) its netlist.
define BLOCK_FLOW_RULES
$(1)/6_final.odb: $(3) $(2) $$(BLOCK_SOURCES)
	rm -rf $(1)/flow $(1)/6_final.*
	@mkdir -p $(1)
	@date +%s > $(1)/started
	$$(call block_flow,$(1),$(2)) place > $(1)/place.log 2>&1 || { tail -40 $(1)/place.log; exit 1; }
	$$(PY) -m block.flowlog $(1)/flow/logs/ihp-sg13g2/pipeline/base > $(1)/stages.txt \
	  || { cat $(1)/stages.txt; exit 1; }
	cp $(1)/flow/results/ihp-sg13g2/pipeline/base/3_place.odb $(1)/flow/results/ihp-sg13g2/pipeline/base/4_1_cts.odb
	cp $(1)/flow/results/ihp-sg13g2/pipeline/base/3_place.odb $(1)/flow/results/ihp-sg13g2/pipeline/base/4_cts.odb
	cp $(1)/flow/results/ihp-sg13g2/pipeline/base/3_place.sdc $(1)/flow/results/ihp-sg13g2/pipeline/base/4_cts.sdc
	$$(call block_flow,$(1),$(2)) do-route do-finish do-gds > $(1)/finish.log 2>&1 \
	  || { tail -40 $(1)/finish.log; exit 1; }
	$$(PY) -m block.flowlog $(1)/flow/logs/ihp-sg13g2/pipeline/base --expect $$(BLOCK_STAGES) > $(1)/stages.txt \
	  || { cat $(1)/stages.txt; exit 1; }
	@echo "---- $(1)"; cat $(1)/stages.txt
	@echo "$(1) flow wall time: $$$$(( $$$$(date +%s) - $$$$(cat $(1)/started) )) s"
	cp $$(addprefix $(1)/flow/results/ihp-sg13g2/pipeline/base/6_final.,gds v sdc spef) $(1)/
	cp $(1)/flow/results/ihp-sg13g2/pipeline/base/6_final.odb $$@

# The block's recipe copies the parasitics beside the database.
$(1)/6_final.spef: $(1)/6_final.odb
	@test -f $$@ || { echo "$$@ is missing after make block"; exit 1; }

# Shortest period at tt with the kit's and the Tiskew Liberty and the routed parasitics
$(1)/period.txt: $(1)/6_final.odb block/period.tcl
	PERIOD_LIBS="$$(PERIOD_KIT_LIB) lib/tiskew_tt.lib" \
	PERIOD_NETLIST=$(1)/6_final.v PERIOD_SPEF=$(1)/6_final.spef \
	PERIOD_SDC=$(1)/6_final.sdc sta -no_init -no_splash -exit block/period.tcl > $$@.tmp
	@grep -q '^period_ns ' $$@.tmp || { cat $$@.tmp; exit 1; }
	mv $$@.tmp $$@
	@echo "---- $(1) period"; grep -m 4 _ns $$@
endef

block_flow = env -u MAKEFLAGS -u MFLAGS make --no-print-directory -f $(FLOW_HOME)/Makefile \
             DESIGN_CONFIG=$(CURDIR)/$(2) WORK_HOME=$(CURDIR)/$(1)/flow

$(eval $(call BLOCK_FLOW_RULES,build/block,block/config.mk,block/pipeline.v))
$(eval $(call BLOCK_FLOW_RULES,build/block_kit,block/config_kit.mk,block/pipeline_kit.v))

block-period: build/block/period.txt build/block_kit/period.txt

# Both checks read the routed database through OpenROAD, since signoff's LVS
# does not judge buffered enables or swapped masters. OpenROAD links the
# reference against these LEFs, technology first.
BLOCK_CHECK_LEFS := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef \
                    $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef \
                    lef/tiskew_sites.lef $(CELLS:%=lef/%.lef)

block-checks: build/block/6_final.odb build/block_kit/6_final.odb
	@status=0; \
	  $(PY) -m block.checks enable-chain build/block/6_final.odb || status=1; \
	  $(PY) -m block.checks masters $(BLOCK_CHECK_LEFS:%=--lef %) \
	    --reference block/pipeline.v --top pipeline build/block/6_final.odb || status=1; \
	  $(PY) -m block.checks enable-chain build/block_kit/6_final.odb || status=1; \
	  $(PY) -m block.checks masters $(BLOCK_CHECK_LEFS:%=--lef %) \
	    --reference block/pipeline_kit.v --top pipeline build/block_kit/6_final.odb || status=1; \
	  exit $$status

# ---------------------------------------------------------------- block wake
# The routed block's header tree woken in ngspice, one job per corner, and
# the reduced parasitics at tt beside the full ones. The figures are printed
# each time, so that the build log carries them.
BLOCK_WAKE         := $(CORNERS:%=build/block/wake/%/figures.txt)
BLOCK_WAKE_REDUCED := build/block/wake/reduced/tt/figures.txt
BLOCK_WAKE_SOURCES := build/block/6_final.odb build/block/6_final.spef block/wake.py block/spice.py \
                      benches/wake.sp signoff/tiskew.limits.toml $(CELLS:%=build/extracted/%.spice) $(STAMP)

block-wake: $(BLOCK_WAKE) $(BLOCK_WAKE_REDUCED)
	@for corner in $(CORNERS); do echo "---- block wake $$corner"; cat build/block/wake/$$corner/figures.txt; done
	@echo "---- block wake tt, reduced parasitics"; cat $(BLOCK_WAKE_REDUCED)

$(BLOCK_WAKE): build/block/wake/%/figures.txt: $(BLOCK_WAKE_SOURCES)
	@mkdir -p build/block/wake
	$(PY) -m block.wake --corner $* --out build/block/wake > build/block/wake/$*.log 2>&1 \
	  || { cat build/block/wake/$*.log; exit 1; }

$(BLOCK_WAKE_REDUCED): $(BLOCK_WAKE_SOURCES)
	@mkdir -p build/block/wake/reduced
	$(PY) -m block.wake --corner tt --reduced --out build/block/wake/reduced > build/block/wake/reduced/tt.log 2>&1 \
	  || { cat build/block/wake/reduced/tt.log; exit 1; }

# ---------------------------------------------------------------- pipeline study
# The Tiskew block and its kit-cell twin on the true supply for sixteen
# cycles at tt, outside CI because each run simulates the whole routed block.
# The supply bench's single-cell peaks go into the peak's second figure.
STUDY_SOURCES := build/block/6_final.odb build/block/6_final.spef build/block/period.txt \
                 build/block_kit/6_final.odb build/block_kit/6_final.spef build/block_kit/period.txt \
                 block/study.py block/model.py block/energy.py block/spice.py benches/pipeline.sp \
                 build/datasheets/supply.txt $(CELLS:%=build/extracted/%.spice) \
                 $(KIT_CELLS:%=build/extracted/%.spice) $(STAMP)

study: build/study/report.txt
	@cat build/study/report.txt

build/study/report.txt: $(STUDY_SOURCES)
	@mkdir -p build/study
	$(PY) -m block.study --out build/study --supply build/datasheets/supply > build/study/run.log 2>&1 \
	  || { cat build/study/run.log; exit 1; }
	@test -f $@ || { cat build/study/run.log; exit 1; }

# ---------------------------------------------------------------- datasheets
# Each bench that the datasheets read runs into its own folder, which signoff
# sim empties first, so that make -j runs them side by side. signoff sim exits
# 1 while any row of the bench is unmet or not measured, as stage 2 rows are,
# so only a higher status stops here. The generator fails on any figure that
# it cannot read.
DATASHEET_BENCHES := skew trip header wake supply hold
DATASHEET_HOT     := supply header hold
DATASHEET_RUNS    := $(DATASHEET_BENCHES:%=build/datasheets/%.txt) $(DATASHEET_HOT:%=build/datasheets/%_hot.txt)
DATASHEET_IMAGES  := $(CELLS:%=build/datasheets/img/%.png)
DATASHEET_BENCH_SOURCES := $(wildcard benches/*_post.py) char/figures.py char/cells.py char/drive.py \
                           char/wake.py char/netlist.py char/logic.py $(GDS) $(CELLS:%=cells/%.spice) \
                           signoff/tiskew.toml signoff/tiskew.limits.toml
DATASHEET_SOURCES := char/datasheet.py char/liberty.py char/figures.py char/cells.py char/edges.py char/characterise.py \
                     char/logic.py char/netlist.py $(CELLS:%=cells/%.spice) $(CELLS:%=lef/%.lef) \
                     $(CORNERS:%=lib/tiskew_%.lib) $(KITREF_LIBS) signoff/tiskew.toml signoff/tiskew.limits.toml

datasheets: build/datasheets/index.rst

$(DATASHEET_BENCHES:%=build/datasheets/%.txt): build/datasheets/%.txt: benches/%.sp $(DATASHEET_BENCH_SOURCES)
	@mkdir -p build/datasheets
	signoff sim signoff/tiskew.toml $* --out build/datasheets/$* > $@.tmp 2>&1; \
	  status=$$?; test $$status -le 1 || { cat $@.tmp; exit $$status; }
	mv $@.tmp $@

# Leakage is highest on fast silicon when hot, which no shipped corner covers.
$(DATASHEET_HOT:%=build/datasheets/%_hot.txt): build/datasheets/%_hot.txt: benches/%.sp $(DATASHEET_BENCH_SOURCES)
	@mkdir -p build/datasheets
	signoff sim signoff/tiskew.toml $* --corner ff --at temp=125 --out build/datasheets/$*_hot > $@.tmp 2>&1; \
	  status=$$?; test $$status -le 1 || { cat $@.tmp; exit $$status; }
	mv $@.tmp $@

$(DATASHEET_IMAGES): build/datasheets/img/%.png: build/gds/%.gds layout/picture.py char/cells.py $(STAMP)
	@mkdir -p build/datasheets/img
	$(PY) -m layout.picture --cell $* --gds $< --out $@

# Writes every CELL.rst beside the index; doc/datasheets holds the committed copies.
build/datasheets/index.rst: $(DATASHEET_RUNS) $(DATASHEET_IMAGES) $(DATASHEET_SOURCES) $(STAMP)
	$(PY) -m char.datasheet --config signoff/tiskew.toml --runs build/datasheets \
	  --pictures build/datasheets/img --out build/datasheets

# ---------------------------------------------------------------- tests
# signoff exits 1 on FAIL and 2 on ERROR; a failed abutment or block check
# still lets signoff run, the kit reference runs after the library either
# way, and the pending list is printed either way.
test: all pytest
	@status=0; $(MAKE) --no-print-directory abutment || status=1; \
	  $(MAKE) --no-print-directory block-checks || status=1; \
	  signoff run signoff/tiskew.toml || status=$$?; \
	  signoff run signoff/kitref.toml || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

pytest: $(STAMP)
	$(PY) -m pytest -q

signoff:
	signoff run signoff/tiskew.toml

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
