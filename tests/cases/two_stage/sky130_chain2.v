// Two inv_4 stages, for the comparison of a path's ngspice arrival with the sum of its stage delays
// read from the tables.
module chain2 (in, out);
  input in;
  output out;
  wire middle;

  sky130_fd_sc_hd__inv_4 first (.A(in), .Y(middle));
  sky130_fd_sc_hd__inv_4 second (.A(middle), .Y(out));
endmodule
