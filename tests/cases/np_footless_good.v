// 4-bit NORA carry chain with footless stages: a footed N first stage (ci is a primary
// input), then footless P, N, P stages whose carry input A2 comes straight from the stage before
module np_footless_good (input clk, input [3:0] p, g, input ci, output co);
  wire ck, ckb, c1n, c2, c3n, p1n, g1n, p3n, g3n;
  ubm_pckbuf_x1 cb (.CK(clk), .CLK(ck), .CLKB(ckb));
  sg13g2_inv_1 i1 (.A(p[1]), .Y(p1n));
  sg13g2_inv_1 i2 (.A(g[1]), .Y(g1n));
  sg13g2_inv_1 i3 (.A(p[3]), .Y(p3n));
  sg13g2_inv_1 i4 (.A(g[3]), .Y(g3n));
  ubm_dn_aoi21_x1  s0 (.A1(p[0]), .A2(ci),  .B1(g[0]), .CLK(ck),  .Y(c1n));
  ubm_dp_oai21f_x8 s1 (.A1(p1n),  .A2(c1n), .B1(g1n),  .CLKB(ckb), .Y(c2));
  ubm_dn_aoi21f_x8 s2 (.A1(p[2]), .A2(c2),  .B1(g[2]), .CLK(ck),  .Y(c3n));
  ubm_dp_oai21f_x8 s3 (.A1(p3n),  .A2(c3n), .B1(g3n),  .CLKB(ckb), .Y(co));
endmodule
