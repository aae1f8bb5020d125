// the level shifter named in a design, as a power-intent flow leaves it
module shifter_design (input a, output x);
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift (.A(a), .X(x));
endmodule
