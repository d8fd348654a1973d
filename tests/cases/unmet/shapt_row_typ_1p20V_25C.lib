/* tests/cases/unmet: a made-up SHAPT Liberty at every row_* goal just met: XOR2_X1 0.10 ns and 1.2 x 10 um2, FA_X1 0.15 ns and 1.2 x 48 um2 */
library (shapt_row_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.0005, 0.5");
  }
  cell (XOR2_X1) {
    area : 12;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
  cell (FA_X1) {
    area : 57.6;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
    pin (CO) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
}
