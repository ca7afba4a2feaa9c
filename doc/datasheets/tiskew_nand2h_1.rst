.. ===========================================================================
.. tiskew_nand2h_1.rst   datasheet of tiskew_nand2h_1, written by char/datasheet.py
.. ===========================================================================

tiskew_nand2h_1
===============

tiskew_nand2h_1 is a HI-skew two-input NAND gate of drive 1. Its declared skew is 0.25, so its rising output is the fast edge and its falling output the slow edge. Its nearest kit cell is sg13g2_nand2_1, whose figures stand beside its own. The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted holds sg13g2_nand2_1 extracted and characterised like the Tiskew cells, which is the comparison on equal terms.

1. Function
-----------

The output is Y = !(A&B), and the truth table follows.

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
     - 1
   * - 1
     - 0
     - 1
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
     - 2.562
     - 2.886
     - 3.307
   * - B
     - input
     - capacitance
     - 2.498
     - 2.978
     - 3.118
   * - Y
     - output
     - max_capacitance
     - 102.9
     - 300.0
     - 275.0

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
     - 0.25
     - none
   * - extracted skew
     - 0.2487
     - 0.6487
   * - error against the declared skew (%)
     - 0.5001
     - none

5. Delay and transition
-----------------------

The delays and transitions are read from the tt tables at the reference point, an input slew of 96.6 ps and a load of 23.4 fF, and are given in ps. The rising output is the fast edge.

.. list-table:: Table 5. Delay and transition at the reference point
   :header-rows: 1

   * - Input
     - Table
     - Edge
     - Tiskew (ps)
     - Kit Liberty (ps)
     - Kit extracted (ps)
   * - A
     - cell_rise
     - fast
     - 113.9
     - 129.5
     - 118.3
   * - A
     - cell_fall
     - slow
     - 316.4
     - 165.6
     - 151.3
   * - A
     - rise_transition
     - fast
     - 100.4
     - 111.8
     - 104.5
   * - A
     - fall_transition
     - slow
     - 354.4
     - 146.4
     - 140.9
   * - B
     - cell_rise
     - fast
     - 114.9
     - 133.5
     - 120.9
   * - B
     - cell_fall
     - slow
     - 319.3
     - 165.1
     - 153.0
   * - B
     - rise_transition
     - fast
     - 101.6
     - 115.4
     - 107.5
   * - B
     - fall_transition
     - slow
     - 354.4
     - 143.8
     - 141.0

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
     - fast
     - 4.254
     - 1.880
     - 4.947
   * - A
     - fall_power
     - slow
     - -0.1154
     - 2.532
     - -0.1503
   * - B
     - rise_power
     - fast
     - 4.637
     - 1.929
     - 5.930
   * - B
     - fall_power
     - slow
     - -0.08519
     - 4.193
     - -0.07260

7. Supply current
-----------------

The supply testbench drives tiskew_nand2h_1 and sg13g2_nand2_1 in one run at the reference slew, each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source. For each output edge it gives the peak current drawn from VDD, the peak rate of change of that current and the charge drawn from VDD.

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
     - rise (fast)
     - 186.6
     - 188.5
     - 3.458
     - 3.158
     - 18.70
     - 19.79
   * - tt, 1.20 V, 25 C
     - fall (slow)
     - 4.155
     - 9.015
     - 0.2262
     - 0.4303
     - -0.1746
     - -0.1543
   * - ss, 1.08 V, 125 C
     - rise (fast)
     - 121.8
     - 121.0
     - 1.736
     - 1.740
     - 16.26
     - 17.25
   * - ss, 1.08 V, 125 C
     - fall (slow)
     - 2.533
     - 6.166
     - 0.1359
     - 0.2497
     - 0.003451
     - 0.01286
   * - ff, 1.32 V, -40 C
     - rise (fast)
     - 279.6
     - 280.3
     - 9.003
     - 8.224
     - 21.40
     - 22.70
   * - ff, 1.32 V, -40 C
     - fall (slow)
     - 5.831
     - 8.333
     - 0.3857
     - 0.7456
     - -0.3547
     - -0.3057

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
     - 55.03
     - 81.25
     - 73.66
   * - ss, 1.08 V, 125 C
     - 270.5
     - 316.2
     - 311.8
   * - ff, 1.32 V, -40 C
     - 99.26
     - 184.6
     - 168.3

Leakage is highest on fast silicon when hot, which no shipped corner covers, so the supply testbench also gives the current drawn from VDD in every input state at ff, 1.32 V, 125 C, in nA. A state lists the input levels in the order A B.

.. list-table:: Table 9. Leakage current at ff, 1.32 V, 125 C
   :header-rows: 1

   * - Input state
     - Tiskew (nA)
     - Kit extracted (nA)
   * - 00
     - 0.7599
     - 1.356
   * - 01
     - 2.228
     - 5.398
   * - 10
     - 1.983
     - 4.656
   * - 11
     - 34.28
     - 33.65
   * - worst
     - 34.28
     - 33.65

9. Layout
---------

tiskew_nand2h_1 is drawn on the left and sg13g2_nand2_1 on the right, at the same scale.

.. image:: ../../build/datasheets/img/tiskew_nand2h_1.png
   :alt: layout of tiskew_nand2h_1 beside sg13g2_nand2_1

10. Sources
-----------

Every figure on this page was read from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 10. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - declared skew
     - the schematic netlist cells/tiskew_nand2h_1.spice
   * - area
     - lef/tiskew_nand2h_1.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, read by KLayout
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
     - build/gds/tiskew_nand2h_1.gds and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, drawn by KLayout
