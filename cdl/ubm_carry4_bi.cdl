* ubm_carry4_bi: BiCMOS NORA 4-bit Manchester carry slice, CI/CO true polarity
*   stage 0 bn_aoi21 (CLK):  c1 = !(G0 | P0&CI)       precharged high while CLK=0 (c1 active low)
*   stage 1 bp_oai21 (CLKB): c2 = !((P1 | c1) & G1)   predischarged low while CLKB=1 (P1, G1 active low)
*   stage 2 bn_aoi21 (CLK):  c3 = !(G2 | P2&c2)       (c3 active low)
*   stage 3 bp_oai21 (CLKB): CO = !((P3 | c3) & G3)   (P3, G3 active low)
* each stage flat as cdl/ubm_bn_aoi21_x1.cdl / cdl/ubm_bp_oai21_x1.cdl (see their comments):
*   device names and inner nets take the stage number as suffix (Q10 = stage 0's Q1, z0, pb0, ...);
*   the stage's Y is its carry out c1..c3, CO; A2 is the carry in (CI, c1..c3)
.SUBCKT ubm_carry4_bi G0 P0 G1 P1 G2 P2 G3 P3 CI CLK CLKB CO VDD VSS
*.PININFO G0:I P0:I G1:I P1:I G2:I P2:I G3:I P3:I CI:I CLK:I CLKB:I CO:O VDD:B VSS:B
* stage 0: bn_aoi21 A1=P0 A2=CI B1=G0 Y=c1
MPY0 c1 CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPB0 pb0 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB0 pb0 CLK c1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPE0 pb0 z0 c1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q10 VDD pb0 c1 VSS npn13G2 le=900e-9 we=70.0n m=1
MPZ0 z0 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN10 z0 P0 x0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN20 x0 CI f0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN30 z0 G0 f0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNF0 f0 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPD0 k0 z0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS0 nb0 yi0 k0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MND0 nb0 z0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK0 nb0 yi0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q20 c1 nb0 VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV0 yi0 c1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV0 yi0 c1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNZ0 c1 yi0 f0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* stage 1: bp_oai21 A1=P1 A2=c1 B1=G1 Y=c2
MNI1 ck1 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI1 ck1 CLKB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNY1 c2 CLKB VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MPQ1 k1 ck1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS1 qb1 yi1 k1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO1 qb1 ck1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK1 qb1 yi1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q31 c2 qb1 VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV1 yi1 c2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV1 yi1 c2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPH1 h1 CLKB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP11 h1 P1 x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP21 x1 c1 ub1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP31 h1 G1 ub1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPC1 c2 CLKB ub1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNU1 ub1 CLKB c2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPU1 ub1 ck1 c2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q41 VDD ub1 c2 VSS npn13G2 le=900e-9 we=70.0n m=1
* stage 2: bn_aoi21 A1=P2 A2=c2 B1=G2 Y=c3
MPY2 c3 CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPB2 pb2 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB2 pb2 CLK c3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPE2 pb2 z2 c3 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q12 VDD pb2 c3 VSS npn13G2 le=900e-9 we=70.0n m=1
MPZ2 z2 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN12 z2 P2 x2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN22 x2 c2 f2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN32 z2 G2 f2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNF2 f2 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPD2 k2 z2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS2 nb2 yi2 k2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MND2 nb2 z2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK2 nb2 yi2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q22 c3 nb2 VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV2 yi2 c3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV2 yi2 c3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNZ2 c3 yi2 f2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* stage 3: bp_oai21 A1=P3 A2=c3 B1=G3 Y=CO
MNI3 ck3 CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI3 ck3 CLKB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNY3 CO CLKB VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MPQ3 k3 ck3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPS3 qb3 yi3 k3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO3 qb3 ck3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK3 qb3 yi3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
Q33 CO qb3 VSS VSS npn13G2 le=900e-9 we=70.0n m=1
MPV3 yi3 CO VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNV3 yi3 CO VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPH3 h3 CLKB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP13 h3 P3 x3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP23 x3 c3 ub3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP33 h3 G3 ub3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPC3 CO CLKB ub3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNU3 ub3 CLKB CO VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPU3 ub3 ck3 CO VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Q43 VDD ub3 CO VSS npn13G2 le=900e-9 we=70.0n m=1
.ENDS
