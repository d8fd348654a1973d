/* a small case for tests/test_unmet.py: two cells, three inputs (tt) */
library (shapt_row_tt) {
  cell (INV_X1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (XOR2_X1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A ^ B";
    }
  }
}
