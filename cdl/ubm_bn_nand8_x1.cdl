* ubm_bn_nand8_x1: BiCMOS dynamic N (NORA) Y = !(A&B&C&D&E&F&G&H), precharged high while CLK=0
* logic: the footed 8-NMOS stack (as ubm_dn_nand8_x1, foot MNF) discharges the dynamic node z
*   (precharged high by MPZ); every internal stack node n1..n7 has its own 300n precharge device
*   (MP1..MP7) against charge sharing onto z
* output stage as ubm_bn_aoi21_x1 on z:
* precharge: npn Q1 (emitter follower, base driven to VDD by MPB) lifts Y fast; MPY completes Y to VDD;
*   in evaluate MNB (gate CLK) and MPE (gate z, low when Y is to fall) tie Q1's base to its emitter
* evaluate: z low opens MPD; with yi = !Y (MPV/MNV) still low, MPS passes VDD on to Q2's base and
*   Q2 pulls Y down; once Y is below the inverter's threshold, yi high cuts the base feed (MPS),
*   empties the base (MNK) and turns on MNZ, which completes Y to VSS and holds it there;
*   MND (gate z, high in precharge) holds Q2's base off in precharge;
*   MNZ returns through its own clocked foot MNG (as aoi21's MNZ returns through the network's
*   foot), so it cannot fight MPY/Q1 in precharge; its own, because the stack's foot sits at the
*   far end of the 8-high stack in the layout, away from Y
.SUBCKT ubm_bn_nand8_x1 A B C D E F G H CLK Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I CLK:I Y:O VDD:B VSS:B
MPY Y CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPB pb CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB pb CLK Y VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPE pb z Y VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q1 VDD pb Y VSS npn13G2 le=900e-9 we=70.0n m=1
MPZ z CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 n1 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 n2 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 n3 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP4 n4 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 n5 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 n6 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 n7 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 z A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 C n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n3 D n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n4 E n5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 n5 F n6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 n6 G n7 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 n7 H ft VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNF ft CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPD k z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS nb yi k VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MND nb z VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK nb yi VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q2 Y nb VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV yi Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV yi Y VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNZ Y yi fz VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNG fz CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
