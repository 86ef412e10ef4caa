* ubm_bp_nor8_x1: BiCMOS dynamic P (NORA) Y = !(A|B|C|D|E|F|G|H) evaluated high, predischarged low while CLKB=1
* logic: the headed 8-PMOS stack (as ubm_dp_nor8_x1, head MPH) charges ub; every internal stack
*   node n1..n7 has its own 300n predischarge device (MN1..MN7) against charge sharing onto ub
* output stage as ubm_bp_oai21_x1 on ub, with one more completion path (MPF, below):
* predischarge: ck = !CLKB (MPI/MNI) low opens MPQ; with yi = !Y (MPV/MNV) still low, MPS passes VDD
*   on to npn Q3's base and Q3 pulls Y down; once Y is below the inverter's threshold, yi high cuts
*   the base feed and empties the base (MNK); MNY completes Y to VSS; in evaluate MNO holds Q3 off
* evaluate: the stack drives npn Q4's base ub from VDD, Q4 (emitter follower) lifts Y, MPC (on in
*   evaluate) passes the stack's current on to Y; once ub passes the threshold of ui = !ub
*   (MPW/MNW), MPF completes Y to VDD straight from the rail; in predischarge the transmission
*   gate MNU/MPU ties Q4's base to its emitter (VBE = 0)
* (without MPF, oai21's completion through MPC puts ten PMOS in series with Y and leaves Y short
*  of 95 % VDD at slow at the end of a 4 ns evaluate)
.SUBCKT ubm_bp_nor8_x1 A B C D E F G H CLKB Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I CLKB:I Y:O VDD:B VSS:B
MNI ck CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI ck CLKB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNY Y CLKB VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MPQ k ck VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS qb yi k VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO qb ck VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK qb yi VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q3 Y qb VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV yi Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV yi Y VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 n1 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 n2 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 n3 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 n4 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 n5 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 n6 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n7 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPH hd CLKB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 hd A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n1 B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 n2 C n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 n3 D n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 n4 E n5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 n5 F n6 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 n6 G n7 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 n7 H ub VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPW ui ub VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNW ui ub VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPF Y ui VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPC Y CLKB ub VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNU ub CLKB Y VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPU ub ck Y VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q4 VDD ub Y VSS npn13G2 le=900e-9 we=70.0n m=1
.ENDS
