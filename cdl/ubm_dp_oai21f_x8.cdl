* ubm_dp_oai21f_x8: dynamic P (NORA) Y = (A1|A2)&B1 evaluated high, predischarged low while
* CLKB=1, headless carry branch (reports/dyn_speed.md, "x8 versions", nora_x8_fl_lp2).
* Written by hand from the schematic: VDD -A2- x -A1- Y (no head, the carry device on the
* rail side), VDD -CLKB- h -B1- Y.
* HEADLESS RULE: A2 (the carry input) must be HIGH for the whole predischarge phase
* (CLKB=1), i.e. A2 must be driven by the Y of a dynamic N cell (ubm_dn_*) clocked by
* CLK = !CLKB, which is precharged high while CLK=0.  A static or P-cell driver on A2 (low
* during predischarge) with A1 low fights MNY/MNX for the whole phase.  A1 and B1 are free.
* Fingers: MNY 2 x 0.74u, MNX 1 x 0.30u, MP1/MP2/MP3 8 x 1.12u each, MPH 4 x 1.12u
* (parallel fingers are merged by the kit LVS).
.SUBCKT ubm_dp_oai21f_x8 A1 A2 B1 CLKB Y VDD VSS
*.PININFO A1:I A2:I B1:I CLKB:I Y:O VDD:B VSS:B
MNY Y CLKB VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
MNX x CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 x A2 VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=1
MP1 Y A1 x VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=1
MP3 Y B1 h VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=1
MPH h CLKB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
.ENDS
