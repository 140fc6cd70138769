// Yosys techmap of flow/synth.tcl onto the project's cells.

// D flip-flop, rising edge: a master-slave pair of jc_dlat_x1.  The master is
// transparent while C = 0 (its GATE through jc_inv_x2), the slave while C = 1.
(* techmap_celltype = "$_DFF_P_" *)
module jc_dff_p (input C, input D, output Q);
  wire master_gate, m;

  jc_inv_x2  gate_inv (.A(C), .Y(master_gate));
  jc_dlat_x1 master   (.D(D), .GATE(master_gate), .Q(m));
  jc_dlat_x1 slave    (.D(m), .GATE(C), .Q(Q));
endmodule

(* techmap_celltype = "$_NOT_" *)
module jc_not (input A, output Y);
  jc_inv_x2 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
