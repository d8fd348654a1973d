/* tests/cases/unmet: a made-up kit Liberty (constant 2x2 tables): xor2_1 0.10 ns, area 10; the best full-adder equivalent ABC's six cells, 0.15 ns, area 48 */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.0005, 0.5");
  }
  cell (sg13g2_xor2_1) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (X) {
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
  cell (sg13g2_xnor2_1) {
    area : 10;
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
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_nor2_1) {
    area : 7;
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_a21oi_1) {
    area : 9;
    pin (A1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "A2";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "B1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_nand3_1) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (C) {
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "C";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_a22oi_1) {
    area : 11;
    pin (A1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "A2";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "B1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "B2";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_nand2_1) {
    area : 6;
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_o21ai_1) {
    area : 8;
    pin (A1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "A2";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "B1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
  cell (sg13g2_mux2_1) {
    area : 12;
    pin (A0) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S) {
      direction : input;
      capacitance : 0.001;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "A1";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.05", "0.05, 0.05");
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
