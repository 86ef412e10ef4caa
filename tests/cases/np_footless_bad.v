// footless stages fed wrongly, though every cascade is monotonic: s0 (footless N) takes the
// primary input ci on A2 (may be high during precharge), s2 (footless N) takes its carry
// through a kit buffer from the P stage s1 (the buffer's output is not guaranteed low
// while the buffer's input predischarges: a static cell in between is not allowed)
module np_footless_bad (input clk, input [2:0] p, g, input ci, output co);
  wire ck, ckb, c1n, c2, c2b, p1n, g1n;
  ubm_pckbuf_x1 cb (.CK(clk), .CLK(ck), .CLKB(ckb));
  sg13g2_inv_1 i1 (.A(p[1]), .Y(p1n));
  sg13g2_inv_1 i2 (.A(g[1]), .Y(g1n));
  ubm_dn_aoi21f_x8 s0 (.A1(p[0]), .A2(ci),  .B1(g[0]), .CLK(ck),  .Y(c1n));
  ubm_dp_oai21f_x8 s1 (.A1(p1n),  .A2(c1n), .B1(g1n),  .CLKB(ckb), .Y(c2));
  sg13g2_buf_1     b1 (.A(c2), .X(c2b));
  ubm_dn_aoi21f_x8 s2 (.A1(p[2]), .A2(c2b), .B1(g[2]), .CLK(ck),  .Y(co));
endmodule
