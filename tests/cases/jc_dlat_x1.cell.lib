/* jc_dlat_x1 stand-in for tests/test_block.py until its Liberty lands: pins,
   latch group and function only, written by hand from netlists/jc_dlat_x1.cdl.
   The test splices this group into a copy of liberty/jc_typ.lib. */
  cell (jc_dlat_x1) {
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
