module small_design (
  input  [3:0] a,
  input  [3:0] b,
  input        carry_in,
  input        select,
  output [3:0] sum,
  output       carry_out,
  output [3:0] chosen
);
  assign {carry_out, sum} = a + b + carry_in;
  assign chosen = select ? a : b;
endmodule
