// The routed block of unit 4 (architecture, section 12): a reset-free Johnson
// counter of BITS flip-flops, the last bit inverted into the first.  The
// clock's drivers, two jc_bibuf_x4 each clocking half the flip-flops, are
// instantiated here by hand: one would carry 8 latch GATEs and inverters,
// about 0.10 pF, past its rated load (max_capacitance, 68.2 fF).  The
// flip-flops and the inverter are mapped by flow/techmap.v (flow/synth.tcl).
module jc_johnson #(parameter BITS = 4) (
  input              clk,
  output [BITS-1:0]  q
);
  localparam HALF = BITS / 2;
  wire clk_a, clk_b;
  reg  [BITS-1:0] s;

  jc_bibuf_x4 clock_driver_a (.A(clk), .X(clk_a));
  jc_bibuf_x4 clock_driver_b (.A(clk), .X(clk_b));

  always @(posedge clk_a)
    s[HALF-1:0] <= {s[HALF-2:0], ~s[BITS-1]};

  always @(posedge clk_b)
    s[BITS-1:HALF] <= s[BITS-2:HALF-1];

  assign q = s;
endmodule
