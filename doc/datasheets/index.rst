.. ===========================================================================
.. index.rst   index of the cell datasheets, written by char/datasheet.py
.. ===========================================================================

Tiskew cell datasheets
======================

Each cell of the library has a datasheet of one page. The table gives each cell's area, fast-edge delay and fast-edge peak supply current as ratios to its nearest kit cell. The delay is that of the slowest arc at the reference point of the tt Liberty files, against the kit cell extracted and characterised like the Tiskew cells, and the peak current is that of the supply testbench at tt. An input with only three-state arcs (A2 of tiskew_a21oilc_1) is left out of the delay, and so is the kit cell's arc from it. The kit has no switch cell, so a header has no ratios.

.. list-table:: Table 1. Ratios to the nearest kit cell
   :header-rows: 1

   * - Cell
     - Kit cell
     - Area
     - Fast-edge delay
     - Fast-edge peak current
   * - `tiskew_invh_1 <tiskew_invh_1.rst>`_
     - sg13g2_inv_1
     - 1.33
     - 0.990
     - 0.985
   * - `tiskew_invl_1 <tiskew_invl_1.rst>`_
     - sg13g2_inv_1
     - 1.00
     - 0.982
     - 0.388
   * - `tiskew_nand2h_1 <tiskew_nand2h_1.rst>`_
     - sg13g2_nand2_1
     - 1.00
     - 0.950
     - 0.990
   * - `tiskew_nor2l_1 <tiskew_nor2l_1.rst>`_
     - sg13g2_nor2_1
     - 1.00
     - 0.986
     - 0.766
   * - `tiskew_invh_4 <tiskew_invh_4.rst>`_
     - sg13g2_inv_4
     - 1.00
     - 0.948
     - 0.903
   * - `tiskew_invl_4 <tiskew_invl_4.rst>`_
     - sg13g2_inv_4
     - 1.00
     - 0.955
     - 0.697
   * - `tiskew_a21oil_1 <tiskew_a21oil_1.rst>`_
     - sg13g2_a21oi_1
     - 1.00
     - 0.943
     - 0.519
   * - `tiskew_a21oilc_1 <tiskew_a21oilc_1.rst>`_
     - sg13g2_a21oi_1
     - 1.00
     - 0.934
     - 0.313
   * - `tiskew_hdr_1 <tiskew_hdr_1.rst>`_
     - none
     - none
     - none
     - none

The ratios were computed from the files and runs below, which ``make datasheets`` runs with the configuration signoff/tiskew.toml.

.. list-table:: Table 2. Sources
   :header-rows: 1

   * - Figures
     - Read from
   * - area
     - lef/CELL.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, read by KLayout
   * - delay
     - lib/tiskew_tt.lib and build/kitref/kitref_tt.lib
   * - peak current
     - ``signoff sim signoff/tiskew.toml supply --out build/datasheets/supply`` at tt, on the extracted netlists
