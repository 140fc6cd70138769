// jc_fill1: one site of filler; no logic
`timescale 1ns / 1ps
module jc_fill1 ();
endmodule
