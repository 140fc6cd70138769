// jc_tap: NWell and substrate ties; no logic
`timescale 1ns / 1ps
module jc_tap ();
endmodule
