// The routed block of unit 4 (architecture, section 12): a reset-free Johnson
// counter of BITS flip-flops, the last bit inverted into the first.  One
// jc_bibuf_x4, instantiated here by hand, drives the clock: its rated load
// (max_capacitance) holds every slave GATE and master jc_inv_x2 of the four
// flip-flops, and its slew into them stays within the block's 150 ps
// clock-pin slew at typ (benches/drive.sp, four flip-flops).  The flip-flops
// and the inverter are mapped by flow/techmap.v (flow/synth.tcl).
module jc_johnson #(parameter BITS = 4) (
  input              clk,
  output [BITS-1:0]  q
);
  wire clk_x;
  reg  [BITS-1:0] s;

  jc_bibuf_x4 clock_driver (.A(clk), .X(clk_x));

  always @(posedge clk_x)
    s <= {s[BITS-2:0], ~s[BITS-1]};

  assign q = s;
endmodule
