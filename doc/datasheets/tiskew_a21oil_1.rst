.. ===========================================================================
.. tiskew_a21oil_1.rst   datasheet of tiskew_a21oil_1, written by char/datasheet.py
.. ===========================================================================

tiskew_a21oil_1
===============

tiskew_a21oil_1 is a LO-skew AND-NOR gate of drive 1. Its declared skew is 4, so its falling output is the fast edge and its rising output the slow edge. Its nearest kit cell is sg13g2_a21oi_1, whose figures stand beside its own. The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted holds sg13g2_a21oi_1 extracted and characterised like the Tiskew cells, which is the comparison on equal terms.

1. Function
-----------

The output is Y = !((A1&A2)|B1), and the truth table follows.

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
     - 1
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

The pins are listed below with the capacitance of each input and the max_capacitance of the output, both in fF from the tt Liberty files. VDD and VSS are the supply and ground pins on the rails of the kit's CoreSite.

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
     - 2.439
     - 3.014
     - 3.120
   * - A2
     - input
     - capacitance
     - 2.182
     - 3.049
     - 2.993
   * - B1
     - input
     - capacitance
     - 2.428
     - 2.878
     - 3.246
   * - Y
     - output
     - max_capacitance
     - 65.73
     - 300.0
     - 194.3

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

The delays and transitions are read from the tt tables at the reference point, an input slew of 96.6 ps and a load of 23.4 fF, and are given in ps. The falling output is the fast edge. The kit's shipped Liberty gives the B1 arc once for each state of the other inputs and once without a when condition, and its column takes the latter.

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
     - 150.3
     - 176.3
     - 158.9
   * - A1
     - cell_rise
     - slow
     - 487.1
     - 211.2
     - 201.1
   * - A1
     - fall_transition
     - fast
     - 141.0
     - 155.4
     - 147.9
   * - A1
     - rise_transition
     - slow
     - 576.6
     - 209.7
     - 207.8
   * - A2
     - cell_fall
     - fast
     - 151.5
     - 175.6
     - 160.7
   * - A2
     - cell_rise
     - slow
     - 503.5
     - 219.6
     - 207.0
   * - A2
     - fall_transition
     - fast
     - 141.0
     - 153.2
     - 147.9
   * - A2
     - rise_transition
     - slow
     - 596.1
     - 218.3
     - 214.4
   * - B1
     - cell_fall
     - fast
     - 103.0
     - 120.5
     - 105.2
   * - B1
     - cell_rise
     - slow
     - 494.4
     - 213.1
     - 199.1
   * - B1
     - fall_transition
     - fast
     - 81.49
     - 95.42
     - 82.30
   * - B1
     - rise_transition
     - slow
     - 596.1
     - 219.3
     - 214.3

6. Switching energy
-------------------

The switching energy of each output edge is read from the tt internal power tables at the reference point, in fJ. rise_power is the energy drawn from VDD during a rising output less leakage and the load's C V^2, and fall_power is the energy drawn from VDD during a falling output less leakage. A fall_power value can be negative where the input edge returns gate charge to VDD through the PMOS overlap capacitance. The Kit extracted column follows the same convention. The kit's shipped Liberty files do not state theirs, so the Kit Liberty column is given for reference only. The kit's B1 figure again comes from its group without a when condition.

.. list-table:: Table 6. Switching energy at the reference point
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
     - 4.335
     - 4.520
     - 6.658
   * - A1
     - fall_power
     - fast
     - 0.3255
     - 3.049
     - 0.3984
   * - A2
     - rise_power
     - slow
     - 5.391
     - 4.603
     - 7.751
   * - A2
     - fall_power
     - fast
     - 0.3298
     - 4.636
     - 0.4237
   * - B1
     - rise_power
     - slow
     - 4.866
     - 2.394
     - 5.978
   * - B1
     - fall_power
     - fast
     - 0.09719
     - 2.027
     - -0.1220

7. Supply current
-----------------

The supply testbench drives tiskew_a21oil_1 and sg13g2_a21oi_1 in one run at the reference slew, each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source. Both switch A2 with A1 high and B1 low. For each output edge it gives the peak current drawn from VDD, the peak rate of change of that current and the charge drawn from VDD.

.. list-table:: Table 7. Supply current on each output edge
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
     - 39.98
     - 109.6
     - 0.7288
     - 1.939
     - 19.20
     - 21.07
   * - tt, 1.20 V, 25 C
     - fall (fast)
     - 7.352
     - 14.18
     - 0.2806
     - 0.5525
     - 0.2942
     - 0.3595
   * - ss, 1.08 V, 125 C
     - rise (slow)
     - 23.31
     - 65.89
     - 0.4100
     - 1.156
     - 16.73
     - 18.33
   * - ss, 1.08 V, 125 C
     - fall (fast)
     - 5.539
     - 10.23
     - 0.1729
     - 0.3373
     - 0.3270
     - 0.5322
   * - ff, 1.32 V, -40 C
     - rise (slow)
     - 68.61
     - 177.0
     - 1.160
     - 2.962
     - 21.90
     - 24.10
   * - ff, 1.32 V, -40 C
     - fall (fast)
     - 7.305
     - 12.05
     - 0.4068
     - 0.8034
     - 0.2774
     - 0.2194

8. Leakage
----------

The leakage power at the three corners is the cell_leakage_power of the Liberty files, in pW.

.. list-table:: Table 8. Leakage power
   :header-rows: 1

   * - Corner
     - Tiskew (pW)
     - Kit Liberty (pW)
     - Kit extracted (pW)
   * - tt, 1.20 V, 25 C
     - 65.38
     - 114.5
     - 104.7
   * - ss, 1.08 V, 125 C
     - 195.4
     - 439.0
     - 433.6
   * - ff, 1.32 V, -40 C
     - 201.7
     - 291.8
     - 269.8

Leakage is highest on fast silicon when hot, which no shipped corner covers, so the supply testbench also gives the current drawn from VDD in every input state at ff, 1.32 V, 125 C, in nA. A state lists the input levels in the order A1 A2 B1.

.. list-table:: Table 9. Leakage current at ff, 1.32 V, 125 C
   :header-rows: 1

   * - Input state
     - Tiskew (nA)
     - Kit extracted (nA)
   * - 000
     - 6.280
     - 6.512
   * - 001
     - 7.004
     - 17.03
   * - 010
     - 10.40
     - 10.55
   * - 011
     - 7.215
     - 17.17
   * - 100
     - 9.656
     - 9.811
   * - 101
     - 7.215
     - 17.17
   * - 110
     - 12.05
     - 28.82
   * - 111
     - 3.950
     - 8.381
   * - worst
     - 12.05
     - 28.82

9. Layout
---------

tiskew_a21oil_1 is drawn on the left and sg13g2_a21oi_1 on the right, at the same scale.

.. image:: ../../build/datasheets/img/tiskew_a21oil_1.png
   :alt: layout of tiskew_a21oil_1 beside sg13g2_a21oi_1

10. Sources
-----------

Every figure on this page was read from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 10. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - declared skew
     - the schematic netlist cells/tiskew_a21oil_1.spice
   * - area
     - lef/tiskew_a21oil_1.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, read by KLayout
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
   * - layout picture
     - build/gds/tiskew_a21oil_1.gds and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, drawn by KLayout
