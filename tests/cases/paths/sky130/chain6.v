// Six stages of inv_4 and nand3_1, each nand3_1 entered on another pin and its side inputs held high.
module chain6 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__inv_4 stage1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 stage2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__inv_4 stage3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__nand3_1 stage4 (.A(1'b1), .B(n3), .C(1'b1), .Y(n4));
  sky130_fd_sc_hd__inv_4 stage5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__nand3_1 stage6 (.A(1'b1), .B(1'b1), .C(n5), .Y(out));
endmodule
