module interp_top (in, out);
  input in;
  output out;
  interp_buf u1 (.A(in), .X(out));
endmodule
