.. ===========================================================================
.. tiskew_hdr_1.rst   datasheet of tiskew_hdr_1, written by char/datasheet.py
.. ===========================================================================

tiskew_hdr_1
============

tiskew_hdr_1 is a double-height header switch of drive 1 on its own site, TiskewHdrSite. It switches the middle VDD rail of its row pair from the true supply TVDD while EN is high, and passes EN on to ENO for the daisy chain. The kit has no switch cell, so no kit figure stands beside the header's.

1. Function
-----------

ENO follows EN through the switch gate driver and a second inverter, as the truth table shows.

.. list-table:: Table 1. Truth table
   :header-rows: 1

   * - EN
     - ENO
     - Switch, TVDD to VDD
   * - 0
     - 0
     - off
   * - 1
     - 1
     - on

2. Pins
-------

The pins are listed below. The figure of EN is its capacitance and that of ENO its max_capacitance, both in fF from the tt Liberty file.

.. list-table:: Table 2. Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Figure (fF)
     - Use
   * - VSS
     - ground
     - none
     - ground, on both outer rails
   * - VDD
     - power
     - none
     - switched supply on the middle rail, the output of the switch
   * - TVDD
     - power
     - none
     - true supply, a Metal2 pin inside the cell
   * - EN
     - input
     - 3.652
     - enable, the switch is on while EN is high
   * - ENO
     - output
     - 300.0
     - enable out for the daisy chain

3. Area
-------

The area of the LEF abstract is 54.43 um2, which covers two rows.

4. Switch
---------

The on-resistance is taken from TVDD to the switched VDD with EN high and a small voltage across the switch, where it is linear. The off-state leakage is the current drawn from TVDD with EN low and the switched VDD held at 0 V. Both come from the header testbench on the extracted cell.

.. list-table:: Table 3. On-resistance and off-state leakage
   :header-rows: 1

   * - Corner
     - On-resistance (ohm)
     - Off-state leakage (nA)
   * - tt, 1.20 V, 25 C
     - 243.3
     - 0.3887
   * - ss, 1.08 V, 125 C
     - 352.8
     - 3.713
   * - ff, 1.32 V, -40 C
     - 163.8
     - 0.2970
   * - ff, 1.32 V, 125 C
     - 193.6
     - 131.8

The rated load current is not given, because the header testbench does not print it yet.

5. Wake
-------

The wake testbench joins the switched VDD of eight tiskew_hdr_1 on one rail and runs twice from the same state, once with EN passed down the chain from ENO to EN and once with every EN driven together. The wake time runs from the first EN edge until every switched node is above 95% of TVDD on the chain. The peak current and its largest rate of change are taken at the TVDD source behind the package path.

.. list-table:: Table 4. Wake of eight headers
   :header-rows: 1

   * - Corner
     - Wake time (ns)
     - Peak, chain (mA)
     - Peak, together (mA)
     - Peak ratio
     - dI/dt, chain (mA/ns)
     - dI/dt, together (mA/ns)
   * - tt, 1.20 V, 25 C
     - 1.643
     - 11.29
     - 12.70
     - 0.8888
     - 50.97
     - 188.6
   * - ss, 1.08 V, 125 C
     - 2.737
     - 6.527
     - 7.325
     - 0.8911
     - 17.05
     - 86.61
   * - ff, 1.32 V, -40 C
     - 1.041
     - 18.77
     - 21.11
     - 0.8893
     - 91.11
     - 302.5

6. Layout
---------

tiskew_hdr_1 is drawn below. The kit has no switch cell to draw beside it.

.. image:: ../../build/datasheets/img/tiskew_hdr_1.png
   :alt: layout of tiskew_hdr_1

7. Sources
----------

Every figure on this page was read from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 5. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - pin figures
     - lib/tiskew_tt.lib
   * - area
     - lef/tiskew_hdr_1.lef, read by KLayout
   * - on-resistance and off-state leakage
     - ``signoff sim signoff/tiskew.toml header --out build/datasheets/header`` at tt, ss and ff, on the extracted netlists
   * - on-resistance and off-state leakage at ff, 1.32 V, 125 C
     - ``signoff sim signoff/tiskew.toml header --corner ff --at temp=125 --out build/datasheets/header_hot`` at ff, on the extracted netlists
   * - wake
     - ``signoff sim signoff/tiskew.toml wake --out build/datasheets/wake`` at tt, ss and ff, on the extracted netlists
   * - layout picture
     - build/gds/tiskew_hdr_1.gds, drawn by KLayout
