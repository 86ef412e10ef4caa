// BN -> DN: both N cells, the BN output falls during evaluate and reaches an N input
module np_bn_into_dn (input clk, input [1:0] p, g, input ci, output co);
  wire ck, ckb, c1n;
  ubm_pckbuf_x1 cb (.CK(clk), .CLK(ck), .CLKB(ckb));
  ubm_bn_aoi21_x1 s0 (.A1(p[0]), .A2(ci),  .B1(g[0]), .CLK(ck), .Y(c1n));
  ubm_dn_aoi21_x1 s1 (.A1(p[1]), .A2(c1n), .B1(g[1]), .CLK(ck), .Y(co));
endmodule
