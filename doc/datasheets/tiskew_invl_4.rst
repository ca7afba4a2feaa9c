.. ===========================================================================
.. tiskew_invl_4.rst   datasheet of tiskew_invl_4, written by char/datasheet.py
.. ===========================================================================

tiskew_invl_4
=============

tiskew_invl_4 is a LO-skew inverter of drive 4. Its declared skew is 4, so its falling output is the fast edge and its rising output the slow edge. Its nearest kit cell is sg13g2_inv_4, whose figures stand beside its own. The column Kit Liberty holds the kit's shipped Liberty files and the column Kit extracted holds sg13g2_inv_4 extracted and characterised like the Tiskew cells, which is the comparison on equal terms.

1. Function
-----------

The output is Y = !(A), and the truth table follows.

.. list-table:: Table 1. Truth table
   :header-rows: 1

   * - A
     - Y
   * - 0
     - 1
   * - 1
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
     - 7.982
     - 11.22
     - 12.21
   * - Y
     - output
     - max_capacitance
     - 300.0
     - 1200
     - 300.0

3. Area
-------

The area is the size of the LEF abstract, as placed in the row.

.. list-table:: Table 3. Area
   :header-rows: 1

   * - Tiskew (um2)
     - Kit (um2)
     - Ratio to the kit
   * - 10.89
     - 10.89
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
     - 4.017
     - 1.225
   * - error against the declared skew (%)
     - 0.4133
     - none

5. Trip point
-------------

The trip point is the input voltage at which the output equals the input, found by a DC sweep of the extracted tiskew_invl_4 and sg13g2_inv_4 in one run of the trip testbench.

.. list-table:: Table 5. Trip point
   :header-rows: 1

   * - Corner
     - Tiskew (mV)
     - Kit extracted (mV)
     - Tiskew below the kit (mV)
   * - tt, 1.20 V, 25 C
     - 547.7
     - 605.6
     - 57.92
   * - ss, 1.08 V, 125 C
     - 494.7
     - 545.0
     - 50.35
   * - ff, 1.32 V, -40 C
     - 594.6
     - 667.9
     - 73.26

6. Delay and transition
-----------------------

The delays and transitions are read from the tt tables at the reference point, an input slew of 96.6 ps and a load of 23.4 fF, and are given in ps. The falling output is the fast edge. The kit's shipped Liberty has no point at that load for this kit cell, so its column holds none.

.. list-table:: Table 6. Delay and transition at the reference point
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
     - 56.65
     - none
     - 59.31
   * - A
     - cell_rise
     - slow
     - 111.1
     - none
     - 62.85
   * - A
     - fall_transition
     - fast
     - 35.70
     - none
     - 36.24
   * - A
     - rise_transition
     - slow
     - 90.44
     - none
     - 43.17

7. Switching energy
-------------------

The switching energy of each output edge is read from the tt internal power tables at the reference point, in fJ. rise_power is the energy drawn from VDD during a rising output less leakage and the load's C V^2, and fall_power is the energy drawn from VDD during a falling output less leakage. A fall_power value can be negative where the input edge returns gate charge to VDD through the PMOS overlap capacitance. The Kit extracted column follows the same convention. The kit's shipped Liberty files do not state theirs, so the Kit Liberty column is given for reference only.

.. list-table:: Table 7. Switching energy at the reference point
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
     - 8.335
     - none
     - 14.12
   * - A
     - fall_power
     - fast
     - -0.7176
     - none
     - -3.121

8. Supply current
-----------------

The supply testbench drives tiskew_invl_4 and sg13g2_inv_4 in one run at the reference slew, each loaded by the inputs of four extracted sg13g2_inv_1 and fed by its own VDD source. For each output edge it gives the peak current drawn from VDD, the peak rate of change of that current and the charge drawn from VDD.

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
     - 227.3
     - 410.9
     - 4.286
     - 19.25
     - 21.68
     - 26.56
   * - tt, 1.20 V, 25 C
     - fall (fast)
     - 15.31
     - 21.96
     - 1.153
     - 2.686
     - -0.7873
     - -2.752
   * - ss, 1.08 V, 125 C
     - rise (slow)
     - 148.7
     - 308.1
     - 2.156
     - 7.820
     - 18.94
     - 23.00
   * - ss, 1.08 V, 125 C
     - fall (fast)
     - 13.58
     - 19.28
     - 1.015
     - 1.817
     - -0.5526
     - -2.257
   * - ff, 1.32 V, -40 C
     - rise (slow)
     - 330.4
     - 573.7
     - 11.28
     - 36.25
     - 25.13
     - 31.54
   * - ff, 1.32 V, -40 C
     - fall (fast)
     - 19.42
     - 36.39
     - 1.687
     - 3.751
     - -0.6548
     - -2.342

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
     - 132.9
     - 251.9
     - 232.0
   * - ss, 1.08 V, 125 C
     - 548.9
     - 1226
     - 1214
   * - ff, 1.32 V, -40 C
     - 310.8
     - 473.8
     - 433.8

Leakage is highest on fast silicon when hot, which no shipped corner covers, so the supply testbench also gives the current drawn from VDD in every input state at ff, 1.32 V, 125 C, in nA. A state lists the input levels in the order A.

.. list-table:: Table 10. Leakage current at ff, 1.32 V, 125 C
   :header-rows: 1

   * - Input state
     - Tiskew (nA)
     - Kit extracted (nA)
   * - 0
     - 20.32
     - 20.62
   * - 1
     - 22.88
     - 67.30
   * - worst
     - 22.88
     - 67.30

10. Layout
----------

tiskew_invl_4 is drawn on the left and sg13g2_inv_4 on the right, at the same scale.

.. image:: ../../build/datasheets/img/tiskew_invl_4.png
   :alt: layout of tiskew_invl_4 beside sg13g2_inv_4

11. Sources
-----------

Every figure on this page was read from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 11. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - declared skew
     - the schematic netlist cells/tiskew_invl_4.spice
   * - area
     - lef/tiskew_invl_4.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, read by KLayout
   * - Tiskew pins, delays, energy and leakage power
     - lib/tiskew_tt.lib, lib/tiskew_ss.lib, lib/tiskew_ff.lib
   * - Kit Liberty column
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
   * - Kit extracted column of the Liberty figures
     - build/kitref/kitref_tt.lib, build/kitref/kitref_ss.lib, build/kitref/kitref_ff.lib
   * - extracted skew
     - ``signoff sim signoff/tiskew.toml skew --out build/datasheets/skew`` at tt, on the extracted netlists
   * - trip point
     - ``signoff sim signoff/tiskew.toml trip --out build/datasheets/trip`` at tt, ss and ff, on the extracted netlists
   * - supply current
     - ``signoff sim signoff/tiskew.toml supply --out build/datasheets/supply`` at tt, ss and ff, on the extracted netlists
   * - leakage current at ff, 1.32 V, 125 C
     - ``signoff sim signoff/tiskew.toml supply --corner ff --at temp=125 --out build/datasheets/supply_hot`` at ff, on the extracted netlists
   * - layout picture
     - build/gds/tiskew_invl_4.gds and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, drawn by KLayout
