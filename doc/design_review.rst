=============================
Tiskew design review findings
=============================

1. Findings of the first review
===============================

The findings below come from the design review of the first plan, held before any design work. The table gives each failing case, its severity, the fix that the design now carries and the test or run that covers it. Where the covering part is not built yet, the stage that builds it is named, and signoff/pending holds the part.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stage 1 block opened with tiskew_ntpinv_1 and inserted tiskew_hdr_4, both stage 2 cells, so it could not be linked or routed at stage 1.
     - high
     - The stage 1 block uses a kit sg13g2_nand2_1 as the clocked opening gate and tiskew_hdr_1 as the switch cell, chosen by a flow variable.
     - signoff routed check on the stage 1 block (stage 1, not built yet)
   * - 2
     - The a21oi_swap fault re-characterised the swapped cell, whose never-switching arcs stopped the corner session, so the fault crashed instead of failing logic.
     - high
     - A fault's build regenerates only the patched cell's GDS, so the committed Liberty and Verilog stand.
     - signoff faults check with a21oi_swap (stage 2, not built yet) and the same build rule for the stage 1 faults
   * - 3
     - HI-skew and NTP sizes could not reach the declared skew, because narrow NMOS carry more current per micron and lclayout cannot contact a device under 0.30 um.
     - medium
     - Every device is at least 0.30 um wide, sizes come from ngspice, and HI-skew cells widen the fast network with fingers or lengthen the slow channel.
     - tests/test_netlists.py on every netlist (built), and the skew rows on extracted netlists (stage 1 characterisation)
   * - 4
     - A header that is a netlist instance gets no true supply from pdngen, so routed LVS fails.
     - medium
     - Netlist headers are placed and fixed before pdngen under a true-supply strap, and the PDN script connects that strap down to Metal2.
     - signoff routed LVS on the stage 2 block (not built yet)
   * - 5
     - Placement buffers the WAKE port with a kit buffer on the switched supply, so the block can never wake while DRC and LVS still pass.
     - high
     - DONT_BUFFER_PORTS = 1, dont_touch on WAKE and every EN and ENO net, and a project check that every EN is driven by WAKE or another header's ENO.
     - the enable-chain check with a spliced-buffer test case (stage 1 block, not built yet)
   * - 6
     - The platform reads ADDITIONAL_LIBS only in synthesis, which the block skips, so OpenROAD times the block without Tiskew cells.
     - low
     - The Liberty goes in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and ORD-2011 in the flow log stops the build.
     - the block build in CI (stage 1 block, not built yet)
   * - 7
     - The undriven output of tiskew_a21oilc_1 settles mid-rail, so three-state arcs starting from the operating point never cross 50%.
     - medium
     - Enable arcs start with the output held at the opposite rail and released at the input's 50% point, and the datasheet states the hold time.
     - characteriser unit tests and the signoff arcs check on the cell (stage 2, not built yet)
   * - 8
     - CI took about 70 minutes on a 2-core machine.
     - high
     - A 5 ps step, faults that rebuild one GDS, a bisection noise search, and a budget stated for 2 cores.
     - the step times that .ci/run prints on every run (built)

2. Cases from the second review
===============================

A second reading of the plan raised five cases. Each was tested by the shortest simulation that could show it, where one existed, and every case held at least in part. None of the parts concerned is built yet, so each fix is written into the pending row of its part in signoff/pending, where it stays until that part is built with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Shortest run and result
     - Fix, for the part when it is built
   * - R1
     - The noise bench puts gates of one skew class in every position, which is the least sensitive arrangement. In the chain a LO-skew victim drives a HI-skew affected gate against falling noise, and the NTP inverter with CLK high is hurt by a rising disturbance on a low A.
     - Coupling noise along the skewed chain, section 3 (benches/study_noise_direction.sp, tt, schematic). The chain fails at 30 fF against 51 fF for falling noise and at 44 fF against 74 fF for rising noise with the first tiskew_invh_1, and at 32 fF against 51 fF and 35 fF against 67 fF with the redrawn one.
     - The skewed fall case uses a LO-skew victim, a HI-skew affected gate and a LO-skew succeeding gate, and the rise case the mirror. The NTP case also runs a rising aggressor on a low A and reports the worse.
   * - R2
     - Design and timing repair may swap a Tiskew cell for a kit cell of the same function, or buffer the chain, and DRC and LVS of the final block still pass. A header whose function is ENO = EN looks like a buffer.
     - No simulation shows this, and the block is not built.
     - Every logic instance and chain net of block/pipeline.v is dont_touch, a project check compares the final masters and connections with pipeline.v, and the header Liberty carries dont_use and dont_touch.
   * - R3
     - The wake bench gives each header its own 1 pF node, while in the block all headers feed VDD_SW, so several headers conduct at once and the peak is understated.
     - Header wake on a shared switched rail, section 3 (benches/study_wake_shared_rail.sp, tt, schematic header models). Joining the nodes raises the chain peak of the drive-4 header from 4.19 mA to 9.75 mA and that of the drive-1 header from 10.72 mA to 11.10 mA. Every ratio stays below 1.
     - The wake bench joins the eight switched nodes through the rail resistance, keeping 8 pF and the total leakage load, and the rows and datasheet peak come from that circuit.
   * - R4
     - No corner covers fast silicon at 125 C and 1.32 V, where leakage is highest, so header sleep current and the hold time of the undriven tiskew_a21oilc_1 output are understated.
     - Leakage at fast process and high temperature, section 3 (benches/study_leakage_corners.sp, schematic). Fast-hot leakage is 37 to 42 times the worst planned corner for the header model and a kit-size inverter.
     - A project run at ff, 1.32 V and 125 C gives header off-state leakage, cell leakage and the undriven output's hold time, and the datasheets state these worst values.
   * - R5
     - The plan allows exactly one poly-to-Metal1 contact on each header switch gate, only so that the hdr_gate_contact fault opens it. One open contact on a die would float the gate.
     - No simulation is needed, because the rule weakens the design for a fault.
     - The switch gate node carries redundant contacts, and the hdr_gate_contact patch removes all of them, so LVS still sees an open.

3. Findings from the first cells
================================

Drawing and characterising the two inverters showed the departures from the plan given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D1
     - The plan's finger limits of 1.08 um (NMOS) and 1.36 um (PMOS) cannot be drawn, because pSD.i and pSD.j keep every gate 0.30 um from the pSD edges. The usable limits are 0.96 um and 1.24 um.
     - The limits are computed once from the template and the rule table, and both the fallback generator and the netlist test use them (tests/test_netlists.py).
   * - D2
     - lclayout finishes both inverters cleanly, but on a 0.96 um gate pitch, so its cells are 0.48 um to 0.96 um wider than those of the fallback generator.
     - Both inverters are drawn by the fallback generator, and `make` still builds the lclayout versions for comparison (cells/generators.md).
   * - D3
     - A 5 ps transient step puts invh_1's output transition at the smallest slew and load 6.1% off a 1 ps run at ss, outside the 5% bound.
     - The step is also held to a twentieth of the input ramp (tests/test_step.py, at the smallest, the second and the largest slew of every arc).
   * - D4
     - At ff, with the largest input slew and the smallest load, the fast edge's output transition is not shorter than the slow edge's (invh_1 221.3 ps against 214.2 ps, invl_1 217.9 ps against 217.4 ps). The delay tables hold at every point.
     - No fix yet. It is a listed miss in signoff/pending and in tests/test_liberty.py.

4. Findings from the two-input cells
====================================

Drawing and characterising tiskew_nand2h_1 and tiskew_nor2l_1 showed the departures from the plan given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D5
     - The plan names lclayout as the generator of both cells. lclayout finishes both cleanly, but at 2.88 um, against 1.92 um from the fallback generator and for the kit cells.
     - Both cells are drawn by the fallback generator, which now takes multi-input cells (cells/generators.md, tests/test_fallback.py).
   * - D6
     - lclayout 0.0.18 does not route the two-input cells identically on every run, even with a fixed placement, so the plan's claim that a committed placement makes a rebuild identical holds only for the inverters.
     - No fix, because the lclayout cells are built for comparison only and none is signed off. cells/generators.md records it.
   * - D7
     - Each two-input cell has a contacted output slot between its gates in one row, so its gates are 0.51 um apart (Cnt.a plus twice Cnt.f plus the gate length) rather than on the kit's 0.48 um pitch, and its output track runs over one gate, which adds a little output-to-input coupling.
     - The cells still fit 1.92 um. The coupling is in the extracted netlists, so the characterised tables and the benches include it.
   * - D8
     - The transition miss of D4 also appears on one arc of each two-input cell at ff (slews 1.263 ns and 2.5074 ns) and on tiskew_nand2h_1's B arc at tt (slew 2.5074 ns), all at the smallest load. The delay tables hold at every point.
     - No fix yet. The listed miss in signoff/pending and tests/test_liberty.py names every case.

5. Findings from the header
===========================

Drawing tiskew_hdr_1 and inserting it in the routed block showed the departures from the plan given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D9
     - The plan keeps the header's NWell 1.56 um inside its left and right edges, taking NW.b1 (1.8 um) less the 0.24 um by which a kit cell's NWell reaches past its edge. The kit's NWell reaches into the header's own area, so the two must be added, and several kit cells reach 0.30 um (sg13g2_slgcp_1, sg13g2_dlhq_1), so the header's NWell must stay 2.10 um inside its edges. signoff's drc and abutment checks cannot see this, because the kit deck joins source and drain through the channel and so takes the header's TVDD well and the neighbours' VDD wells as one net (NW.b, 0.62 um). A header drawn with the plan's 1.56 um passed both checks.
     - The generator takes the margin from NW.b1 and the kit's largest NWell reach, which a test measures on the kit's GDS (tests/test_header.py). `make abutment` measures NW.b1 against every kit row cell beside the header, and signoff/pending holds the 'tool:' row.
   * - D10
     - The two inverter PMOS of 1.12 um sit beside the switch on its shared source column, one below and one above the middle rail, so each switch finger must be at least as long as both of them and the poly space between their gates (2.78 um). The switch is therefore three fingers of 2.78 um (8.34 um) rather than the 8.16 um of the schematic study.
     - The generator refuses a shorter finger (tests/test_header.py). The on-resistance and leakage rows are taken on the drawn 8.34 um switch.
   * - D11
     - The middle VDD rail parts the header's two VSS rails on Metal1, and only the row's grid joins them. The extraction with "rc" parasitics then reached the ENO inverter's NMOS source only through about 4.7 kohm of substrate, which put the tt EN to ENO fall delay at 331 ps in the Liberty tables, against 176 ps once the rails are joined.
     - A Metal2 strap in the right margin joins both VSS rails inside the cell, with its Via1 cuts half of V1.b from the cell edge, so that stacked headers clear each other in signoff's abutment check (tests/test_header.py).
   * - D12
     - The TVDD plate on Metal2 ran from x = 2.96 um to 4.24 um (1.28 um). pdngen places an inserted header so that the site positions inside its TVDD pin lie under the true-supply strap, leftmost first, and its TopMetal1 via stack (TopVia1 of 0.42 um with 0.61 um of TopMetal1 enclosure) needs at least 1.64 um of pin under the strap. With the 1.28 um plate, pdngen reported PDN-0110 ("No via inserted between Metal2 and TopMetal1") and left TVDD open on every header, and PSM-0069 then reported the open grid, so routed LVS would fail. The severity is high, because no header in the block would reach the true supply.
     - The plate runs from x = 2.16 um, one Metal2 track (PLATE_CLEARANCE, 0.50 um) clear of the EN and ENO strips at 1.40 um to 1.66 um, to 5.56 um, M2.e (0.24 um) from the VSS strap at 5.80 um. Its 3.40 um hold the 2.2 um strap of block/pdn.tcl with one 0.48 um site to spare on either side, so the strap lies wholly over the pin at any placement. A test holds the drawn pin to that width and clearance, with the strap width read from block/pdn.tcl (tests/test_header.py), and signoff's routed check holds the block to DRC and LVS.

6. Findings from the routed block
=================================

Building the stage 1 block (block/README.md) showed the departures from the plan given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D13
     - Clock tree synthesis stopped with ODB-0370 when it tried to disconnect clk_inv, a dont_touch instance of pipeline.v. Every clock load of the block is a dont_touch latch or clocked NAND gate, so no clock tree can be built without giving up the protection of finding 10. The severity is high, because the flow could not finish.
     - The clock tree step is replaced by a copy of the placed database, and pipeline.v carries two kit buffers and the CLK_N inverter, which keep every clock net within the Liberty's fanout of 8. The flow reported no setup, hold, slew, capacitance or fanout violation (block/README.md, section 5), and the masters check holds the clock instances to pipeline.v.
   * - D14
     - pdngen stopped with ODB-0373 when it joined WAKE to the first header, because the floorplan script had already marked every signal net of pipeline.v dont_touch. The severity is high, because no header could be inserted.
     - WAKE is left out of the first dont_touch pass, and a script after pdngen marks WAKE, every EN and ENO net and every inserted header dont_touch. The enable-chain check reads the result (tests/test_block_checks.py and `make block-checks`).
   * - D15
     - With one strap layer, pdngen also drew TopMetal1 straps and pins for the switched net VDD_SW, and the two VDD straps were joined only through the headers, so the flow's power check failed with PSM-0069 on the second strap. The severity is medium, because a pin on the switched net invites a connection that defeats the switch.
     - TopMetal1 and TopMetal2 straps carry only VDD and VSS, and the block's pins are on TopMetal2. The switched net has no strap and no pin, so it cannot be joined to the true supply from outside the block. The flow's power check passes in every `make block` run, and signoff's routed LVS holds the connections.

7. Findings of the third review
===============================

The plan was turned toward the supply current that the user's block draws and read once more as a whole. The table gives each failing case, its severity, the fix that the plan now carries and the test or run that covers it, with the stage that builds the part where it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The header's NWell was kept 1.56 um inside its edge while a neighbour's NWell reaches 0.24 um to 0.30 um into the header's area, so the two NWells of different nets stood 1.32 um apart, under NW.b1 (1.8 um).
     - high
     - The NWell stays at least 2.10 um inside the left and right edges, with the reach taken as the largest over every kit and Tiskew cell of CoreSite height (D9).
     - `make abutment` beside every kit row cell, and signoff's routed check on the stage 1 block (built)
   * - 17
     - `make test` never ran the kit reference configuration, and on the kit's own load grid the arcs check's probe between the first two loads misses ngspice by 13% to 17% for sg13g2_inv_1, so the configuration could not pass.
     - medium
     - `make test` runs signoff/kitref.toml whole, and the kit-cell tables carry extra load points near 4 fF and 12 fF beside the kit's seven.
     - `signoff run signoff/kitref.toml` in CI, whose reference, arcs and liberty checks pass (built, with the extra slew of D17)
   * - 18
     - The budget scaled the characteriser's cost by cells, while each transient carried every fixture with the step of the fastest and the end time of the slowest, so its cost grew with the product of the fixtures and their duration.
     - medium
     - Each transient carries one fixture and one input edge and stops once that fixture has settled (section 8), and pytest reads the build instead of rebuilding it.
     - the characteriser's cost line for each corner in the CI log, and tests/test_characterise.py for the end times (built)
   * - 19
     - The pipeline study ran each block at the other's shortest period, so the slower block captured wrong data and its peak current described a broken circuit.
     - medium
     - Both blocks run at the longer of the two shortest periods and each at its own, and every run's outputs are compared with a model of the netlist.
     - the pipeline study's output check (stage 1 pipeline study, not built yet)
   * - 20
     - Two statements of the plan allowed a HI-skew PMOS wider than the kit cell's and named lclayout for the drive-4 inverters, whose 0.96 um column pitch cannot fit 2.88 um.
     - low
     - The statements are gone, and the cell table names the narrower of the two generators.
     - the netlist test of the HI-skew PMOS limit in tests/test_netlists.py and the redrawn tiskew_invh_1 (built), and cells/generators.md

8. Findings from the characteriser rework
=========================================

Giving each fixture its own transients showed the departure from the earlier tables given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D16
     - The second input edge of a fixture used to start from the state that the first window left after its fixed settling allowance. The node between two stacked devices had then not reached its operating point, so the delay through the stack depended on how long the first window lasted. On tiskew_nor2l_1's A arc at tt, slew 0.0966 ns and 1 fF, cell_rise was 73.20 ps with the allowance of the earlier characteriser, 74.19 ps with a thousand times that allowance, and 74.75 ps from the operating point.
     - Each window now starts from the operating point of its input level, so no table depends on an allowance. The Liberty views were regenerated. Entries that moved by more than 1% are the cell_rise and rise_transition of tiskew_nor2l_1 at the smallest loads (at most 2.1%), rise_power of both two-input cells (at most 2.4%), the fall_capacitance of tiskew_nor2l_1's A at tt (1.1%), and fall_power entries near zero, where a change of a few hundredths of a femtojoule exceeds 1%. signoff's liberty and arcs checks pass on the regenerated views.

9. Findings from the datasheets
===============================

Building the supply bench, the kit reference and the datasheets showed the departures from the plan given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D17
     - The plan adds loads near 4 fF and 12 fF to the kit-cell tables. With them, signoff's probe between grid points still missed ngspice on sg13g2_nand2_1's B arc at tt (rise slew, 57.6 ps and 8 fF, 6.3% against 5%), because the delay and slew bend along the slew axis between 18.6 ps and 96.6 ps. A dense characterisation of the three kit cells at every corner, run once while choosing the point and not kept, put up to 15 midpoint probes a corner in that interval over 5%, by up to 8%, whatever the loads.
     - The kit-cell tables carry one more input slew, 55 ps, which kept every midpoint of that characterisation within 0.71 of the allowance. signoff's reference, arcs and liberty checks pass on signoff/kitref.toml. The Tiskew tables keep the kit's seven by seven grid.
   * - D18
     - tiskew_invh_1 draws 1.43 times sg13g2_inv_1's peak VDD current on its rising edge at tt (258.1 uA against 181.0 uA) and 3.1 times its peak rate of change (10.6 against 3.4 mA/ns) on the supply bench, because its pull-up is two PMOS fingers of 1.11 um against the kit's one of 1.12 um. This is the design that section 2 of the plan forbids.
     - tiskew_invh_1 is redrawn with one PMOS of 1.12 um over a stack of two 0.30 um NMOS, and draws 0.985 of sg13g2_inv_1's rising peak on the supply bench at tt (178.3 uA against 181.0 uA). tests/test_netlists.py holds every HI-skew PMOS network to its kit cell's width, with the old fingers as a failing case. tiskew_nand2h_1 (1.16 um a device against 1.12 um) still fails that test and is a listed miss (signoff/pending, plan:review:hi_skew_pmos_width).
   * - D19
     - tiskew_invh_4, tiskew_invl_4 and the kit reference sg13g2_inv_4 are characterised on the drive-1 grid, whose loads end at 0.3 pF. Their slow edges stay inside the grid's largest slew at 0.3 pF, so their max_capacitance is the grid's end, where sg13g2_inv_4's shipped Liberty gives 1.2 pF on the kit's drive-4 grid (loads of 1 fF and then 93.6 fF to 1.2 pF). That grid also has no point at the reference load of 23.4 fF.
     - No fix yet. A tool holds the drive-4 cells to 0.3 pF, which is safe but a quarter of the kit cell's range. The datasheets' kit Liberty column says none for sg13g2_inv_4, and the listed miss plan:miss:drive4_grid holds the change to per-cell grids.


10. Findings from the AND-NOR cells
===================================

Characterising tiskew_a21oil_1 and tiskew_a21oilc_1 and running signoff's models checks on them showed the departures from the plan given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Fix and coverage
   * - D20
     - The plan releases the opposite-rail hold of every enable arc at the input's 50% point. tiskew_a21oilc_1's A1-A2 NMOS stack conducts well before mid-swing, so the hold fought the driver, and the A2 enable at ss, 1263 ps and 1 fF came out 14.8% slower than signoff's arcs check, which lets go before the input moves.
     - The characteriser lets go of the hold as the input starts to move (RELEASE_SHARE = 0 in char/characterise.py), as signoff does. tests/test_characterise.py holds the deck text and an ngspice probe of the release.
   * - D21
     - The delay of an enable out of the undriven state depends on how long the output was held before the edge, because the A1-A2 stack node charges through the A1 NMOS from the held output. From the settled hold the node starts at 0.91 V and the A2 enable at ss, 1263 ps and 1 fF takes 189.0 ps in ngspice, and after holds of 1 ns to 5.6 ns it takes 178.8 ps to 182.3 ps. signoff's arcs check holds for a time that it sets from the slew and reads 179.3 ps, 5.4% off the table.
     - No fix. The table keeps the settled start, which gives the slower edge, and tests/test_three_state.py holds it to an ngspice run from that start. The two arcs items stand in signoff/pending with a reason starting 'tool:'. signoff does not simulate three_state_disable tables at all, and the same test holds the A2 disable at the reference point to a run of its own.
   * - D22
     - The hold testbench releases Y with A1 high; in use A1 rises from 000, joining Y to the discharged stack node, so Y droops sooner.
     - The datasheet gives the From VDD column as an upper bound and no lowest clock frequency.
