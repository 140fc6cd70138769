// The routed block of unit 2 (architecture, section 12): STAGES jc_inv_x2 in a
// chain, instantiated by hand; Yosys only links them (flow/synth.tcl).
module jc_chain #(parameter STAGES = 32) (
  input  a,
  output y
);
  wire [STAGES:0] n;

  assign n[0] = a;
  assign y = n[STAGES];

  genvar i;
  generate
    for (i = 0; i < STAGES; i = i + 1) begin : stage
      jc_inv_x2 inv (.A(n[i]), .Y(n[i + 1]));
    end
  endgenerate
endmodule
