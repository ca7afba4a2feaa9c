.. ===========================================================================
.. tiskew_nor2l_1.rst   datasheet of tiskew_nor2l_1, written by char/datasheet.py
.. ===========================================================================

tiskew_nor2l_1
==============

tiskew_nor2l_1 is a LO-skew two-input NOR gate of drive 1. Its declared skew is 4, so its falling output is the fast edge and its rising output the slow edge. Its nearest kit cell is sg13g2_nor2_1, whose figures stand beside its own. The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted holds sg13g2_nor2_1 extracted and characterised like the Tiskew cells, which is the comparison on equal terms.

1. Function
-----------

The output is Y = !(A|B), and the truth table follows.

.. list-table:: Table 1. Truth table
   :header-rows: 1

   * - A
     - B
     - Y
   * - 0
     - 0
     - 1
   * - 0
     - 1
     - 0
   * - 1
     - 0
     - 0
   * - 1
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
   * - A
     - input
     - capacitance
     - 2.693
     - 3.041
     - 3.058
   * - B
     - input
     - capacitance
     - 2.788
     - 2.919
     - 3.174
   * - Y
     - output
     - max_capacitance
     - 127.9
     - 300.0
     - 195.1

3. Area
-------

The area is the size of the LEF abstract, as placed in the row.

.. list-table:: Table 3. Area
   :header-rows: 1

   * - Tiskew (um2)
     - Kit (um2)
     - Ratio to the kit
   * - 7.258
     - 7.258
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
     - 4.015
     - 2.635
   * - error against the declared skew (%)
     - 0.3728
     - none

5. Delay and transition
-----------------------

The delays and transitions are read from the tt tables at the reference point, an input slew of 96.6 ps and a load of 23.4 fF, and are given in ps. The falling output is the fast edge.

.. list-table:: Table 5. Delay and transition at the reference point
   :header-rows: 1

   * - Input
     - Table
     - Edge
     - Tiskew (ps)
     - Kit Liberty (ps)
     - Kit extracted (ps)
   * - A
     - cell_fall
     - fast
     - 105.3
     - 123.2
     - 106.9
   * - A
     - cell_rise
     - slow
     - 273.4
     - 204.0
     - 193.9
   * - A
     - fall_transition
     - fast
     - 79.49
     - 93.23
     - 80.62
   * - A
     - rise_transition
     - slow
     - 311.9
     - 208.4
     - 207.9
   * - B
     - cell_fall
     - fast
     - 103.9
     - 119.8
     - 104.9
   * - B
     - cell_rise
     - slow
     - 270.7
     - 203.2
     - 192.4
   * - B
     - fall_transition
     - fast
     - 77.85
     - 89.80
     - 78.26
   * - B
     - rise_transition
     - slow
     - 311.9
     - 209.5
     - 207.9

6. Switching energy
-------------------

The switching energy of each output edge is read from the tt internal power tables at the reference point, in fJ. rise_power is the energy drawn from VDD during a rising output less leakage and the load's C V^2, and fall_power is the energy drawn from VDD during a falling output less leakage. A fall_power value can be negative where the input edge returns gate charge to VDD through the PMOS overlap capacitance. The Kit extracted column follows the same convention. The kit's shipped Liberty files do not state theirs, so the Kit Liberty column is given for reference only.

.. list-table:: Table 6. Switching energy at the reference point
   :header-rows: 1

   * - Input
     - Table
     - Edge
     - Tiskew (fJ)
     - Kit Liberty (fJ)
     - Kit extracted (fJ)
   * - A
     - rise_power
     - slow
     - 5.095
     - 4.352
     - 6.084
   * - A
     - fall_power
     - fast
     - -0.03794
     - 1.956
     - -0.2035
   * - B
     - rise_power
     - slow
     - 4.234
     - 2.305
     - 4.756
   * - B
     - fall_power
     - fast
     - -0.09381
     - 2.077
     - -0.1824

7. Supply current
-----------------

The supply testbench drives tiskew_nor2l_1 and sg13g2_nor2_1 in one run at the reference slew, each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source. For each output edge it gives the peak current drawn from VDD, the peak rate of change of that current and the charge drawn from VDD.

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
     - 73.32
     - 107.8
     - 1.176
     - 1.629
     - 18.92
     - 19.71
   * - tt, 1.20 V, 25 C
     - fall (fast)
     - 6.957
     - 9.085
     - 0.4535
     - 0.5184
     - -0.06111
     - -0.2169
   * - ss, 1.08 V, 125 C
     - rise (slow)
     - 43.86
     - 65.32
     - 0.7657
     - 1.040
     - 16.50
     - 17.17
   * - ss, 1.08 V, 125 C
     - fall (fast)
     - 8.291
     - 9.874
     - 0.1684
     - 0.1964
     - 0.06086
     - -0.04238
   * - ff, 1.32 V, -40 C
     - rise (slow)
     - 121.4
     - 171.4
     - 1.746
     - 2.579
     - 21.57
     - 22.52
   * - ff, 1.32 V, -40 C
     - fall (fast)
     - 6.941
     - 8.463
     - 0.4065
     - 0.5382
     - -0.1169
     - -0.2935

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
     - 62.31
     - 82.92
     - 75.87
   * - ss, 1.08 V, 125 C
     - 286.5
     - 408.9
     - 404.7
   * - ff, 1.32 V, -40 C
     - 163.3
     - 198.3
     - 183.7

Leakage is highest on fast silicon when hot, which no shipped corner covers, so the supply testbench also gives the current drawn from VDD in every input state at ff, 1.32 V, 125 C, in nA. A state lists the input levels in the order A B.

.. list-table:: Table 9. Leakage current at ff, 1.32 V, 125 C
   :header-rows: 1

   * - Input state
     - Tiskew (nA)
     - Kit extracted (nA)
   * - 00
     - 10.23
     - 10.31
   * - 01
     - 11.92
     - 16.92
   * - 10
     - 10.48
     - 14.83
   * - 11
     - 4.048
     - 5.495
   * - worst
     - 11.92
     - 16.92

9. Layout
---------

tiskew_nor2l_1 is drawn on the left and sg13g2_nor2_1 on the right, at the same scale.

.. image:: ../../build/datasheets/img/tiskew_nor2l_1.png
   :alt: layout of tiskew_nor2l_1 beside sg13g2_nor2_1

10. Sources
-----------

Every figure on this page was read from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 10. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - declared skew
     - the schematic netlist cells/tiskew_nor2l_1.spice
   * - area
     - lef/tiskew_nor2l_1.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, read by KLayout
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
     - build/gds/tiskew_nor2l_1.gds and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, drawn by KLayout
