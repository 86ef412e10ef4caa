* ubm_dn_aoi21f_x8: dynamic N (NORA) Y = !(A1&A2 | B1), precharged high while CLK=0,
* footless carry branch (reports/dyn_speed.md, "x8 versions", the nora_x8_fl_lp2 row).
* Written by hand from the schematic: Y -A1- x -A2- VSS (no foot), Y -B1- f -CLK- VSS.
* FOOTLESS RULE: A2 (the carry input) must be LOW for the whole precharge phase (CLK=0),
* i.e. A2 must be driven by the Y of a dynamic P cell (ubm_dp_*) clocked by CLKB = !CLK,
* which is predischarged low while CLKB=1.  A static or N-cell driver on A2 (high during
* precharge) with A1 high fights MPY/MPX for the whole phase.  A1 and B1 are free: B1 has
* the clocked foot, A1 alone cannot open the footless branch.  Not a chain's first stage
* unless its carry-in obeys the same rule (use ubm_dn_aoi21_x1 there).
* Fingers: MPY 2 x 1.12u, MPX 1 x 0.30u, MN1/MN2/MN3 8 x 0.74u each, MNF 4 x 0.74u
* (parallel fingers are merged by the kit LVS).
.SUBCKT ubm_dn_aoi21f_x8 A1 A2 B1 CLK Y VDD VSS
*.PININFO A1:I A2:I B1:I CLK:I Y:O VDD:B VSS:B
MPY Y CLK VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MPX x CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 Y A1 x VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=1
MN2 x A2 VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=1
MN3 Y B1 f VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=1
MNF f CLK VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=1
.ENDS
