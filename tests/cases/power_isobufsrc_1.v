module power_isobufsrc_1 (A, SLEEP, X);
  input A;
  input SLEEP;
  output X;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 u1 (.A(A), .SLEEP(SLEEP), .X(X));
endmodule
