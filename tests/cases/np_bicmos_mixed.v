// Mixed BiCMOS/CMOS NORA chain: BN -> BP -> DN -> DP -> BN -> BP (BN feeds BP/DP, BP feeds BN/DN)
module np_bicmos_mixed (input clk, input [5:0] p, g, input ci, output co);
  wire ck, ckb, c1n, c2, c3n, c4, c5n, p1n, g1n, p3n, g3n, p5n, g5n;
  ubm_pckbuf_x1 cb (.CK(clk), .CLK(ck), .CLKB(ckb));
  sg13g2_inv_1 i1 (.A(p[1]), .Y(p1n));
  sg13g2_inv_1 i2 (.A(g[1]), .Y(g1n));
  sg13g2_inv_1 i3 (.A(p[3]), .Y(p3n));
  sg13g2_inv_1 i4 (.A(g[3]), .Y(g3n));
  sg13g2_inv_1 i5 (.A(p[5]), .Y(p5n));
  sg13g2_inv_1 i6 (.A(g[5]), .Y(g5n));
  ubm_bn_aoi21_x1 s0 (.A1(p[0]), .A2(ci),  .B1(g[0]), .CLK(ck),   .Y(c1n));
  ubm_bp_oai21_x1 s1 (.A1(p1n),  .A2(c1n), .B1(g1n),  .CLKB(ckb), .Y(c2));
  ubm_dn_aoi21_x1 s2 (.A1(p[2]), .A2(c2),  .B1(g[2]), .CLK(ck),   .Y(c3n));
  ubm_dp_oai21_x1 s3 (.A1(p3n),  .A2(c3n), .B1(g3n),  .CLKB(ckb), .Y(c4));
  ubm_bn_aoi21_x1 s4 (.A1(p[4]), .A2(c4),  .B1(g[4]), .CLK(ck),   .Y(c5n));
  ubm_bp_oai21_x1 s5 (.A1(p5n),  .A2(c5n), .B1(g5n),  .CLKB(ckb), .Y(co));
endmodule
