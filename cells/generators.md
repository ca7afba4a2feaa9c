# Cell generators

Single-height cells can be drawn by two generators, and both go through the template pass of layout/template.py. lclayout 0.0.18 places and routes the transistors with the technology file tech/sg13g2_lclayout.py and the cell's committed placement file. The project's own klayout.db generator, layout/fallback.py, places the transistors in the same bands, with gates 0.48 um apart over uncontacted diffusion and 0.51 um apart across a contact (section 4). `make` builds every cell that has a placement file with lclayout into build/lclayout/CELL/final.gds, so that both results stay comparable, and the generator named below draws the cell that is signed off.

## 1. Generator of each cell

The table gives the generator of each cell and the widths that both generators reached. A cell uses the fallback generator where lclayout cannot finish it cleanly or where lclayout's cell is wider.

| Cell | Generator | Width, fallback | Width, lclayout | Reason |
|---|---|---|---|---|
| tiskew_invh_1 | fallback | 1.92 um | 2.88 um | lclayout's cell is clean but 0.96 um wider |
| tiskew_invl_1 | fallback | 1.44 um | 1.92 um | lclayout's cell is clean but 0.48 um wider, and the fallback matches sg13g2_inv_1 |
| tiskew_nand2h_1 | fallback | 1.92 um | 2.88 um | lclayout's cell is clean but 0.96 um wider, and the fallback matches sg13g2_nand2_1 |
| tiskew_nor2l_1 | fallback | 1.92 um | 2.88 um | lclayout's cell is clean but 0.96 um wider, and the fallback matches sg13g2_nor2_1 |
| tiskew_invh_4 | fallback | 2.88 um | 4.80 um | lclayout's cell is clean but 1.92 um wider, and the fallback matches sg13g2_inv_4 |
| tiskew_invl_4 | fallback | 2.88 um | 4.80 um | lclayout's cell is clean but 1.92 um wider, and the fallback matches sg13g2_inv_4 |
| tiskew_a21oil_1 | fallback | 2.40 um | 3.84 um | lclayout's cell is clean but 1.44 um wider, and the fallback matches sg13g2_a21oi_1 |
| tiskew_a21oilc_1 | fallback | 2.40 um | 3.84 um | lclayout's cell is clean but 1.44 um wider, and the fallback matches sg13g2_a21oi_1 |

Both drive-4 inverters are drawn as wide as sg13g2_inv_4 (2.88 um, six sites), which is the limit for a drive-4 cell. tiskew_invh_1 is one site wider than sg13g2_inv_1, because its NMOS stack needs two gate columns. Both AND-NOR cells are as wide as sg13g2_a21oi_1 (2.40 um, five sites).

All eight lclayout cells finished placement, routing, lclayout's own LVS and the template pass with no failure line in lclayout.log, and were clean in signoff's drc and lvs checks (for the three inverters of the second stage and the two AND-NOR cells, a copy of signoff/tiskew.toml under /tmp that points at lclayout's final.gds, run with `--only drc,lvs`). Each cell took 2 s to 7 s for lclayout and the template pass together. The only warning in the log is `Failed to route well-taps.` with a Metal1 point, which does not matter because the template pass draws the ties.

The placement files of the two-input cells put gate A in the first column and gate B in the second, so that each network is one diffusion and the stack node between the series devices needs no contact. The AND-NOR cells put B1, A1 and A2 in the first three columns of both rows, so that the A1 and A2 PMOS share their VDD slot with P1 on either side, and tiskew_a21oilc_1 leaves the PMOS place of the third column empty. lclayout reads net names in upper case, so a placement file names the internal nets N1 and P1 and fails with `Source/drain net mismatch` on n1.

lclayout 0.0.18 does not route every cell identically on every run, even with the placement fixed. It picks among electrically equal routes (the output strap, the poly between the rows and which supply contact reaches the rail). Three NAND2 and two NOR2 variants came out of repeated builds, and four builds of each drive-4 inverter gave two variants of tiskew_invh_4 and four of tiskew_invl_4, while tiskew_invh_1 came out the same each time. Three builds of each AND-NOR cell gave two variants of each. Every variant was clean in signoff's drc and lvs checks, but a rebuild of these cells can differ from the last one.

A wider cell costs area and adds wiring capacitance on the output, which the block charges from the shared supply on every evaluation. All eight cells are therefore drawn by the fallback generator.

## 2. Why lclayout cells are wider

lclayout draws each diffusion 1.26 um wide around its gate. At a 0.48 um gate pitch the Activ would end 0.075 um from the cell edge, less than half of Act.b, so the technology file places gates on a 0.96 um pitch. A cell with one gate column is then 1.92 um wide, one with two columns 2.88 um and one with three 3.84 um. lclayout's minimum-area step also holds every Metal1 shape fixed and cannot grow a small one, so the technology generator draws the gate-contact pad 0.30 um by 0.30 um from the start to meet M1.d.

## 3. Usable device bands

The PMOS gate must stay 0.30 um inside the pSD edge at y = 3.60 um (pSD.i) and the NMOS gate 0.30 um from the tie's pSD at y = 0.18 um (pSD.j). Devices therefore fit in y = 0.48 um to 1.44 um (NMOS, at most 0.96 um per finger) and y = 2.06 um to 3.30 um (PMOS, at most 1.24 um per finger). The fallback generator computes these limits from the rule table and stops on a wider finger, and the technology generator keeps lclayout inside the same edges.

## 4. Multi-input cells

The fallback generator draws each device type as one unbroken diffusion row. It searches every finger order of each row in which neighbouring fingers share a diffusion net, and keeps the pairs of orders whose gate nets and lengths agree at every position that both rows hold. Every input must hold adjacent positions, so that one poly strap joins its gates to its single poly contact. The orders that agree are ranked by the fewest and shortest joins between columns at different x, then the fewest contacts, then the rails at the left ends. The generator plans the eight cheapest orders and keeps the narrowest cell. Among cells of equal width, pins over their own contacts come before pins that a pad reaches from beside its contact, which come before pins off the grid, and the cheaper order comes before the dearer one. A netlist with no common order, with a diffusion break or with an input split by another input stops with a LayoutError.

A gate column can drive a device in one row only. The PMOS row of tiskew_a21oilc_1 holds B1 and A1, so its A2 column has an NMOS gate and no PMOS gate. Such a column lies beyond the end of the shorter row, which the order search places at every offset under or over the longer one (section 5). Its poly runs from its device's end cap to the input strap between the rows and stops there, at least Gat.d short of the other row's diffusion, so that it joins nothing on that side. A one-row column cannot lie inside the other row, because that row's diffusion would run under its poly, and a netlist that needs one there (tests/cases/fallback/gate_inside_row.spice) has no common order.

A slot between two gates is contacted only where its net is a port or appears in more than one column. An uncontacted slot between series gates puts the gates on the kit's 0.48 um pitch, and a contacted slot needs 0.51 um (Cnt.a plus twice Cnt.f plus the gate length). Both two-input cells have a contacted slot between their gates in one row, so their gates are 0.51 um apart. The same holds for every slot between the gates of the AND-NOR cells.

A signal net whose columns sit at different x is joined by a horizontal Metal1 track. The track runs at the contact height of the NMOS row, else of the PMOS row, else midway between the rows, whichever first keeps M1.b (M1.e on runs over 1.0 um) to every other net. A track can also lie as low or as high between the rows as the other nets allow, and its verticals can then be drawn M1.a (0.16 um) wide along the left or right edge of the contact bars instead of 0.26 um, which leaves an input contact room beside them. Every order of the nets and every combination of these joins is planned, and the narrowest cell is kept as above.

The input contacts sit in one row at the middle of the room between the rows, else at its bottom or top. Each contact sits in the gap of its own gates in the poly, clear of every wire that crosses between the rows. Its pad lies on the 0.48 um grid where the cell allows, at least one site from the next input. Where the contact cannot sit on a grid point, its pad can run along the contact row from the contact to a free grid point, M1.b from every other pad.

The following table gives the result for the two-input cells.

| Cell | Gate order | Output track | Pins (x) |
|---|---|---|---|
| tiskew_nand2h_1 | B, A | NMOS row, from the NMOS stack's end to the PMOS middle | B 0.48 um, Y 0.96 um, A 1.44 um |
| tiskew_nor2l_1 | A, B | PMOS row, from the PMOS stack's end to the NMOS middle | A 0.48 um, Y 0.96 um, B 1.44 um |

The AND-NOR cells have their slots at x = 0.37, 0.88, 1.39 and 1.90 um. P1 of tiskew_a21oil_1 sits on the outer slots of the A2 and A1 PMOS pair, and its track passes under the VDD bar of the middle slot. The output leaves the NMOS row on an M1.a vertical along the right edge of its contact bar, which leaves room for the A1 contact between the A2 gate and the output. The A1 contact sits 0.06 um right of the pin, and its pad reaches the pin. The following table gives the result for both cells.

| Cell | Gate order | P1 track (y) | Y track (y) | Input contacts (y) | Pins (x) |
|---|---|---|---|---|---|
| tiskew_a21oil_1 | A2, A1, B1 | 2.54 um to 2.80 um | 2.10 um to 2.36 um | 1.46 um | A2 0.48 um, A1 0.96 um, Y 1.44 um, B1 1.92 um |
| tiskew_a21oilc_1 | A2, A1, B1, PMOS under A1 and B1 | none, P1 is not contacted | 2.54 um to 2.80 um | 2.065 um | A2 0.48 um, A1 0.96 um, Y 1.44 um, B1 1.92 um |

sg13g2_a21oi_1 joins P1 inside its 1.12 um PMOS row, under a VDD contact that is cut short. The 0.38 um PMOS of the Tiskew cells holds a single contact, so P1 runs under the row instead. With the kit's 1.12 um PMOS the generator finds no room for the A1 contact and stops with a LayoutError.

## 5. Rows of unequal length

A row with fewer fingers than the other takes some of the other row's gate columns, and the remaining columns carry a device in one row only. The order search of section 4 tries every offset of the shorter row under or over the longer one, with the same cost order. The poly of a column with one device runs from that device's end cap to the input strap between the rows, so it forms no gate over the other row's diffusion or over a tie. A slot that holds a contact in either row is spaced for the contact in both rows. The following table gives the result for the single-input cells with rows of unequal length.

| Cell | NMOS | PMOS | Columns | Output join | Pins (x) |
|---|---|---|---|---|---|
| tiskew_invh_1 | stack of 2 x 0.30 um | 1 x 1.12 um | 2, PMOS over the second, gates 0.51 um apart (VDD contact between them) | straight, one column | A 0.48 um, Y 1.44 um |
| tiskew_invh_4 | 1 x 0.61 um | 4 x 1.12 um | 4, NMOS under the first | NMOS row | A 0.48 um, Y 0.96 um |
| tiskew_invl_4 | 4 x 0.74 um | 2 x 0.68 um | 4, PMOS over the middle two | midway between the rows | A 0.48 um, Y 0.96 um |

The generator still stops with a LayoutError where a column holds an NMOS and a PMOS gate of different lengths, as a longer slow channel under a fast device of L = 0.13 um would need. No Tiskew cell uses a longer channel. tests/cases/fallback holds a stack under one PMOS, two PMOS fingers over four NMOS fingers, and the two refused cases (one 0.30 um NMOS at L = 0.60 um, and a stack at L = 0.15 um under PMOS at 0.13 um). It also holds the one-row gate cases of section 4, a second input that gates only the NMOS or only the PMOS of a stack, and the refused gate inside the other row.

## 6. Input capacitance of the extracted inverters

The schematic models add an estimated fringe and overlap capacitance to every device (pre_layout = 1), and the extracted netlists replace it by the drawn wiring. Where the candidates of cells/sizing/sizing.sp came within 1% of each other in schematic input capacitance, each was drawn by the fallback generator, extracted by signoff's pex check (a copy of signoff/tiskew.toml under /tmp, `--only pex`) and driven by the candidate fixture of sizing.sp: four kit inverters of the same drive as load, a 96.6 ps input ramp, tt, 1.2 V and 25 C, with the kit cells from build/extracted. The capacitance is the mean input charge of the two edges divided by 1.2 V. The following table gives the figures. The committed sizing of each cell is the row that names the cell, and the row below it is the alternative.

| Sizing | Input capacitance | Rising-edge VDD peak | Falling-edge VDD peak |
|---|---|---|---|
| sg13g2_inv_1 | 3.095 fF | 181.0 uA | 7.43 uA |
| tiskew_invh_1, 1 x 1.12 um PMOS, stack of 2 x 0.30 um NMOS | 2.807 fF | 178.3 uA | 3.57 uA |
| 2 x 0.56 um PMOS, stack of 2 x 0.30 um NMOS | 3.144 fF | 186.2 uA | 2.31 uA |
| sg13g2_inv_4 | 12.217 fF | 719.9 uA | 16.49 uA |
| tiskew_invh_4, 4 x 1.12 um PMOS, 1 x 0.61 um NMOS | 7.667 fF | 702.7 uA | 9.71 uA |
| 4 x 1.12 um PMOS, 2 x 0.30 um NMOS | 7.790 fF | 703.2 uA | 9.67 uA |
| tiskew_invl_4, 4 x 0.74 um NMOS, 2 x 0.68 um PMOS | 7.985 fF | 276.6 uA | 9.57 uA |
| 4 x 0.74 um NMOS, 4 x 0.34 um PMOS | 8.192 fF | 282.0 uA | 7.14 uA |

Fewer and wider fingers need less poly and Metal1 on the input, which outweighs the small schematic advantage of the narrow fingers. tiskew_invl_4 draws 9.6 uA from VDD on its fast (falling) edge against 7.1 uA for four 0.34 um fingers, which is 0.58 of sg13g2_inv_4's figure.

The redrawn tiskew_invh_1 is compared with the first one in the following table, against sg13g2_inv_1 at tt on the extracted netlists. The peaks come from the supply bench (a 96.6 ps ramp, four extracted sg13g2_inv_1 inputs as load), the input capacitance and the rising delay at the reference point (96.6 ps, 23.4 fF) from lib/tiskew_tt.lib and the kit reference build/kitref/kitref_tt.lib, and the first cell's figures from its datasheet at commit 9848b18.

| Figure | First tiskew_invh_1 | Redrawn tiskew_invh_1 | sg13g2_inv_1 |
|---|---|---|---|
| rising-edge VDD peak | 258.1 uA (1.43) | 178.3 uA (0.985) | 181.0 uA |
| input capacitance | 4.013 fF (1.30) | 2.801 fF (0.905) | 3.094 fF |
| rising delay, fast edge | 80.19 ps (0.695) | 114.2 ps (0.990) | 115.4 ps |
| width and area | 1.92 um, 7.258 um2 (1.33) | 1.92 um, 7.258 um2 (1.33) | 1.44 um, 5.443 um2 |

The first cell's rising edge was fast because its pull-up was twice the kit's, and the same PMOS drew 1.43 times the kit's peak current. The redrawn cell gives up that delay to keep the peak at the kit's, and it still loads its driver less than sg13g2_inv_1 does.

## 7. Header switches


Headers are drawn by layout/header.py on TiskewHdrSite (0.48 um by 7.56 um), with no template pass. The switch fingers stand vertically across the middle VDD rail, so every drain column reaches the rail directly and every source column is cut into a lower and an upper piece, each joined to the TVDD plate on Metal2 by two Via1 cuts. The gate driver's PMOS and the ENO inverter's PMOS sit below and above the rail on the first source column, and their NMOS in the p-substrate below and above the well. The gate driver's output reaches the switch fingers through a Metal1 bar over their lower poly pads, each with two stacked contacts, and a poly bridge at the top joins the first finger to the gate of the ENO inverter. The NWell tie sits above the switch on the last source column.

| Cell | Generator | Width | Switch |
|---|---|---|---|
| tiskew_hdr_1 | layout/header.py | 7.20 um | 3 fingers of 2.78 um |

The width is set by the well margins. The NWell stays 2.10 um inside each side edge, NW.b1 (1.8 um) beyond the furthest that a kit cell's well reaches past its edge (0.30 um, sg13g2_slgcp_1 and sg13g2_dlhq_1), so 4.20 um of the 7.20 um hold no PMOS. EN and ENO have vertical Metal1 strips in the left margin, clear of the TVDD plate, and a Metal2 strap in the right margin joins the two VSS rails, which the middle rail parts on Metal1. The TVDD plate on Metal2 runs from x = 2.16 um, one Metal2 track (0.50 um) clear of the EN and ENO strips, to 5.56 um, M2.e (0.24 um) from the VSS strap, so that the block's 2.2 um TopMetal1 strap lies wholly over the pin wherever pdngen places the header and its via stack reaches TVDD.
