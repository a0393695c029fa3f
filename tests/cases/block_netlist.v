// ============================================================================
// block_netlist.v    routed-netlist shape with both row cells
// ============================================================================

module ted_pipe_soft (clk, a, y);
  input clk;
  input a;
  output y;

  wire n1;
  wire n2;

  ted_dly_2 \hold_fix[8].u_dly  (.A(a), .X(n1));
  sg13g2_dfrbp_1 \ted_bit[8].u_main  (.D(n1), .CLK(clk), .RESET_B(1'b1), .Q(n2));
  ted_or4err u_or_root (.A(n2), .B(n2), .C(n2), .D(n2), .X(y));
  ted_or4err \or_leaf[0].u_or  (.A(n2), .B(n2), .C(n2), .D(n2), .X());
  sg13g2_fill_1 FILLER_0_0 ();
endmodule
