.. ===========================================================================
.. tiskew_a21oilc_1.rst   datasheet of tiskew_a21oilc_1, written by char/datasheet.py
.. ===========================================================================

tiskew_a21oilc_1
================

tiskew_a21oilc_1 is a LO-skew AND-NOR gate of drive 1. Its declared skew is 4, so its falling output is the fast edge and its rising output the slow edge. It leaves Y undriven while A1 is high and A2 and B1 are low, as section 1 describes. Its nearest kit cell is sg13g2_a21oi_1, whose figures stand beside its own. The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted holds sg13g2_a21oi_1 extracted and characterised like the Tiskew cells, which is the comparison on equal terms.

1. Function
-----------

The output is Y = !((A1&A2)|B1), except that nothing drives Y while A1 is high and A2 and B1 are low, which the Liberty files state as the three_state condition A1&!A2&!B1. Y then floats and holds its last level by the charge on the net, for the time that the Hold time section gives. Z marks that state in the truth table, which follows.

.. list-table:: Table 1. Truth table
   :header-rows: 1

   * - A1
     - A2
     - B1
     - Y
   * - 0
     - 0
     - 0
     - 1
   * - 0
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 1
   * - 0
     - 1
     - 1
     - 0
   * - 1
     - 0
     - 0
     - Z
   * - 1
     - 0
     - 1
     - 0
   * - 1
     - 1
     - 0
     - 0
   * - 1
     - 1
     - 1
     - 0

2. Pins
-------

The pins are listed below with the capacitance of each input and the max_capacitance of the output, both in fF from the tt Liberty files. The capacitance of Y is taken with its driver off while A1 is high and A2 and B1 are low. sg13g2_a21oi_1 always drives its output, so it has no such figure. VDD and VSS are the supply and ground pins on the rails of the kit's CoreSite.

.. list-table:: Table 2. Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Figure
     - Tiskew (fF)
     - Kit Liberty (fF)
     - Kit extracted (fF)
   * - A1
     - input
     - capacitance
     - 2.401
     - 3.014
     - 3.120
   * - A2
     - input
     - capacitance
     - 1.457
     - 3.049
     - 2.993
   * - B1
     - input
     - capacitance
     - 2.393
     - 2.878
     - 3.246
   * - Y
     - output
     - max_capacitance
     - 66.59
     - 300.0
     - 194.3
   * - Y
     - output
     - capacitance, driver off
     - 3.201
     - none
     - none

3. Area
-------

The area is the size of the LEF abstract, as placed in the row.

.. list-table:: Table 3. Area
   :header-rows: 1

   * - Tiskew (um2)
     - Kit (um2)
     - Ratio to the kit
   * - 9.072
     - 9.072
     - 1.00

4. Skew
-------

The declared skew is the one stated in the cell's schematic netlist. The extracted skew is the worst pull-down over the worst pull-up drive current of the extracted netlist at tt, from the skew testbench, and the kit cell's is the skew of one vector of each of its networks from the same run.

.. list-table:: Table 4. Skew
   :header-rows: 1

   * - Figure
     - Tiskew
     - Kit extracted
   * - declared skew
     - 4
     - none
   * - extracted skew
     - 4.037
     - 1.395
   * - error against the declared skew (%)
     - 0.9171
     - none

5. Delay and transition
-----------------------

The delays and transitions are read from the tt tables at the reference point, an input slew of 96.6 ps and a load of 23.4 fF, and are given in ps. The falling output is the fast edge. The kit's shipped Liberty gives the B1 arc once for each state of the other inputs and once without a when condition, and its column takes the latter. A2 of tiskew_a21oilc_1 has no combinational arc, because every edge of it that changes Y starts or ends with Y undriven. Its arcs are three-state ones, given in Table 6.

.. list-table:: Table 5. Delay and transition at the reference point
   :header-rows: 1

   * - Input
     - Table
     - Edge
     - Tiskew (ps)
     - Kit Liberty (ps)
     - Kit extracted (ps)
   * - A1
     - cell_fall
     - fast
     - 148.4
     - 176.3
     - 158.9
   * - A1
     - cell_rise
     - slow
     - 477.7
     - 211.2
     - 201.1
   * - A1
     - fall_transition
     - fast
     - 139.3
     - 155.4
     - 147.9
   * - A1
     - rise_transition
     - slow
     - 575.4
     - 209.7
     - 207.8
   * - B1
     - cell_fall
     - fast
     - 102.7
     - 120.5
     - 105.2
   * - B1
     - cell_rise
     - slow
     - 472.4
     - 213.1
     - 199.1
   * - B1
     - fall_transition
     - fast
     - 77.15
     - 95.42
     - 82.30
   * - B1
     - rise_transition
     - slow
     - 575.4
     - 219.3
     - 214.3

6. Three-state enable and disable
---------------------------------

An enable drives the output out of the undriven state and a disable returns it there. The enable delay runs from the input's 50% point to the output's, with the output held at the opposite rail until the input starts to move. A disable hardly moves the output, so its delay runs from the input's 50% point until the driver's current into the held output is down to 10% of its value before the edge, and its transition is the time that the current takes from 80% to 20% of that value. Neither depends on the load. The figures are read from the tt three_state_enable and three_state_disable tables at the reference point, in ps. sg13g2_a21oi_1 always drives its output, so no kit figure stands beside these.

.. list-table:: Table 6. Three-state arcs at the reference point
   :header-rows: 1

   * - Input
     - Timing type
     - Table
     - Output
     - Tiskew (ps)
   * - A1
     - three_state_enable
     - cell_rise
     - Z to 1
     - 488.7
   * - A1
     - three_state_enable
     - rise_transition
     - Z to 1
     - 575.5
   * - A1
     - three_state_disable
     - cell_fall
     - 1 to Z
     - 75.13
   * - A1
     - three_state_disable
     - fall_transition
     - 1 to Z
     - 52.94
   * - A2
     - three_state_enable
     - cell_fall
     - Z to 0
     - 148.5
   * - A2
     - three_state_enable
     - fall_transition
     - Z to 0
     - 139.3
   * - A2
     - three_state_disable
     - cell_rise
     - 0 to Z
     - 14.50
   * - A2
     - three_state_disable
     - rise_transition
     - 0 to Z
     - 47.16
   * - B1
     - three_state_enable
     - cell_fall
     - Z to 0
     - 103.3
   * - B1
     - three_state_enable
     - fall_transition
     - Z to 0
     - 81.18
   * - B1
     - three_state_disable
     - cell_rise
     - 0 to Z
     - 6.065
   * - B1
     - three_state_disable
     - rise_transition
     - 0 to Z
     - 49.75

7. Switching energy
-------------------

The switching energy of each output edge is read from the tt internal power tables at the reference point, in fJ. rise_power is the energy drawn from VDD during a rising output less leakage and the load's C V^2, and fall_power is the energy drawn from VDD during a falling output less leakage. A fall_power value can be negative where the input edge returns gate charge to VDD through the PMOS overlap capacitance. The Kit extracted column follows the same convention. The kit's shipped Liberty files do not state theirs, so the Kit Liberty column is given for reference only. The kit's B1 figure again comes from its group without a when condition. The three-state arcs carry no internal power table, so A2 has no row.

.. list-table:: Table 7. Switching energy at the reference point
   :header-rows: 1

   * - Input
     - Table
     - Edge
     - Tiskew (fJ)
     - Kit Liberty (fJ)
     - Kit extracted (fJ)
   * - A1
     - rise_power
     - slow
     - 4.137
     - 4.520
     - 6.658
   * - A1
     - fall_power
     - fast
     - -0.02291
     - 3.049
     - 0.3984
   * - B1
     - rise_power
     - slow
     - 3.609
     - 2.394
     - 5.978
   * - B1
     - fall_power
     - fast
     - -0.07737
     - 2.027
     - -0.1220

8. Supply current
-----------------

The supply testbench drives tiskew_a21oilc_1 and sg13g2_a21oi_1 in one run at the reference slew, each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source. tiskew_a21oilc_1 switches A1 with A2 high and B1 low, because its A2 only enables and disables Y, and sg13g2_a21oi_1 switches A2 with A1 high and B1 low, its slowest arc. For each output edge it gives the peak current drawn from VDD, the peak rate of change of that current and the charge drawn from VDD.

.. list-table:: Table 8. Supply current on each output edge
   :header-rows: 1

   * - Corner
     - Output edge
     - Peak, Tiskew (uA)
     - Peak, kit (uA)
     - dI/dt, Tiskew (mA/ns)
     - dI/dt, kit (mA/ns)
     - Charge, Tiskew (fC)
     - Charge, kit (fC)
   * - tt, 1.20 V, 25 C
     - rise (slow)
     - 40.08
     - 109.6
     - 0.6554
     - 1.939
     - 18.13
     - 21.07
   * - tt, 1.20 V, 25 C
     - fall (fast)
     - 4.440
     - 14.18
     - 0.1168
     - 0.5525
     - -0.04210
     - 0.3595
   * - ss, 1.08 V, 125 C
     - rise (slow)
     - 23.53
     - 65.89
     - 0.4242
     - 1.156
     - 15.84
     - 18.33
   * - ss, 1.08 V, 125 C
     - fall (fast)
     - 3.438
     - 10.23
     - 0.05749
     - 0.3373
     - 0.02660
     - 0.5322
   * - ff, 1.32 V, -40 C
     - rise (slow)
     - 68.49
     - 177.0
     - 0.9608
     - 2.962
     - 20.62
     - 24.10
   * - ff, 1.32 V, -40 C
     - fall (fast)
     - 3.070
     - 12.05
     - 0.2201
     - 0.8034
     - -0.08474
     - 0.2194

9. Leakage
----------

The leakage power at the three corners is the cell_leakage_power of the Liberty files, in pW.

.. list-table:: Table 9. Leakage power
   :header-rows: 1

   * - Corner
     - Tiskew (pW)
     - Kit Liberty (pW)
     - Kit extracted (pW)
   * - tt, 1.20 V, 25 C
     - 55.43
     - 114.5
     - 104.7
   * - ss, 1.08 V, 125 C
     - 157.0
     - 439.0
     - 433.6
   * - ff, 1.32 V, -40 C
     - 188.1
     - 291.8
     - 269.8

Leakage is highest on fast silicon when hot, which no shipped corner covers, so the supply testbench also gives the current drawn from VDD in every input state at ff, 1.32 V, 125 C, in nA. A state lists the input levels in the order A1 A2 B1. In state 100 nothing drives Y of tiskew_a21oilc_1, which settles where the leakage of its two networks balances.

.. list-table:: Table 10. Leakage current at ff, 1.32 V, 125 C
   :header-rows: 1

   * - Input state
     - Tiskew (nA)
     - Kit extracted (nA)
   * - 000
     - 6.250
     - 6.512
   * - 001
     - 6.972
     - 17.03
   * - 010
     - 10.40
     - 10.55
   * - 011
     - 7.215
     - 17.17
   * - 100
     - 5.132
     - 9.811
   * - 101
     - 2.615
     - 17.17
   * - 110
     - 6.420
     - 28.82
   * - 111
     - 2.857
     - 8.381
   * - worst
     - 10.40
     - 28.82

10. Hold time
-------------

Nothing drives Y while A1 is high and A2 and B1 are low, so it keeps its last level only by the charge on the net, which the leakage of the two networks drains. The hold testbench lets go of Y at each rail in that state and gives the time for it to move by 10% of VDD, in us. The testbench lets go of Y with A1 already high. In use Y is left high only by A1 rising from 000, which joins it to the discharged node between the A1 and A2 NMOS, and Y then falls by 10% of VDD sooner than the column From VDD gives, at every corner, so that column is an upper bound. The cell alone loads Y. The hold grows in proportion to the capacitance on the net, so wire and added load lengthen it, but the inputs that Y drives also draw gate leakage from it, which shortens the hold and weighs most at ff and -40 C.

.. list-table:: Table 11. Hold time of the undriven output
   :header-rows: 1

   * - Corner
     - From VDD, Y high (us)
     - From 0 V, Y low (us)
   * - tt, 1.20 V, 25 C
     - 10.86
     - 18.55
   * - ss, 1.08 V, 125 C
     - 1.555
     - 2.933
   * - ff, 1.32 V, -40 C
     - 21.06
     - 6.142
   * - ff, 1.32 V, 125 C
     - 0.04573
     - 0.1190

Y must be driven again within the hold time once it is left undriven. In a precharged pipeline it is driven every half cycle, so the half period must stay below the shortest hold, 0.04573 us from VDD at ff, 1.32 V, 125 C. No lowest clock frequency is given for Y left high.

11. Layout
----------

tiskew_a21oilc_1 is drawn on the left and sg13g2_a21oi_1 on the right, at the same scale.

.. image:: ../../build/datasheets/img/tiskew_a21oilc_1.png
   :alt: layout of tiskew_a21oilc_1 beside sg13g2_a21oi_1

12. Sources
-----------

Every figure on this page was read from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 12. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - declared skew
     - the schematic netlist cells/tiskew_a21oilc_1.spice
   * - area
     - lef/tiskew_a21oilc_1.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, read by KLayout
   * - Tiskew pins, delays, energy and leakage power
     - lib/tiskew_tt.lib, lib/tiskew_ss.lib, lib/tiskew_ff.lib
   * - Kit Liberty column
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
   * - Kit extracted column of the Liberty figures
     - build/kitref/kitref_tt.lib, build/kitref/kitref_ss.lib, build/kitref/kitref_ff.lib
   * - extracted skew
     - ``signoff sim signoff/tiskew.toml skew --out build/datasheets/skew`` at tt, on the extracted netlists
   * - supply current
     - ``signoff sim signoff/tiskew.toml supply --out build/datasheets/supply`` at tt, ss and ff, on the extracted netlists
   * - leakage current at ff, 1.32 V, 125 C
     - ``signoff sim signoff/tiskew.toml supply --corner ff --at temp=125 --out build/datasheets/supply_hot`` at ff, on the extracted netlists
   * - hold time
     - ``signoff sim signoff/tiskew.toml hold --out build/datasheets/hold`` at tt, ss and ff, on the extracted netlists
   * - hold time at ff, 1.32 V, 125 C
     - ``signoff sim signoff/tiskew.toml hold --corner ff --at temp=125 --out build/datasheets/hold_hot`` at ff, on the extracted netlists
   * - layout picture
     - build/gds/tiskew_a21oilc_1.gds and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, drawn by KLayout
