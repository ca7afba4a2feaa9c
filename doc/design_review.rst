=============================
Tiskew design review findings
=============================

1. Findings of the first review
===============================

The plan was reviewed once before any design work. The table below gives each failing case, its severity, the fix that the design now carries and the test or run that covers it. Where the covering part is not built yet, the stage that builds it is named, and signoff/pending holds the part.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stage 1 block opened with tiskew_ntpinv_1 and inserted tiskew_hdr_4, both stage 2 cells, so it could not be linked or routed at stage 1.
     - high
     - The stage 1 block uses a kit sg13g2_nand2_1 as the clocked opening gate and tiskew_hdr_1 as the switch cell, chosen by a flow variable.
     - signoff routed check on the stage 1 block (stage 1, not built yet)
   * - 2
     - The a21oi_swap fault re-characterised the swapped cell, whose never-switching arcs stopped the corner session, so the fault crashed instead of failing logic.
     - high
     - A fault's build regenerates only the patched cell's GDS, so the committed Liberty and Verilog stand.
     - signoff faults check with a21oi_swap (stage 2, not built yet) and the same build rule for the stage 1 faults
   * - 3
     - HI-skew and NTP sizes could not reach the declared skew, because narrow NMOS carry more current per micron and lclayout cannot contact a device under 0.30 um.
     - medium
     - Every device is at least 0.30 um wide, sizes come from ngspice, and HI-skew cells widen the fast network with fingers or lengthen the slow channel.
     - tests/test_netlists.py on every netlist (built), and the skew rows on extracted netlists (stage 1 characterisation)
   * - 4
     - A header that is a netlist instance gets no true supply from pdngen, so routed LVS fails.
     - medium
     - Netlist headers are placed and fixed before pdngen under a true-supply strap, and the PDN script connects that strap down to Metal2.
     - signoff routed LVS on the stage 2 block (not built yet)
   * - 5
     - Placement buffers the WAKE port with a kit buffer on the switched supply, so the block can never wake while DRC and LVS still pass.
     - high
     - DONT_BUFFER_PORTS = 1, dont_touch on WAKE and every EN and ENO net, and a project check that every EN is driven by WAKE or another header's ENO.
     - the enable-chain check with a spliced-buffer test case (stage 1 block, not built yet)
   * - 6
     - The platform reads ADDITIONAL_LIBS only in synthesis, which the block skips, so OpenROAD times the block without Tiskew cells.
     - low
     - The Liberty goes in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and ORD-2011 in the flow log stops the build.
     - the block build in CI (stage 1 block, not built yet)
   * - 7
     - The undriven output of tiskew_a21oilc_1 settles mid-rail, so three-state arcs starting from the operating point never cross 50%.
     - medium
     - Enable arcs start with the output held at the opposite rail and released at the input's 50% point, and the datasheet states the hold time.
     - characteriser unit tests and the signoff arcs check on the cell (stage 2, not built yet)
   * - 8
     - CI took about 70 minutes on a 2-core machine.
     - high
     - A 5 ps step, faults that rebuild one GDS, a bisection noise search, and a budget stated for 2 cores.
     - the step times that .ci/run prints on every run (built)
