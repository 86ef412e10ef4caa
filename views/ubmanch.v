`timescale 1ns/1ps
// ubmanch cell models; delays from ubmanch_typ.lib

module ubm_aoi21_x1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = !((A1&A2)|B1);
  specify
    (A1 *> Y) = (0.0582, 0.0480);
    (A2 *> Y) = (0.0654, 0.0519);
    (B1 *> Y) = (0.0560, 0.0252);
  endspecify
endmodule

module ubm_aoi21_x2 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = !((A1&A2)|B1);
  specify
    (A1 *> Y) = (0.0588, 0.0476);
    (A2 *> Y) = (0.0509, 0.0430);
    (B1 *> Y) = (0.0495, 0.0228);
  endspecify
endmodule

module ubm_oai21_x1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = !((A1|A2)&B1);
  specify
    (A1 *> Y) = (0.0632, 0.0484);
    (A2 *> Y) = (0.0668, 0.0537);
    (B1 *> Y) = (0.0289, 0.0462);
  endspecify
endmodule

module ubm_oai21_x2 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = !((A1|A2)&B1);
  specify
    (A1 *> Y) = (0.0612, 0.0495);
    (A2 *> Y) = (0.0564, 0.0433);
    (B1 *> Y) = (0.0262, 0.0418);
  endspecify
endmodule

module ubm_dn_aoi21_x1 (A1, A2, B1, CLK, Y);
  input A1, A2, B1, CLK;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // precharge high while CLK=0; in evaluate it may only fall, then holds
  always @*
    if (!CLK) Y_r = 1'b1;
    else if ((!((A1&A2)|B1)) === 1'b0) Y_r = 1'b0;
  specify
    (A1 *> Y) = (0.0347, 0.0347);
    (A2 *> Y) = (0.0520, 0.0520);
    (B1 *> Y) = (0.0290, 0.0290);
    (CLK *> Y) = (0.0517, 0.0671);
  endspecify
endmodule

module ubm_dn_nand4_x1 (A, B, C, D, CLK, Y);
  input A, B, C, D, CLK;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // precharge high while CLK=0; in evaluate it may only fall, then holds
  always @*
    if (!CLK) Y_r = 1'b1;
    else if ((!(A&B&C&D)) === 1'b0) Y_r = 1'b0;
  specify
    (A *> Y) = (0.0364, 0.0364);
    (B *> Y) = (0.0686, 0.0686);
    (C *> Y) = (0.0949, 0.0949);
    (D *> Y) = (0.1108, 0.1108);
    (CLK *> Y) = (0.0333, 0.1190);
  endspecify
endmodule

module ubm_dn_nand6_x1 (A, B, C, D, E, F, CLK, Y);
  input A, B, C, D, E, F, CLK;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // precharge high while CLK=0; in evaluate it may only fall, then holds
  always @*
    if (!CLK) Y_r = 1'b1;
    else if ((!(A&B&C&D&E&F)) === 1'b0) Y_r = 1'b0;
  specify
    (A *> Y) = (0.0371, 0.0371);
    (B *> Y) = (0.0778, 0.0778);
    (C *> Y) = (0.1282, 0.1282);
    (D *> Y) = (0.1757, 0.1757);
    (E *> Y) = (0.2111, 0.2111);
    (F *> Y) = (0.2293, 0.2293);
    (CLK *> Y) = (0.0328, 0.2405);
  endspecify
endmodule

module ubm_dn_nand8_x1 (A, B, C, D, E, F, G, H, CLK, Y);
  input A, B, C, D, E, F, G, H, CLK;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // precharge high while CLK=0; in evaluate it may only fall, then holds
  always @*
    if (!CLK) Y_r = 1'b1;
    else if ((!(A&B&C&D&E&F&G&H)) === 1'b0) Y_r = 1'b0;
  specify
    (A *> Y) = (0.0735, 0.0735);
    (B *> Y) = (0.1148, 0.1148);
    (C *> Y) = (0.1774, 0.1774);
    (D *> Y) = (0.2353, 0.2353);
    (E *> Y) = (0.2876, 0.2876);
    (F *> Y) = (0.3351, 0.3351);
    (G *> Y) = (0.3705, 0.3705);
    (H *> Y) = (0.3887, 0.3887);
    (CLK *> Y) = (0.0349, 0.4036);
  endspecify
endmodule

module ubm_dp_oai21_x1 (A1, A2, B1, CLKB, Y);
  input A1, A2, B1, CLKB;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // predischarged low while CLKB=1; in evaluate it may only rise, then holds
  always @*
    if (CLKB) Y_r = 1'b0;
    else if ((!((A1|A2)&B1)) === 1'b1) Y_r = 1'b1;
  specify
    (A1 *> Y) = (0.0959, 0.0959);
    (A2 *> Y) = (0.0720, 0.0720);
    (B1 *> Y) = (0.0527, 0.0527);
    (CLKB *> Y) = (0.1100, 0.0572);
  endspecify
endmodule

module ubm_dp_nor4_x1 (A, B, C, D, CLKB, Y);
  input A, B, C, D, CLKB;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // predischarged low while CLKB=1; in evaluate it may only rise, then holds
  always @*
    if (CLKB) Y_r = 1'b0;
    else if ((!(A|B|C|D)) === 1'b1) Y_r = 1'b1;
  specify
    (A *> Y) = (0.1769, 0.1769);
    (B *> Y) = (0.1497, 0.1497);
    (C *> Y) = (0.1055, 0.1055);
    (D *> Y) = (0.0499, 0.0499);
    (CLKB *> Y) = (0.1883, 0.0279);
  endspecify
endmodule

module ubm_dp_nor6_x1 (A, B, C, D, E, F, CLKB, Y);
  input A, B, C, D, E, F, CLKB;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // predischarged low while CLKB=1; in evaluate it may only rise, then holds
  always @*
    if (CLKB) Y_r = 1'b0;
    else if ((!(A|B|C|D|E|F)) === 1'b1) Y_r = 1'b1;
  specify
    (A *> Y) = (0.3755, 0.3755);
    (B *> Y) = (0.3433, 0.3433);
    (C *> Y) = (0.2825, 0.2825);
    (D *> Y) = (0.2020, 0.2020);
    (E *> Y) = (0.1298, 0.1298);
    (F *> Y) = (0.0834, 0.0834);
    (CLKB *> Y) = (0.3918, 0.0274);
  endspecify
endmodule

module ubm_dp_nor8_x1 (A, B, C, D, E, F, G, H, CLKB, Y);
  input A, B, C, D, E, F, G, H, CLKB;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // predischarged low while CLKB=1; in evaluate it may only rise, then holds
  always @*
    if (CLKB) Y_r = 1'b0;
    else if ((!(A|B|C|D|E|F|G|H)) === 1'b1) Y_r = 1'b1;
  specify
    (A *> Y) = (0.6502, 0.6502);
    (B *> Y) = (0.6180, 0.6180);
    (C *> Y) = (0.5572, 0.5572);
    (D *> Y) = (0.4765, 0.4765);
    (E *> Y) = (0.4014, 0.4014);
    (F *> Y) = (0.3468, 0.3468);
    (G *> Y) = (0.3301, 0.3301);
    (H *> Y) = (0.3366, 0.3366);
    (CLKB *> Y) = (0.6735, 0.0301);
  endspecify
endmodule

module ubm_bn_aoi21_x1 (A1, A2, B1, CLK, Y);
  input A1, A2, B1, CLK;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // precharge high while CLK=0; in evaluate it may only fall, then holds
  always @*
    if (!CLK) Y_r = 1'b1;
    else if ((!((A1&A2)|B1)) === 1'b0) Y_r = 1'b0;
  specify
    (A1 *> Y) = (0.1948, 0.1948);
    (A2 *> Y) = (0.2042, 0.2042);
    (B1 *> Y) = (0.1794, 0.1794);
    (CLK *> Y) = (0.0898, 0.2198);
  endspecify
endmodule

module ubm_bp_oai21_x1 (A1, A2, B1, CLKB, Y);
  input A1, A2, B1, CLKB;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // predischarged low while CLKB=1; in evaluate it may only rise, then holds
  always @*
    if (CLKB) Y_r = 1'b0;
    else if ((!((A1|A2)&B1)) === 1'b1) Y_r = 1'b1;
  specify
    (A1 *> Y) = (0.3703, 0.3703);
    (A2 *> Y) = (0.3585, 0.3585);
    (B1 *> Y) = (0.2722, 0.2722);
    (CLKB *> Y) = (0.3854, 0.1287);
  endspecify
endmodule

module ubm_bn_nand8_x1 (A, B, C, D, E, F, G, H, CLK, Y);
  input A, B, C, D, E, F, G, H, CLK;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // precharge high while CLK=0; in evaluate it may only fall, then holds
  always @*
    if (!CLK) Y_r = 1'b1;
    else if ((!(A&B&C&D&E&F&G&H)) === 1'b0) Y_r = 1'b0;
  specify
    (A *> Y) = (0.3144, 0.3144);
    (B *> Y) = (0.3586, 0.3586);
    (C *> Y) = (0.4231, 0.4231);
    (D *> Y) = (0.4812, 0.4812);
    (E *> Y) = (0.5334, 0.5334);
    (F *> Y) = (0.5810, 0.5810);
    (G *> Y) = (0.6163, 0.6163);
    (H *> Y) = (0.6344, 0.6344);
    (CLK *> Y) = (0.0849, 0.6482);
  endspecify
endmodule

module ubm_bp_nor8_x1 (A, B, C, D, E, F, G, H, CLKB, Y);
  input A, B, C, D, E, F, G, H, CLKB;
  output Y;
  reg Y_r;
  assign Y = Y_r;
  // predischarged low while CLKB=1; in evaluate it may only rise, then holds
  always @*
    if (CLKB) Y_r = 1'b0;
    else if ((!(A|B|C|D|E|F|G|H)) === 1'b1) Y_r = 1'b1;
  specify
    (A *> Y) = (1.2386, 1.2386);
    (B *> Y) = (1.2065, 1.2065);
    (C *> Y) = (1.1456, 1.1456);
    (D *> Y) = (1.0649, 1.0649);
    (E *> Y) = (0.9898, 0.9898);
    (F *> Y) = (0.9351, 0.9351);
    (G *> Y) = (0.9185, 0.9185);
    (H *> Y) = (0.9239, 0.9239);
    (CLKB *> Y) = (1.2644, 0.1621);
  endspecify
endmodule

module ubm_pckbuf_x1 (CK, CLK, CLKB);
  input CK;
  output CLK, CLKB;
  assign CLK = CK;
  assign CLKB = !CK;
  specify
    (CK *> CLK) = (0.0579, 0.0643);
    (CK *> CLKB) = (0.0482, 0.0510);
  endspecify
endmodule

module ubm_carry4_st (G0, P0, G1, P1, G2, P2, G3, P3, CI, CO);
  input G0, P0, G1, P1, G2, P2, G3, P3, CI;
  output CO;
  wire c1, c2, c3;
  ubm_aoi21_x1 s0 (.A1(P0), .A2(CI), .B1(G0), .Y(c1));
  ubm_oai21_x1 s1 (.A1(P1), .A2(c1), .B1(G1), .Y(c2));
  ubm_aoi21_x1 s2 (.A1(P2), .A2(c2), .B1(G2), .Y(c3));
  ubm_oai21_x1 s3 (.A1(P3), .A2(c3), .B1(G3), .Y(CO));
  specify
    (G0 *> CO) = (0.2823, 0.2879);
    (P0 *> CO) = (0.3203, 0.3206);
    (G1 *> CO) = (0.1876, 0.2282);
    (P1 *> CO) = (0.2407, 0.2296);
    (G2 *> CO) = (0.1015, 0.1306);
    (P2 *> CO) = (0.1401, 0.1451);
    (G3 *> CO) = (0.0289, 0.0460);
    (P3 *> CO) = (0.0648, 0.0498);
    (CI *> CO) = (0.3248, 0.3304);
  endspecify
endmodule

module ubm_carry4_dyn (G0, P0, G1, P1, G2, P2, G3, P3, CI, CLKB, CLK, CO);
  input G0, P0, G1, P1, G2, P2, G3, P3, CI, CLKB, CLK;
  output CO;
  wire c1, c2, c3;
  ubm_dn_aoi21_x1 s0 (.A1(P0), .A2(CI), .B1(G0), .CLK(CLK), .Y(c1));
  ubm_dp_oai21_x1 s1 (.A1(P1), .A2(c1), .B1(G1), .CLKB(CLKB), .Y(c2));
  ubm_dn_aoi21_x1 s2 (.A1(P2), .A2(c2), .B1(G2), .CLK(CLK), .Y(c3));
  ubm_dp_oai21_x1 s3 (.A1(P3), .A2(c3), .B1(G3), .CLKB(CLKB), .Y(CO));
  specify
    (G0 *> CO) = (0.2713, 0.2713);
    (P0 *> CO) = (0.2870, 0.2870);
    (G1 *> CO) = (0.2003, 0.2003);
    (P1 *> CO) = (0.2743, 0.2743);
    (G2 *> CO) = (0.1079, 0.1079);
    (P2 *> CO) = (0.1241, 0.1241);
    (G3 *> CO) = (0.0481, 0.0481);
    (P3 *> CO) = (0.1125, 0.1125);
    (CI *> CO) = (0.3046, 0.3046);
    (CLKB *> CO) = (0.2190, 0.0564);
    (CLK *> CO) = (0.3250, 0.3250);
  endspecify
endmodule

module ubm_carry4_bi (G0, P0, G1, P1, G2, P2, G3, P3, CI, CLKB, CLK, CO);
  input G0, P0, G1, P1, G2, P2, G3, P3, CI, CLKB, CLK;
  output CO;
  wire c1, c2, c3;
  ubm_bn_aoi21_x1 s0 (.A1(P0), .A2(CI), .B1(G0), .CLK(CLK), .Y(c1));
  ubm_bp_oai21_x1 s1 (.A1(P1), .A2(c1), .B1(G1), .CLKB(CLKB), .Y(c2));
  ubm_bn_aoi21_x1 s2 (.A1(P2), .A2(c2), .B1(G2), .CLK(CLK), .Y(c3));
  ubm_bp_oai21_x1 s3 (.A1(P3), .A2(c3), .B1(G3), .CLKB(CLKB), .Y(CO));
  specify
    (G0 *> CO) = (1.3277, 1.3277);
    (P0 *> CO) = (1.3575, 1.3575);
    (G1 *> CO) = (0.9893, 0.9893);
    (P1 *> CO) = (1.1454, 1.1454);
    (G2 *> CO) = (0.5661, 0.5661);
    (P2 *> CO) = (0.6520, 0.6520);
    (G3 *> CO) = (0.2583, 0.2583);
    (P3 *> CO) = (0.6472, 0.6472);
    (CI *> CO) = (1.3670, 1.3670);
    (CLKB *> CO) = (1.0128, 0.1293);
    (CLK *> CO) = (1.3945, 1.3945);
  endspecify
endmodule
