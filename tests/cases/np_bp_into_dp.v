// BP -> DP: both P cells, the BP output rises during evaluate and reaches a P input
module np_bp_into_dp (input clk, input [1:0] p, g, input ci, output co);
  wire ck, ckb, c1;
  ubm_pckbuf_x1 cb (.CK(clk), .CLK(ck), .CLKB(ckb));
  ubm_bp_oai21_x1 s0 (.A1(p[0]), .A2(ci), .B1(g[0]), .CLKB(ckb), .Y(c1));
  ubm_dp_oai21_x1 s1 (.A1(p[1]), .A2(c1), .B1(g[1]), .CLKB(ckb), .Y(co));
endmodule
