/* jc_bibuf_x4's A to X tables for tests/test_drive.py, written by hand:
   at 0.0966 ns and 1 pF, between the loads 0.7 and 1.2 pF, cell_rise reads
   0.74 ns and cell_fall 0.91 ns. */
library (drive_ref) {
  cell (jc_bibuf_x4) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.4, 0.7, 1.2");
          values ("0.52, 0.61, 0.76", "0.56, 0.65, 0.80", "0.60, 0.69, 0.84");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.4, 0.7, 1.2");
          values ("0.9, 1.4, 2.2", "0.9, 1.4, 2.2", "0.9, 1.4, 2.2");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.4, 0.7, 1.2");
          values ("0.75, 0.81, 0.91", "0.79, 0.85, 0.95", "0.83, 0.89, 0.99");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.4, 0.7, 1.2");
          values ("0.3, 0.5, 0.8", "0.3, 0.5, 0.8", "0.3, 0.5, 0.8");
        }
      }
    }
  }
}
