.. ===========================================================================
.. pipeline.rst   supply current of the pipeline block and its kit twin
.. ===========================================================================

Pipeline supply study
=====================

1. Blocks
---------

The study compares the stage 1 pipeline block with a twin in which every Tiskew logic cell is replaced by the kit cell of its function and drive. The pipeline is the two-half-cycle pipeline of "Skewed CMOS: Noise-Immune High-Performance Low-Power Static Circuit Family", section 3, four lanes wide. block/pipeline.py writes the twin as block/pipeline_kit.v with the same instance names and connections, and the mapping below.

.. list-table:: Table 1. Cells of the Tiskew block and of the twin
   :header-rows: 1

   * - Tiskew block
     - Twin
   * - tiskew_nand2h_1
     - sg13g2_nand2_1
   * - tiskew_nor2l_1
     - sg13g2_nor2_1
   * - tiskew_invh_1, tiskew_invl_1
     - sg13g2_inv_1
   * - tiskew_invh_4, tiskew_invl_4
     - sg13g2_inv_4
   * - tiskew_a21oil_1, tiskew_a21oilc_1
     - sg13g2_a21oi_1

Everything else is the same in both. Lane 0 of each logic block holds an AND-NOR gate in its third stage (block/README.md), tiskew_a21oil_1 in block 1 and the collapsed tiskew_a21oilc_1 in block 2. The latches, the clocked opening NAND gates and the clock buffers are kit cells, and both blocks go through the same OpenROAD-flow-scripts run (block/config_kit.mk includes block/config.mk and changes only the netlist), with the same 60.48 um square die, the same PDN with twelve inserted tiskew_hdr_1 headers and OR_SEED = 7. ``make`` builds the twin into build/block_kit beside the Tiskew block, and ``make test`` holds it to block/pipeline_kit.v with the masters check and to the enable-chain check.

Table 2 gives the instances of both routed blocks, as the study printed them from the routed databases. The logic area counts every instance other than the fillers and the headers.

.. list-table:: Table 2. Routed blocks
   :header-rows: 1

   * - Figure
     - Tiskew block
     - Twin
   * - Instances
     - 193
     - 199
   * - Logic area (um2)
     - 636.9
     - 629.6
   * - sg13g2_decap_8, sg13g2_decap_4 on VDD_SW
     - 30, 28
     - 29, 31
   * - sg13g2_fill_2, sg13g2_fill_1
     - 31, 33
     - 26, 42

The placer filled the two blocks differently, so the twin carries 1% more decoupling cells on VDD_SW (356 against 352 decap sites).

2. Shortest periods
-------------------

block/period.tcl bisects the clock period of each routed block in OpenSTA at tt with the kit's typical Liberty, lib/tiskew_tt.lib and the routed parasitics. In both blocks the limiting path leaves on the falling clock edge through clk_buf_b and clk_inv, evaluates logic block 2 and ends at a Y port with 0.3 ns of output delay and 0.05 ns of uncertainty.

.. list-table:: Table 3. Shortest clock period at tt
   :header-rows: 1

   * - Block
     - Period (ns)
     - Arrival at Y after the falling edge (ns)
   * - Tiskew
     - 1.6371
     - 0.468
   * - Twin
     - 1.7594
     - 0.529

The Tiskew block thus runs at 0.930 of the twin's period. The common period of the study is the twin's, 1.7594 ns. Both limiting paths pass through the AND-NOR gate of lane 0 in block 2.

3. Testbench
------------

benches/pipeline.sp runs one routed block at tt (1.2 V, 25 C) in ngspice, one thread a run. block/study.py writes the block with block/spice.py from its routed database and SPEF, with full parasitics, the headers' enable chain as routed and WAKE high from the start, so the headers are on. Tiskew cells and the kit cells that have an extracted netlist in build/extracted (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_inv_4) enter as extracted, in both blocks. The latches, buffers and fillers enter as the kit's schematic netlists. The true supply is an ideal 1.2 V source behind 0.5 ohm and 1 nH, the package path of the wake bench.

The lane inputs of each cycle are four bits of Python's random.Random with the seed 20261220, which the deck states. Every input is a ramp with 96.6 ps from 20% to 80%, D changes 0.3 ns after each rising clock edge and each Y carries 5 fF. One warm-up cycle is followed by the 16 measured cycles, which run from a rising clock edge to the rising edge 16 periods later. The supply figures are taken over those 16 cycles with a time step of at most 1 ps and Gear integration.

.. list-table:: Table 4. Figures of each run
   :header-rows: 1

   * - Figure
     - Definition
   * - peak_ma
     - largest current from the ideal source
   * - didt_ma_ns
     - largest magnitude of the voltage across the 1 nH, as the rate of change of that current
   * - charge_pc
     - charge from the ideal source over the 16 cycles, divided by 16
   * - mean_ma
     - mean current from the ideal source

block/model.py holds a zero-delay model of the block's Verilog netlist, which OpenROAD reads, with each cell's function and latch from the Liberty. Each run reads the outputs of both latch ranks and every Y once a cycle, just before the clock edge that ends their hold, and compares them with the model over the same sequence. A sample must lie within 20% of the model's rail, and a run with any other sample fails and is not quoted. Over this sequence Y is high in 15 of the 16 measured cycles (every lane alike), and every chain evaluates and precharges in those cycles.

4. Results
----------

Table 5 gives the figures printed by ``make study`` (``python -m block.study --out build/study --supply build/datasheets/supply``) in the work tree at commit b5add02 on 2026-12-20. doc/pipeline_study.txt holds its report. Every run gave the outputs of the model. The ratio is the Tiskew block's figure over the twin's.

.. list-table:: Table 5. Supply figures at tt, 16 cycles
   :header-rows: 1

   * - Figure
     - Tiskew at 1.6371 ns
     - Tiskew at 1.7594 ns
     - Twin at 1.7594 ns
     - Ratio at 1.7594 ns
     - Ratio, each at its own period
   * - peak_ma
     - 1.768
     - 1.781
     - 1.917
     - 0.929
     - 0.922
   * - didt_ma_ns
     - 20.88
     - 21.04
     - 17.73
     - 1.187
     - 1.177
   * - charge_pc
     - 0.8170
     - 0.8172
     - 0.9279
     - 0.881
     - 0.880
   * - mean_ma
     - 0.4991
     - 0.4645
     - 0.5275
     - 0.881
     - 0.946

In every run the current peaks about 0.4 ns after a falling clock edge, as logic block 2 ends its evaluation in the drive-4 inverters while logic block 1 precharges, and the largest dI/dt comes 56 ps to 80 ps later. The Tiskew block peaks 417 ps after the falling edge and the twin 451 ps after it.

The same study on the block of commit 1e0dba8, whose lanes all had NOR gates, gave periods of 1.5408 ns and 1.6677 ns and, at the twin's period, ratios of 0.955 for the peak, 1.263 for dI/dt and 0.899 for the charge per cycle (``make study`` in a clean clone of that commit).

5. Second figures
-----------------

The charge per cycle is set beside an estimate from the Liberty (block/energy.py). Over the model's toggles in the 16 cycles it adds C V for every rising net driven by a cell, with C the net's SPEF capacitance, the Liberty capacitance of the pins on it and the 5 fF on Y, and the internal energy of every output toggle and of every input pin that has one, divided by VDD. Every table is read at the 96.6 ps reference slew and the net's load, from the kit's typical Liberty and lib/tiskew_tt.lib. The peak is set beside the supply bench's single-cell peak at tt (build/datasheets/supply, four sg13g2_inv_1 loads on an ideal supply) times the number of lanes of one stage that switch on the same edge, the largest such product in the 16 cycles. The clock buffers and the latches have no supply bench figure, so they are left out of that estimate. The charge must lie within 0.7 to 1.4 of its estimate and the peak within 0.6 to 1.6, so that a factor of 2 either way fails.

.. list-table:: Table 6. Measured over estimated
   :header-rows: 1

   * - Run
     - Charge estimate (pC)
     - Charge ratio
     - Peak estimate (mA)
     - Stage of the estimate
     - Peak ratio
   * - Tiskew at 1.6371 ns
     - 0.7769
     - 1.052
     - 1.484
     - four tiskew_invh_4 at Y, rising
     - 1.191
   * - Tiskew at 1.7594 ns
     - 0.7769
     - 1.052
     - 1.484
     - four tiskew_invh_4 at Y, rising
     - 1.200
   * - Twin at 1.7594 ns
     - 0.8839
     - 1.050
     - 1.644
     - four sg13g2_inv_4 before Y, rising
     - 1.166

All six figures lie within their bands. The estimated charge splits about evenly between the nets' C V (0.380 pC in the Tiskew block, 0.432 pC in the twin) and the internal energies (0.397 pC and 0.452 pC). tiskew_a21oilc_1's Liberty gives no internal energy for its three-state enables, and the estimate counts such toggles apart. None of the 1482 output toggles of the 16 cycles was one, because whenever A2 enables the output, A1 or B1 changes in the same step of the zero-delay model.

6. Beside the paper
-------------------

Table 1 of "Skewed CMOS: Noise-Immune High-Performance Low-Power Static Circuit Family", section 6, compares a skewed-logic 16 by 16 bit multiplier with a Domino one in a 0.25 um process at 2.5 V, at the 1.39 ns clock of both. It is given here for comparison only, because its reference is Domino logic, where this study's twin is static kit logic.

.. list-table:: Table 7. The paper's multiplier, skewed logic over Domino
   :header-rows: 1

   * - Figure
     - Domino
     - Skewed logic
     - Ratio
   * - Clock cycle (ns)
     - 1.39
     - 1.39
     - 1.00
   * - Total power (mW)
     - 252.5
     - 241.8
     - 0.958
   * - Logic peak current (mA)
     - 194
     - 154
     - 0.794
   * - Clock peak current (mA)
     - 584
     - 383
     - 0.656

7. Where the Tiskew block draws less and where it draws more
------------------------------------------------------------

The Tiskew block draws less charge from the supply than the twin. At the common period it takes 0.88 of the twin's charge per cycle, and at its own shorter period its mean current is 0.95 of the twin's while it runs 7% faster. Its peak current is 0.929 of the twin's at the common period.

It draws more sharply. Its largest rate of change of supply current is 1.19 times the twin's at the common period (21.0 against 17.7 mA/ns). The single-cell figures do not account for this, since tiskew_invh_4 and sg13g2_inv_4 change their supply current at 19.5 and 19.3 mA/ns on the supply bench at tt. The Tiskew chain evaluates block 2 in 0.06 ns less (Table 3), so its stages draw closer together in time, which is the likely cause. The study has not separated the contributions of the stages. signoff/pending lists the excess as a miss.

8. Running the study
--------------------

``make study`` builds what it needs and runs the three runs side by side, one ngspice thread each. It is not part of ``make test``, because each run simulates the whole routed block for about 31 ns, and the three took 20 min 44 s of wall time together in the run of section 4, with a .ci/run beside them on the 8-core machine (12 min 49 s alone, for the block of commit 1e0dba8). The twin's flow runs in ``make``. In the clean-clone .ci/run of commit 1e0dba8 it took 103.7 s of stage time and 264 s of wall time beside the Tiskew block's flow and the characterisation, and the whole .ci/run took 864 s (build 431 s, test 372 s). In the clean-clone .ci/run of commit 6770c45, which ran beside the study of section 4, it took 159.1 s of stage time and 390 s of wall time, and the whole .ci/run 1538 s.
