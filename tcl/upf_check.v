module upf_clamp0 (input a, output y);
  sky130_fd_sc_hd__inv_2 u_inv (.A(a), .Y(y));
endmodule

// b arrives from the 1.2 V block through the level shifter
module upf_clamp1 (input a, input b, output y);
  sky130_fd_sc_hd__nand2_1 u_nand (.A(a), .B(b), .Y(y));
endmodule

module upf_low (input a, output y);
  sky130_fd_sc_hd__inv_2 u_inv (.A(a), .Y(y));
endmodule

module upf_top (input a0, input a1, input a2, input iso_en, output y0, output y1);
  wire n0, n1, n2;

  upf_clamp0 u_clamp0 (.a(a0), .y(n0));
  upf_clamp1 u_clamp1 (.a(a1), .b(n2), .y(n1));
  upf_low u_low (.a(a2), .y(n2));

  // always-on receivers
  sky130_fd_sc_hd__inv_2 u_sink0 (.A(n0), .Y(y0));
  sky130_fd_sc_hd__inv_2 u_sink1 (.A(n1), .Y(y1));
endmodule
