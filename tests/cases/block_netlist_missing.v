// ============================================================================
// block_netlist_missing.v    routed-netlist shape without ted_dly_2
// ============================================================================

module ted_pipe_soft (clk, a, y);
  input clk;
  input a;
  output y;

  wire n2;

  sg13g2_dfrbp_1 \ted_bit[8].u_main  (.D(a), .CLK(clk), .RESET_B(1'b1), .Q(n2));
  ted_or4err u_or_root (.A(n2), .B(n2), .C(n2), .D(n2), .X(y));
endmodule

module ted_spare (a, y);
  input a;
  output y;

  ted_dly_2 u_dly (.A(a), .X(y));
endmodule
