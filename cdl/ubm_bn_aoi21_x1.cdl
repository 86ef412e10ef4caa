* ubm_bn_aoi21_x1: BiCMOS dynamic N (NORA) Y = !(A1&A2 | B1), precharged high while CLK=0
* precharge: npn Q1 (emitter follower, base driven to VDD by MPB) lifts Y fast; MPY completes Y to VDD;
*   in evaluate MNB (gate CLK) and MPE (gate z, low when Y is to fall) tie Q1's base to its emitter
* logic: the footed NMOS network discharges the dynamic node z (precharged high by MPZ)
* evaluate: z low opens MPD; with yi = !Y (MPV/MNV) still low, MPS passes VDD on to Q2's base and
*   Q2 pulls Y down; once Y is below the inverter's threshold, yi high cuts the base feed (MPS),
*   empties the base (MNK) and turns on MNZ, which completes Y to VSS and holds it there;
*   MND (gate z, high in precharge) holds Q2's base off in precharge;
*   MNZ returns through the foot MNF, so it cannot fight MPY/Q1 in precharge
* (a PMOS fed from VDD is the only strong base drive at 1.2 V: an NMOS whose source sits at
*  VBE ~ 0.8 V has ~0.4 V of gate drive, and a PMOS fed from Y loses its drive as Y falls)
.SUBCKT ubm_bn_aoi21_x1 A1 A2 B1 CLK Y VDD VSS
*.PININFO A1:I A2:I B1:I CLK:I Y:O VDD:B VSS:B
MPY Y CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPB pb CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB pb CLK Y VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPE pb z Y VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q1 VDD pb Y VSS npn13G2 le=900e-9 we=70.0n m=1
MPZ z CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 z A1 x VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 x A2 f VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 z B1 f VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNF f CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPD k z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS nb yi k VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MND nb z VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK nb yi VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q2 Y nb VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV yi Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV yi Y VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNZ Y yi f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
