.. ===========================================================================
.. wake.rst   wake of the routed block's header tree
.. ===========================================================================

Wake of the routed block
========================

1. Header tree
--------------

The stage 1 pipeline block (block/README.md) is powered through twelve tiskew_hdr_1 headers, which pdngen inserted where the six switched rails cross the two VDD straps. It joined them in a DAISY tree from WAKE, two columns of six headers in which each ENO drives the header above, and the bottom header of the first column also starts the second. The deepest header is seven headers from WAKE. block/README.md, section 3, lists the tree header by header, and the number of headers at each depth is given below.

.. list-table:: Table 1. Headers at each depth of the routed tree
   :header-rows: 1

   * - Depth
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Headers
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     - 1

The study runs the block in two modes. In the chain mode every EN is wired as routed. In the all-together mode WAKE drives every header's EN, as the wake bench's second case does.

2. Switched rail
----------------

Every row cell sits on VDD_SW, which the headers drive from their VDD pins. The SPEF of the routed block carries no power net, so VDD_SW is one node in the netlist, with no wire resistance between headers and no wire capacitance of its own. The rail's capacitance is that of the cells on it and of the signal wires that they charge.

The rail's capacitance is taken from a charge run. With WAKE low, so that every header is off, a source ramps VDD_SW from 0 V to VDD in 1 ns, and the charge that it delivers, less the leakage after the ramp, is divided by VDD. The headers' TVDD side stays on the steady VDD and is not counted. The table below gives the rail capacitance printed by ``make block-wake`` (``python -m block.wake --corner CORNER --out build/block/wake``, full parasitics) on 2026-12-20, on the block of build/block/6_final.odb with AND-NOR gates in lane 0 (block/README.md), built from the sources of the commit that added them. The figures of the block of commit 80c1a86, whose lanes all had NOR gates, were within 5% of these.

.. list-table:: Table 2. Switched rail capacitance
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rail_pf
     - 1.646
     - 1.567
     - 1.760
   * - decap cells, one at a time (pF)
     - 1.181
     - 1.101
     - 1.291
   * - every cell, one at a time (pF)
     - 1.570
     - 1.484
     - 1.690

The block carries 30 sg13g2_decap_8 and 28 sg13g2_decap_4 on VDD_SW, which hold about three quarters of the rail. The rows of single cells come from tests/test_block_wake.py, which charges one instance of each master from its own source in the same way, with its inputs low and its outputs open, and multiplies by the master's count in the netlist. The rail is thus 0.14 pF a header, where the wake bench gives each header 1 pF.

3. Bench
--------

block/wake.py writes the block's netlist in each mode with block/spice.py from build/block/6_final.odb and build/block/6_final.spef and runs it in ngspice with the kit's models and .spiceinit, one thread a deck. The corner's process, temperature and VDD come from signoff/tiskew.limits.toml. The package path and the wake driver are read from benches/wake.sp, so both benches use the same ones. The supply and inputs of the run are listed below.

.. list-table:: Table 3. Supply and inputs of the block wake run
   :header-rows: 1

   * - Node
     - Drive
   * - VDD
     - ideal source at the corner's VDD, through 0.5 ohm and 1 nH
   * - WAKE
     - ramp with 96.6 ps from 20% to 80%, starting at 1 ns, behind 500 ohm
   * - CLK, RST_N, D_0 to D_3
     - held at 0 V
   * - Y_0 to Y_3
     - open
   * - VDD_SW
     - probed only, held at 0 V for the operating point and then released

With WAKE low, the leakage of the twelve off headers would hold the rail part way up at the operating point, so VDD_SW is held at 0 V there and let go when the run starts. The run lasts 6 ns with a maximum step of 1 ps. The peak current is the largest current delivered by the ideal source, and the largest dI/dt is the largest voltage across the package inductor divided by its inductance. The wake time runs from the 50% point of WAKE behind the driver to the last upward crossing of 95% of the VDD node behind the package. A run whose rail ends below 95% of VDD, or whose figures are not all printed, fails. At every corner VDD_SW ended the run above 99.99% of VDD.

signoff runs the same command as the bench block_wake of signoff/tiskew.toml at every corner, with signoff's own extracted tiskew_hdr_1 in place of the build's, and prints the figures of section 4 in stretch rows without limits. On the block of commit 80c1a86, ``signoff sim signoff/tiskew.toml block_wake`` printed the figures that ``make block-wake`` gave unchanged, in 131 s for the three corners.

4. Figures
----------

The table below lists the figures printed by ``make block-wake`` on 2026-12-20, the same runs as in section 2, at tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C). Each ratio is the chain figure divided by the all-together figure.

.. list-table:: Table 4. Block wake figures, full parasitics
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - peak_chain_ma
     - 6.076
     - 3.434
     - 10.50
   * - peak_all_ma
     - 13.36
     - 7.968
     - 20.49
   * - peak_ratio
     - 0.4549
     - 0.4309
     - 0.5122
   * - didt_chain_ma_ns
     - 60.74
     - 22.18
     - 116.9
   * - didt_all_ma_ns
     - 202.6
     - 99.48
     - 319.3
   * - didt_ratio
     - 0.2997
     - 0.2229
     - 0.3663
   * - wake_chain_ns
     - 0.5680
     - 0.8338
     - 0.4099
   * - wake_all_ns
     - 0.2928
     - 0.3822
     - 0.2447
   * - wake_ratio
     - 1.940
     - 2.182
     - 1.676

The wake bench's figures for eight tiskew_hdr_1 on its 8 pF rail are listed below for comparison. They were printed by ``signoff sim signoff/tiskew.toml wake`` into build/datasheets/wake for the datasheets of the same build.

.. list-table:: Table 5. Wake bench figures, eight headers on 8 pF
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - wake.hdr_1_peak_chain_ma
     - 11.29
     - 6.528
     - 18.77
   * - wake.hdr_1_peak_all_ma
     - 12.70
     - 7.325
     - 21.11
   * - wake.hdr_1_peak_ratio
     - 0.8888
     - 0.8911
     - 0.8893
   * - wake.hdr_1_didt_chain_ma_ns
     - 50.98
     - 17.05
     - 91.11
   * - wake.hdr_1_didt_all_ma_ns
     - 188.6
     - 86.61
     - 302.5
   * - wake.hdr_1_wake_ns
     - 1.643
     - 2.737
     - 1.041
   * - wake.hdr_1_wake_all_ns
     - 1.349
     - 2.264
     - 0.8455

The block's peak ratio lies between 0.43 and 0.52, well below 1 at every corner, where the bench gives 0.89. The difference is the rail. On the bench each header charges 1 pF, and the enable runs down the chain while the rail is still charging, so most headers end up conducting together. In the block each header has 0.14 pF. The chain's wake takes 0.58 ns at tt, about the 0.54 ns that the enable takes to reach the deepest header (six stages of the wake bench's 90 ps from EN to ENO), so the rail charges while the tree is still turning its headers on, and the chain's current is spread over that time. The same small rail lets the block wake 2.5 to 3.2 times sooner than the bench in the chain, and 3.4 to 5.8 times sooner with every EN together. Its all-together peak and dI/dt lie within 16% of the bench's, although it holds twelve headers on a fifth of the bench's capacitance.

5. Second figures
-----------------

tests/test_block_wake.py holds each kind of figure against a second figure that does not come from the block's run. Its bands exclude both half and twice the second figure. The comparisons are listed below.

.. list-table:: Table 6. Block figures against second figures
   :header-rows: 1

   * - Figure
     - Second figure
     - tt
     - ss
     - ff
     - Band
   * - rail_pf
     - every cell charged alone, times its count
     - 1.049
     - 1.056
     - 1.042
     - 0.75 to 1.33
   * - wake_all_ns
     - half the wake ramp, one EN to ENO stage and three time constants
     - 1.073
     - 1.062
     - 1.123
     - 0.75 to 1.33
   * - peak_all_ma
     - the wake bench's all-together peak times 12/8
     - 0.701
     - 0.725
     - 0.647
     - 0.6 to 1.6

The rail's single-cell sum leaves out the signal wires and the inputs that the block's own logic holds high, and the block's rail lies 4% to 6% above it. The wake time's time constant is the rail capacitance times the header bench's on-resistance (build/datasheets/header) over twelve plus the 0.5 ohm of the package. With three time constants and one EN to ENO stage alone, the block's wake time was 1.37 to 1.78 times the estimate. EN reaches the headers as the wake driver's 161 ps ramp, so the estimate takes the switches to conduct fully only once that ramp has finished, half a ramp after its 50% point, which brings it to within 14% of the block. The block's all-together peak is 0.65 to 0.73 of the bench's peak scaled to twelve headers. Two things differ. Each header of the block charges a seventh of the bench's capacitance, and twelve headers share the package path where the bench has eight. The study did not separate them.

6. Reduced parasitics
---------------------

block/spice.py can also write each signal net as its total capacitance on one node (``--reduced``). ``make block-wake`` runs that form at tt into build/block/wake/reduced, and the test requires every figure to move by less than 2%. The changes are listed below.

.. list-table:: Table 7. Reduced against full parasitics at tt
   :header-rows: 1

   * - Figure
     - Full
     - Reduced
     - Change (%)
   * - peak_chain_ma
     - 6.076
     - 6.090
     - 0.22
   * - peak_all_ma
     - 13.36
     - 13.39
     - 0.21
   * - didt_chain_ma_ns
     - 60.74
     - 60.92
     - 0.30
   * - didt_all_ma_ns
     - 202.6
     - 203.4
     - 0.39
   * - wake_chain_ns
     - 0.5680
     - 0.5675
     - -0.09
   * - wake_all_ns
     - 0.2928
     - 0.2936
     - 0.26
   * - rail_pf
     - 1.646
     - 1.651
     - 0.28

The reduced form moves no figure by more than 0.4%, so the study of section 7 uses it. It runs hardly faster. In the runs of Table 4 each corner took 183 s to 194 s of wall time and the reduced run 188 s, with the three decks of a run side by side, the four runs together and other jobs on the 8-core machine.

7. Consequences for tiskew_hdr_4
--------------------------------

A project row holds wake.hdr_4_peak_ratio to at most 0.5 on the wake bench, and tiskew_hdr_4 is meant to reach it by a slow turn-on (doc/wake_shared_rail.rst, section 5). The block study estimates how slow a turn-on the routed tree needs. Each run below uses a copy of the reduced netlist in which every header is replaced by a copy of the extracted tiskew_hdr_1 with a resistor between its gate driver NMOS and the switch gate, so that only the gate's fall is slowed. The gate fall is the time from 90% to 10% of VDD on the gate of PSW_ROW_12_0, the header that WAKE drives, in the chain run. The runs were made with ``python -m block.wake --corner CORNER --reduced --gate-ohms R --out build/block/wake/study/rR`` on 2026-12-20, on the block of commit 80c1a86, before the AND-NOR gates. The resistance of 1 ohm stands for the cell as drawn.

.. list-table:: Table 8. Peak ratio against the header's gate fall
   :header-rows: 1

   * - Added resistance (ohm)
     - Gate fall, tt (ns)
     - peak_ratio, tt
     - Gate fall, ss (ns)
     - peak_ratio, ss
     - Gate fall, ff (ns)
     - peak_ratio, ff
   * - 1
     - 0.071
     - 0.4584
     - 0.096
     - 0.4341
     - 0.062
     - 0.5249
   * - 1000
     - 0.092
     - 0.4733
     - 0.112
     - 0.4484
     - 0.089
     - 0.5291
   * - 3000
     - 0.146
     - 0.4925
     - 0.156
     - 0.4708
     - 0.147
     - 0.5229
   * - 10000
     - 0.385
     - 0.5220
     - 0.380
     - 0.5076
     - 0.415
     - 0.5423
   * - 30000
     - 1.511
     - 0.5488
     - not run
     - not run
     - 1.496
     - 0.5577

Slowing the gate's fall lowers both peaks, and beyond about 0.15 ns it raises their ratio at every corner. At tt the all-together peak falls from 13.55 mA to 4.24 mA between the first and last rows, and the chain peak only from 6.21 mA to 2.33 mA. The drawn header already gives 0.458 at tt and 0.434 at ss, and the ratio passes 0.5 at about 0.21 ns of gate fall at tt and 0.33 ns at ss, found by linear interpolation between the rows of 3000 ohm and 10000 ohm. At ff no gate fall from 0.06 ns to 1.5 ns brings the ratio to 0.5. It stays between 0.52 and 0.56, lowest near 0.15 ns.

On the routed tree, a slow turn-on therefore does not bring the ratio to 0.5. At tt and ss the drawn header's own gate fall already gives less than 0.5, and a header whose gate falls in more than about 0.21 ns at tt or 0.33 ns at ss gives more. At ff the ratio stays above 0.5 for every gate fall tried, so on a rail of 0.14 pF a header it is set by the tree's stagger against the rail's charge time rather than by the header's turn-on. The block's ratio is below 1 at every corner, and no specification row binds it. For tiskew_hdr_4, the slow turn-on that its wake bench row needs on 2 pF a header would raise the ratio of a block like this one, whose rail is fourteen times smaller a header. The study slows tiskew_hdr_1, whose three switch fingers are a quarter of the twelve planned for tiskew_hdr_4, and a stronger switch charges the rail sooner, so the figures are to be taken again on the stage 2 block once tiskew_hdr_4 is drawn.
