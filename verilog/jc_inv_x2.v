// jc_inv_x2: Y = !A (functional model; delays come with the Liberty, unit 2)
`timescale 1ns / 1ps
module jc_inv_x2 (A, Y);
  input A;
  output Y;
  assign Y = !A;
endmodule
