// a21oi_1 entered on B1 with A1 and A2 low, then the mux2_1 select arc with A0 low and A1 high, where X
// follows S. inv_4 drives the path and ends it.
module sidestates (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  sg13g2_inv_4 stage1 (.A(in), .Y(n1));
  sg13g2_a21oi_1 stage2 (.A1(1'b0), .A2(1'b0), .B1(n1), .Y(n2));
  sg13g2_mux2_1 stage3 (.A0(1'b0), .A1(1'b1), .S(n2), .X(n3));
  sg13g2_inv_4 stage4 (.A(n3), .Y(out));
endmodule
