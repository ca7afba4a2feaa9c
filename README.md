# Tiskew

Tiskew is an add-on cell library for the IHP SG13G2 process. It holds skewed static CMOS gates and double-height header switches that sit in the rows of sg13g2_stdcell, abut its cells and are routed by OpenROAD. A HI-skew cell (suffix h, declared skew 0.25) favours the rising output, and a LO-skew cell (suffix l, declared skew 4) favours the falling output, as in "Skewed CMOS: Noise-Immune High-Performance Low-Power Static Circuit Family", section 2.

## 1. Getting started

Two commands are needed on a fresh machine, from the project's root.

| Command | Effect |
|---|---|
| `make` | installs a Python virtual environment (.venv) with lclayout, klayout, liberty-parser, pytest and pytest-xdist from PyPI, then builds every view of every cell, the kit reference Liberty files, the routed pipeline block of section 6 and the datasheets of section 7 into build/ |
| `make test` | runs the unit tests with pytest on every core, the header abutment check of section 5 and the block checks of section 6, then `signoff run signoff/tiskew.toml` and `signoff run signoff/kitref.toml` on what was just built, and prints signoff/pending |

`make -j` runs one job per cell, each in its own folder under build/. .ci/run installs what it needs and calls `make test`, printing the time of each step.

## 2. Tools

The following tools must be on the machine. The kit is expected at $PDK_ROOT/ihp-sg13g2.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, abutment, LEF, model and specification checks |
| ngspice | sizing runs, characterisation and benches |
| KLayout, Magic, Netgen | called by signoff |
| OpenROAD-flow-scripts with OpenROAD, OpenSTA and Yosys | the routed block; the flow is expected at $FLOW_HOME (default /opt/orfs/flow) |
| Python 3.11 with venv | the project's generators and tests |

Only the verdict SIGNOFF PASS, which is the last line of `signoff run`, means that the library is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds every cell, row, view and fault of the plan that is not built or not met yet. No release is cut while signoff/pending holds a row.

## 3. Layout

| Folder | Contents |
|---|---|
| rules/ | rule table generated from the kit's KLayout DRC deck, and its generator |
| tech/ | lclayout technology file generated from the rule table, and its generator |
| cells/ | transistor netlists with their declared skew, placement files, generators.md |
| layout/ | template pass, fallback generator, lclayout runner, header generator, LEF writer, datasheet pictures |
| char/ | netlist reader, characteriser, Liberty and Verilog writers, datasheet generator, cell table of the benches, drive, edge and wake figures |
| benches/ | signoff benches (skew, trip, edges, wake, header, supply) with their post scripts, and design studies |
| lef/ | committed LEF views (`make views` copies them from build/lef) |
| lib/ | committed Liberty views of the tt, ss and ff corners |
| verilog/ | committed cell models with specify delays from lib/tiskew_tt.lib |
| block/ | pipeline netlist and its generator, flow configuration, PDN and dont_touch scripts, block checks, datasheet |
| signoff/ | sign-off configurations of the library (tiskew.toml) and of the kit reference (kitref.toml), locked limits, pending list |
| doc/ | datasheets (generated), design review table and studies |
| tests/ | pytest tests, own inputs in tests/cases, planted faults in tests/faults |

Single-height cells are drawn on the kit's CoreSite (0.48 um by 3.78 um). The header tiskew_hdr_1 is drawn by layout/header.py on its own site, TiskewHdrSite (0.48 um by 7.56 um, lef/tiskew_sites.lef), over a row pair whose lower row is R0 and upper row MX. It switches the middle VDD rail from the true supply TVDD, a Metal2 pin inside the cell, while EN is high, and passes EN on to ENO for the daisy chain. Layouts are built into build/gds and never committed. The Liberty views are characterised on the extracted netlists, one ngspice session per corner in build/char/CORNER, and `make views` copies the built LEF, Liberty and Verilog views over the committed ones.

### 3.1 Formats and their readers

The project reads the field's formats with the readers that the field maintains, as the following table shows. The last column names the project's own code where a file is still parsed or written by it.

| Format | Files | Read by | Written by |
|---|---|---|---|
| Liberty | lib/, the kit's Liberty | liberty-parser, through the table helpers of char/liberty.py | char/liberty.py |
| LEF | lef/, the platform's LEF | KLayout (klayout.db) for the cell size in char/liberty.py, OpenROAD in the flow and the block checks | layout/lef_writer.py |
| GDS | build/gds, the kit's GDS | KLayout (klayout.db) | layout/ through klayout.db, and lclayout |
| routed block | build/block/6_final.odb | OpenROAD's Python odb (`openroad -python`, block/read_odb.py) | OpenROAD-flow-scripts |
| structural Verilog | block/pipeline.v | OpenROAD (`read_verilog` and `link_design`, in block/read_odb.py) | block/pipeline.py |
| cell models | verilog/ | signoff | char/verilog.py |
| DRC reports | build/abutment/*.lyrdb | KLayout (klayout.rdb) | the kit's KLayout deck |
| SPICE netlists | cells/, build/extracted/ | char/netlist.py | cells/ by hand, `signoff extract` |
| DRC deck | the kit's KLayout deck and its JSON values | rules/gen_sg13g2_rules.py | the kit |
| ngspice results | build/char/, benches, the runs of `signoff sim` in build/datasheets/ | char/characterise.py, char/figures.py | the project's decks |
| flow logs | build/block/flow/logs/ | block/flowlog.py | OpenROAD-flow-scripts |
| parasitics (SPEF) | build/block/6_final.spef | block/spice.py | OpenROAD (OpenRCX) in the flow |

The Liberty, LEF and cell Verilog views are written by the project, because each one carries the project's own measurements or drawn geometry in the kit's form: the kit's Liberty units, templates and attribute order, the kit's LEF pin and antenna statements, and the kit's Verilog primitives with specify delays. signoff's rebuilt check compares each committed view with the one just built, so the writers must give the same text on every run.

Five formats are still parsed by the project. char/netlist.py reads the cell netlists, because the skew is declared on a comment line (`* skew 4`) that a SPICE reader drops, and the same reader takes the device lines of the extracted netlists. KLayout's SPICE reader (klayout.db.Netlist) could take the device lines, and that change has not been made. rules/gen_sg13g2_rules.py reads the kit's rule values from the JSON file beside the deck with Python's json module and the rule names from the deck's output() calls, for which no reader of the Ruby deck exists. The ngspice decks print `name = value` lines of the project's own form, and the flow logs are plain text. block/spice.py reads the routed block's SPEF itself (the header's units, *NAME_MAP, and *D_NET with *CONN, *CAP and *RES), because no maintained Python reader of SPEF is installed.

## 4. Liberty views

A session sources one circuit for each arc fixture in turn, so every transient carries one fixture and one input edge. Each transient starts from the operating point of its input level and stops once the input ramp is over and the output is within 0.1% of its rail, or at the settling allowance (1.5 ns and 80 ns per pF of load) if that comes first. The corner stops with an error if an output ends more than 1% from its rail. The step is at most 5 ps and a twentieth of the input ramp. Each corner prints its fixtures, transients, wall time and seconds per fixture at one grid point, which .ci/run's log shows.

The internal energy tables hold the energy drawn from VDD during an output edge, less leakage, and rise_power also leaves out the load's C V^2. A fall_power value can therefore be negative, as in tiskew_invh_1, whose fall_power in lib/tiskew_tt.lib is -0.000353573 pJ (about -0.35 fJ) at input slew 0.0966 ns and load 0.0234 pF, because the rising input returns gate charge to VDD through the overlap and channel capacitance of the PMOS on its VDD side while the output is still high.

A header's gate driver and ENO inverter run from TVDD, and its VDD pin is the switch's output. The header is characterised with TVDD and VDD both held at the corner's supply, so its energy tables and leakage states count the charge drawn from both. As in every cell, a leakage state also counts the power drawn through an input held high. A header declares no skew, so its ENO max_capacitance is the load at which the slower of the two ENO edges reaches the grid's largest slew at ss. The header cells carry dont_use and dont_touch, because a cell whose function is ENO = EN looks like a buffer to design and timing repair.

## 5. Header abutment

`make abutment` checks a header beside kit cells where signoff's abutment check cannot. That check places the header only in R0 and MY, and the kit deck joins TVDD to the neighbours' VDD through the switch channel, so it applies NW.b where NW.b1 is meant. The check therefore makes the runs in the table below, and any marker, failed run or unreadable report fails it.

| Run | Header orientations | Kit cells |
|---|---|---|
| front, back and extra, as in signoff's drc check | MX, R180 | sg13g2_fill_1, sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_dlhq_1 |
| wells, NW.b1 measured with klayout.db | R0, MX, MY, R180 | every kit cell of CoreSite height, beside, above and below the header |

## 6. Pipeline block

block/ holds the stage 1 pipeline, which places and routes the four logic cells beside kit latches and inserts tiskew_hdr_1 headers in a daisy chain from WAKE. Its datasheet is block/README.md. signoff's routed check holds the block to DRC and LVS, and two project checks read its routed netlist, because neither can be seen by DRC or LVS.

| Command | Check |
|---|---|
| `python -m block.checks enable-chain build/block/6_final.odb` | every header's EN comes from WAKE or another header's ENO, with no other cell between |
| `python -m block.checks masters --lef LEF ... --reference block/pipeline.v --top pipeline build/block/6_final.odb` | every instance of pipeline.v keeps its master and connections |

Both checks read the routed database through OpenROAD's Python odb, in one `openroad -python` run of block/read_odb.py each. The masters check also links pipeline.v in OpenROAD against the LEF files given with `--lef`, the technology LEF first and lef/tiskew_sites.lef ahead of the header. A database that OpenROAD cannot read, a crash or a missing input stops a check with exit 2. `make block-checks` runs both with the platform's and the project's LEF, and `make block-period` finds the shortest clock period without a setup violation at tt. `make block-wake` (part of `make`) writes the routed block as a SPICE netlist with its SPEF parasitics (block/spice.py) and wakes its real header tree in ngspice at tt, ss and ff, through the DAISY tree and with every EN driven together, behind the wake bench's package path (block/wake.py). signoff runs the same wake as the bench block_wake, and doc/wake.rst is the study of its figures.

`make block` also routes the kit-cell twin of the block into build/block_kit, and `make block-checks` and `make block-period` run on both. `make study` (not part of `make` or `make test`, because its three runs take about 13 minutes on 8 cores) clocks both routed blocks in ngspice at tt for 16 cycles of one fixed input sequence behind the package path (benches/pipeline.sp, block/study.py), compares their latch and Y outputs with a zero-delay model of each netlist (block/model.py), sets the charge per cycle beside an estimate from the Liberty energies (block/energy.py), and writes build/study/report.txt. doc/pipeline.rst is the study, and doc/pipeline_study.txt the report that its figures come from.

## 7. Datasheets and the kit reference

Every cell has a one-page datasheet in doc/datasheets/, written by char/datasheet.py, and doc/datasheets/index.rst gives each cell's area, fast-edge delay and fast-edge peak supply current as ratios to its nearest kit cell. A logic cell's figures stand beside those of the kit cell in two columns: the kit's shipped Liberty files, and the kit cell extracted and characterised by the project's own characteriser, which is the comparison on equal terms. The header's page gives its on-resistance, leakage, wake time and wake peaks, because the kit has no switch cell. `make datasheets` (part of `make`) runs the benches that the pages read with `signoff sim` into build/datasheets/BENCH, with the leakage benches also at ff, 1.32 V and 125 C, draws each cell and its kit cell with KLayout into build/datasheets/img, and writes the pages into build/datasheets. signoff's rebuilt check holds the committed pages equal to the built ones, and no picture is committed.

The supply bench (benches/supply.sp) drives each logic cell and its nearest kit cell at the reference slew of 96.6 ps, each loaded by four extracted sg13g2_inv_1 inputs and fed by its own VDD source. On each output edge it prints the peak current drawn from VDD, its peak rate of change and the charge drawn over the edge, taken on a 1 ps step, and it prints the leakage in every input state. Its rows in signoff/tiskew.toml are stretch rows without a limit, because the specification sets none for a logic cell's supply current, so the bench runs inside `signoff run` at every corner and gates nothing.

The kit column from the project's characteriser is signed off by its own configuration, signoff/kitref.toml, of kind models, which includes the locked signoff/kitref.limits.toml. `make kitref` extracts the kit cells from that configuration into build/kitref/extracted and characterises them at tt, ss and ff into build/kitref/kitref_CORNER.lib, with their schematics from the kit's CDL and their functions from the kit's typical Liberty. The kit-cell tables use the following grid, which adds points to the kit's own seven slews and seven loads so that signoff's probe between grid points stays within 5% of ngspice (doc/design_review.rst, D17).

| Axis | Points |
|---|---|
| input slew (ns) | 0.0186, 0.055, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load (pF) | 0.001, 0.004, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

