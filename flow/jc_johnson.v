// The routed block of unit 4 (architecture, section 12): a reset-free Johnson
// counter of BITS flip-flops, the last bit inverted into the first.  The
// clock's driver jc_bibuf_x4 is instantiated here by hand; the flip-flops and
// the inverter are mapped by flow/techmap.v (flow/synth.tcl).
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
