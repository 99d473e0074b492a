// nor2_2 and buf_8 in turn, the side inputs of nor2_2 held low. The output of stage3 also drives two
// nor2_2 cells off the path, a fanout of three.
module fanout3 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, branch1, branch2;

  sg13g2_nor2_2 stage1 (.A(in), .B(1'b0), .Y(n1));
  sg13g2_buf_8 stage2 (.A(n1), .X(n2));
  sg13g2_nor2_2 stage3 (.A(1'b0), .B(n2), .Y(n3));
  sg13g2_buf_8 stage4 (.A(n3), .X(n4));
  sg13g2_nor2_2 branch_a (.A(n3), .B(1'b0), .Y(branch1));
  sg13g2_nor2_2 branch_b (.A(1'b0), .B(n3), .Y(branch2));
  sg13g2_nor2_2 stage5 (.A(n4), .B(1'b0), .Y(out));
endmodule
