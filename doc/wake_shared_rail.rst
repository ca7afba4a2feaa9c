.. ===========================================================================
.. wake_shared_rail.rst   header wake on a shared switched rail
.. ===========================================================================

Header wake on a shared switched rail
=====================================

1. Header model
---------------

The headers are not drawn yet, so this study uses the schematic models in benches/study_header_model.sp. They hold no layout parasitics and stand in for the cells only in studies. In both drives the switch is an array of PMOS fingers of 1.36 um with L = 0.13 um, with the source on TVDD and the drain on the switched VDD node. An inverter powered from TVDD drives the switch gate G from EN, and a second inverter powered from TVDD gives ENO from G, so ENO rises only after G has fallen.

study_hdr_1 has six fingers (8.16 um), and both of its inverters are sized like sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um). study_hdr_4 has 24 fingers (32.64 um). Its gate driver is a HI-skew inverter with an NMOS of 0.30 um and two PMOS fingers of 1.10 um, so G falls slowly and the switch turns on slowly, and its ENO inverter is sized like sg13g2_inv_1.

2. Testbench
------------

benches/study_wake_shared_rail.sp simulates eight independent cases in one transient run, covering two drives, two rail arrangements and two ways of driving EN. Each case holds eight headers of one drive and has its own ideal 1.2 V source, which feeds TVDD through 0.5 ohm and 1 nH. Every switched node carries 1 pF and 10 kohm to VSS. With separate nodes, each header feeds only its own node. With joined nodes, neighbouring nodes are also connected through 2 ohm, so the rail holds 8 pF and 1.25 kohm in all and behaves like VDD_SW in the block.

In the chain, the wake edge drives EN of the first header and each ENO drives the next EN. In the all-together case, the wake edge drives every EN. The wake edge is an ideal ramp from 0 V to 1.2 V in 50 ps, starting at 1 ns. The run lasts 15 ns with a maximum time step of 1 ps. The deck is run by ngspice in batch mode, with the kit's .spiceinit copied beside it and PDK=ihp-sg13g2 set.

Each figure is taken by a .meas line:

- The peak current is the largest current delivered by the case's ideal source, which is the current behind the package path.
- The voltage across the 1 nH inductor in millivolts equals the rate of change of the supply current in mA/ns, and its largest magnitude gives the largest dI/dt.
- The wake time runs from the 50% point of the wake edge to the last upward crossing of 1.14 V (95% of 1.2 V) by the lowest switched node.

3. Results
----------

Table 1 lists the figures printed by benches/study_wake_shared_rail.sp at tt (1.2 V, 25 C). The ratio is peak_chain_ma divided by peak_all_ma.

.. list-table:: Table 1. Wake figures at tt
   :header-rows: 1

   * - Header
     - Switched nodes
     - peak_chain_ma
     - peak_all_ma
     - Ratio
     - dI/dt max, chain (mA/ns)
     - dI/dt max, all (mA/ns)
     - Wake, chain (ns)
     - Wake, all (ns)
   * - hdr_1
     - separate
     - 10.72
     - 12.69
     - 0.845
     - 42.9
     - 200.3
     - 1.94
     - 1.28
   * - hdr_1
     - joined
     - 11.10
     - 12.69
     - 0.875
     - 43.1
     - 200.3
     - 1.61
     - 1.28
   * - hdr_4
     - separate
     - 4.19
     - 22.95
     - 0.183
     - 13.4
     - 112.1
     - 3.62
     - 0.83
   * - hdr_4
     - joined
     - 9.75
     - 22.95
     - 0.425
     - 15.8
     - 112.1
     - 1.80
     - 0.83

The all-together figures do not depend on the rail. Identical headers that switch together keep every node at the same voltage, so no current flows between the nodes.

4. Analysis
-----------

Joining the nodes raises the chain peak only when one header conducts for less time than the delay from one header to the next. The figures in this section are read from the waveforms of the same run at tt, unless a different rail resistance is named.

In the hdr_1 chain, the gates of successive headers fall 93 ps apart, while the first switched node takes 0.92 ns to rise from 10% to 90% of 1.2 V. The eight headers therefore largely conduct together even with separate nodes, and joining the nodes raises the chain peak by only 4%, from 10.72 mA to 11.10 mA.

In the hdr_4 chain, the HI-skew gate driver puts 0.40 ns between successive headers, and the first node rises from 10% to 90% in 0.43 ns, so with separate nodes about one header conducts at a time. With joined nodes, each header charges the whole 8 pF rail, which stays low for longer, and later headers turn on into it. At the joined chain's peak (2.28 ns), the gates of the first two headers are below 0.1 V, the third is at 0.41 V, and the rail lies between 0.70 V and 0.76 V. The chain peak rises from 4.19 mA to 9.75 mA, a factor of 2.3, and the ratio rises from 0.18 to 0.42. Because the early headers also charge the later nodes, the chain's wake time falls from 3.62 ns to 1.80 ns.

The rail resistance matters little. With 0.1 ohm and 10 ohm between neighbours in place of 2 ohm, the deck at tt gives a joined hdr_4 chain peak of 9.91 mA and 9.07 mA (ratio 0.432 and 0.395), and a joined hdr_1 chain peak of 11.10 mA and 11.11 mA.

The largest dI/dt is not always set by the inrush. For hdr_1 with every EN driven together, it occurs at 1.09 ns as the eight switches start to conduct, and TVDD dips to 1.00 V. For hdr_4 with every EN driven together, it occurs at 1.06 ns, before any switch conducts. The package inductance rings against the device capacitance on TVDD after the 50 ps wake edge, and TVDD swings between 1.09 V and 1.31 V. Once its switches conduct, from 1.29 ns, the supply current of hdr_4 rises at up to 70.5 mA/ns, so the HI-skew driver keeps its inrush well below the 200.3 mA/ns of hdr_1.

5. Consequences for the wake bench
----------------------------------

The case holds for hdr_4, with a factor of 2.3 rather than three, and does not hold to any useful degree for hdr_1, whose chain peak rises by 4%. Joined nodes are both the arrangement of the block and the harder case for the chain peak, so the wake bench should join the eight switched nodes through a rail resistance of a few ohms. Separate nodes understate the hdr_4 chain peak and ratio, and overstate the chain's wake time.

The ratio stays below 1 in every arrangement at tt (largest 0.875), so the limits on wake.hdr_1_peak_ratio and wake.hdr_4_peak_ratio are met with either rail on this model. Every wake time is below 4 ns, far inside the 50 ns stretch limit.

The all-together dI/dt of hdr_4 comes from ringing at the wake edge, not from the switches. The wake bench should therefore drive the wake edge through a defined driver and state the capacitance on TVDD, because the dI/dt figure depends on both.

The study covers a linear chain at tt on schematic models. The routed block's enable network is a tree, in which more than one header follows each ENO, and it is not covered here. The figures are to be repeated on the extracted headers at every corner.
