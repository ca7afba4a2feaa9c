# Pipeline block, stage 1

The block is the two-half-cycle pipeline of "Skewed CMOS: Noise-Immune High-Performance Low-Power Static Circuit Family", section 3 (Figs. 5 to 7), four lanes wide. It is built from kit latches, the stage 1 Tiskew cells and the two drive-4 inverters, powered through inserted tiskew_hdr_1 headers, and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform. `make block` builds it into build/block/, and signoff's routed check holds build/block/6_final.odb and build/block/6_final.gds to DRC and LVS.

## 1. Logic

Latch A (sg13g2_dllrq_1, transparent while CLK is low) feeds logic block 1, which evaluates while CLK is high. Latch B (sg13g2_dlhq_1, transparent while CLK is high) feeds logic block 2, which evaluates while CLK is low. Each logic block opens with a kit sg13g2_nand2_1 on its half-phase clock, whose output is held high while that clock is low, and goes on with the chain tiskew_nand2h_1, tiskew_nor2l_1, tiskew_nand2h_1, tiskew_invl_1, tiskew_invh_1. In block 2 the last two stages are the drive-4 tiskew_invl_4 and tiskew_invh_4, so that each Y port is driven by a drive-4 HI-skew inverter on its fast rising edge, and the drive-4 LO-skew inverter before it drives that inverter's larger input on its fast falling edge. Lane 0 of each block takes an AND-NOR in place of the NOR (instance aoi), whose inputs A1 and A2 are the same two stage 2 nets and whose B1 is the stage 2 net of the lane after next. It evaluates on a falling edge, as the NOR does. Block 1 uses tiskew_a21oil_1 and block 2 the collapsed tiskew_a21oilc_1, whose Y is undriven for A1 & !A2 & !B1. Y is precharged high, and in that state it holds the high level, which is also the value of the function, for the rest of the half cycle (the cell's datasheet, section 10, gives an upper bound on the hold time). Every gate of the chain flips the precharge level of the one before, so a HI-skew cell stands wherever the evaluating edge rises and a LO-skew cell wherever it falls. The two-input gates of each lane take their second input from the next lane, which ties the four lanes into one logic block.

block/pipeline.v is structural, with no synthesis, and is written by block/pipeline.py. The block has the following ports.

| Port | Direction | Use |
|---|---|---|
| CLK | input | clock; block 1 evaluates while it is high, block 2 while it is low |
| RST_N | input | clears latch A, active low |
| D[3:0] | input | lane inputs to latch A |
| Y[3:0] | output | outputs of block 2, valid at the end of the low phase |
| WAKE | input | header enable, high to power the block |
| VDD, VSS | supply | true supply and ground, on TopMetal2 |

The clock reaches the latches and the clocked NAND gates through two kit buffers (clk_buf_a for block 1, clk_buf_b for latch B) and the inverter clk_inv, which makes block 2's half-phase clock CLK_N. These are part of pipeline.v because clock tree synthesis cannot rewire clock loads that are dont_touch.

## 2. Floorplan and power

The die is 60.48 um square, and the core (45.12 um by 45.36 um) holds twelve CoreSite rows and six TiskewHdrSite row pairs. Every row cell sits on the switched rail VDD_SW. block/pdn.tcl declares the domain CORE with VDD as its power, VDD_SW as its switched power and tiskew_hdr_1 as its switch, and draws the grid in the following table.

| Layer | Nets | Width | Pitch | Connects to |
|---|---|---|---|---|
| Metal1 | VDD_SW, VSS | 0.44 um | row rails | row cells |
| TopMetal1 | VSS, VDD | 2.20 um | 22.56 um | VSS rails; VDD to each header's Metal2 TVDD pin |
| TopMetal2 | VSS, VDD | 2.00 um | 22.68 um | TopMetal1, block pins |

pdngen inserts a header wherever a switched rail crosses a VDD strap on TopMetal1, so the two VDD straps and six switched rails give twelve headers. Each header takes VDD on its TVDD plate through a via stack from the strap and drives its rail from its VDD pin. VDD_SW has no strap and no pin, so the switched supply cannot be joined to the true supply from outside the block. The header's TVDD plate was widened for this grid (doc/design_review.rst, section 5), because pdngen places the via stack only where the whole strap lies over the pin.

## 3. Wake chain

pdngen joins the headers in a DAISY network from WAKE. The headers form one column under each VDD strap. Each header's ENO drives the header above it in its column, and the bottom header of the first column also starts the second column, so the network is a tree of two chains. The enable-chain check (`python -m block.checks enable-chain build/block/6_final.odb`) reads the routed database through OpenROAD's Python odb. It printed the tree below from the database built from the sources of commit f5d97fd, which is the tree that the routed netlist of the run in section 6 gave.

| Header | EN from | Depth |
|---|---|---|
| PSW_ROW_12_0 | WAKE | 1 |
| PSW_ROW_12_1, PSW_ROW_13_0 | PSW_ROW_12_0 | 2 |
| PSW_ROW_13_1 | PSW_ROW_12_1 | 3 |
| PSW_ROW_14_0 | PSW_ROW_13_0 | 3 |
| PSW_ROW_14_1 | PSW_ROW_13_1 | 4 |
| PSW_ROW_15_0 | PSW_ROW_14_0 | 4 |
| PSW_ROW_15_1 | PSW_ROW_14_1 | 5 |
| PSW_ROW_16_0 | PSW_ROW_15_0 | 5 |
| PSW_ROW_16_1 | PSW_ROW_15_1 | 6 |
| PSW_ROW_17_0 | PSW_ROW_16_0 | 6 |
| PSW_ROW_17_1 | PSW_ROW_16_1 | 7 |

The longest chain is seven headers, so the enable passes six ENO stages and reaches the deepest header about 0.54 ns after WAKE rises at tt (Wake of the routed block, section 4). The wake bench's figures for eight headers on one rail are in doc/wake_shared_rail.rst, section 6.

The enable path must stay on the true supply, because a buffer on VDD_SW has no supply while the block is off. The block sets DONT_BUFFER_PORTS = 1, and WAKE and every EN and ENO net are dont_touch once pdngen has joined them (block/enable_dont_touch.tcl). The enable-chain check fails unless every header's EN comes from WAKE or from another header's ENO with no other cell between, and every header is reached from WAKE.

## 4. Protection of the netlist

block/dont_touch.tcl runs before the floorplan. It joins every instance's supply pins first, because global_connect skips dont_touch instances, and then marks every instance and every signal net of pipeline.v dont_touch (WAKE waits for pdngen). Repair can thus neither swap a Tiskew cell for a kit cell of the same function nor buffer the chain. The masters check (`python -m block.checks masters --lef LEF ... --reference block/pipeline.v --top pipeline build/block/6_final.odb`) fails unless every instance of pipeline.v is present with its master and connections and every signal port sits on its net, and it allows no extra cell on a signal net other than the headers. OpenROAD reads both sides: the routed database through its Python odb, and pipeline.v through `read_verilog` and `link_design` against the platform's and the project's LEF. A pin, port or net counts as a supply by its LEF USE (POWER or GROUND), and a supply pin is left out of the comparison only where its net carries nothing but supplies. `make test` runs both checks before `signoff run`.

## 5. Cells and timing

The routed block holds the cells in the following table, counted on build/block/6_final.odb of the block built with the drive-4 inverters (`make block`, the same flow and seed as the run in section 6).

| Master | Count | Use |
|---|---|---|
| tiskew_nand2h_1 | 16 | chain |
| tiskew_nor2l_1 | 6 | chain |
| tiskew_a21oil_1 | 1 | block 1 chain, lane 0 |
| tiskew_a21oilc_1 | 1 | block 2 chain, lane 0 |
| tiskew_invl_1 | 4 | block 1 chain |
| tiskew_invh_1 | 4 | block 1 chain, drives latch B |
| tiskew_invl_4 | 4 | block 2 chain, drives tiskew_invh_4 |
| tiskew_invh_4 | 4 | block 2 chain, drives the Y ports |
| tiskew_hdr_1 | 12 | inserted headers |
| sg13g2_nand2_1 | 8 | clocked opening gates |
| sg13g2_dllrq_1 | 4 | latch A |
| sg13g2_dlhq_1 | 4 | latch B |
| sg13g2_buf_2 | 2 | clock buffers |
| sg13g2_inv_1 | 1 | CLK_N |
| sg13g2_decap_8, sg13g2_decap_4 | 30, 28 | filler on VDD_SW |
| sg13g2_fill_2, sg13g2_fill_1 | 31, 33 | filler |

The shortest clock period without a setup violation at tt is 1.637 ns (`make block-period`, block/period.tcl in OpenSTA with the kit's typical Liberty, lib/tiskew_tt.lib and the routed parasitics, bisected to 0.3 ps, 1.6371 ns on the block of the table above). The limiting path now runs through tiskew_a21oilc_1 in lane 0 of block 2, whose fall through the A1-A2 NMOS stack takes 71 ps where the NOR's took 41 ps. It was 1.5408 ns with NOR gates in every lane (commit 44c2053), 1.553 ns with drive-1 inverters at block 2's outputs (1.5533 ns in the clean-clone .ci/run of commit e15627a), and 1.554 ns with the Liberty views of commit f5d97fd, whose second input edges started from the state that the first one left (doc/design_review.rst, D16). The limiting path leaves on the falling clock edge through clk_buf_b and clk_inv, evaluates block 2 and ends at Y with the SDC's 0.3 ns output delay and 0.05 ns uncertainty, so half the period must hold 0.47 ns of evaluation and 0.35 ns of margin. block/pipeline.sdc states the inputs and outputs at 0.3 ns from CLK, as from and to kit flip-flops on the same clock. The flow reported no hold violation and no slew, capacitance or fanout violation at the 2 ns period of the SDC.

## 6. Flow

`make block` runs the flow in build/block/flow with block/config.mk and copies the final database, GDS, netlist, SDC and parasitics to build/block/. The Tiskew LEF, GDS and Liberty go in through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and the header site through ADDITIONAL_SITES. The flow uses OR_SEED = 7 and NUM_CORES from `nproc`. block/flowlog.py stops the build when any log holds ORD-2011 (a LEF master without a Liberty cell), once after placement and once at the end, and prints each stage's time. The flow's own `make lvs` is not used.

`make block` also builds the kit-cell twin of the pipeline study (doc/pipeline.rst) into build/block_kit/ with block/config_kit.mk, which includes block/config.mk and takes block/pipeline_kit.v as its netlist. block/pipeline.py writes that netlist with every Tiskew logic cell replaced by the kit cell of its function and drive, and `make test` runs the enable-chain and masters checks on both blocks. The twin takes sg13g2_a21oi_1 for both AND-NOR gates, and its shortest period at tt is 1.7594 ns (build/block_kit/period.txt).

No metal fill is drawn, and the kit's density rules were not run on the block, because signoff's routed check leaves density out. Metal fill is left to the chip that holds the block. Clock tree synthesis is not run. Every clock load is dont_touch, and the flow's clock_tree_synthesis stopped with ODB-0370 when it tried to disconnect them, so the placed database stands in for its result, and pipeline.v carries the clock buffers instead.

The stage times below are from .ci/run on a clean clone of commit 86c6358, 2026-12-20, on an 8-core machine, where the block ran beside the three characterisation corners. The flow's own make spends the rest of the wall time between stages, so the block took 161 s in all, within the 282 s of the whole build step.

| Stage | Time (s) |
|---|---|
| synthesis (netlist read) | 1.3 |
| floorplan, PDN and header insertion | 2.7 |
| placement | 30.7 |
| global route | 8.1 |
| detailed route | 12.2 |
| fill, GDS merge and reports | 8.2 |
| total | 63.1 |
