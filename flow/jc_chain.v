// The routed block of units 2 and 3 (architecture, section 12): STAGES jc_inv_x2
// in a chain, and jc_bibuf_x4 driving the output; instantiated by hand, Yosys
// only links them (flow/synth.tcl).
module jc_chain #(parameter STAGES = 32) (
  input  a,
  output y
);
  wire [STAGES:0] n;

  assign n[0] = a;

  genvar i;
  generate
    for (i = 0; i < STAGES; i = i + 1) begin : stage
      jc_inv_x2 inv (.A(n[i]), .Y(n[i + 1]));
    end
  endgenerate

  jc_bibuf_x4 drive (.A(n[STAGES]), .X(y));
endmodule
