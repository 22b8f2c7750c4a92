/* cells in the kit's Liberty style for tests/test_verilog.py; the centre entry of each table differs from its other entries */
library (ti_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 0.6, 1.0");
    index_2 ("0.02, 0.2, 0.6, 1.0");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 0.6, 1.0");
  }
  cell (ti_case_inv) {
    area : 4.2336;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.011, 0.024, 0.090", "0.020, 0.042, 0.110", "0.050, 0.080, 0.160");
        }
        rise_transition (delay_3x3) {
          values ("0.008, 0.030, 0.200", "0.020, 0.045, 0.210", "0.090, 0.120, 0.300");
        }
        cell_fall (delay_3x3) {
          values ("0.009, 0.019, 0.070", "0.016, 0.031, 0.095", "0.040, 0.066, 0.130");
        }
        fall_transition (delay_3x3) {
          values ("0.007, 0.025, 0.150", "0.018, 0.037, 0.160", "0.080, 0.100, 0.240");
        }
      }
    }
  }
  cell (ti_case_buf) {
    area : 7.056;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ("0.030, 0.040, 0.050, 0.090", "0.045, 0.050, 0.057, 0.120");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ("0.032, 0.044, 0.052, 0.085", "0.047, 0.055, 0.061, 0.115");
        }
      }
    }
  }
  cell (ti_case_aoi21) {
    area : 7.056;
    pin (A1) {
      direction : "input";
    }
    pin (A2) {
      direction : "input";
    }
    pin (B1) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A1 A2 + B1)";
      timing () {
        related_pin : "A1 A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.051");
        }
        cell_fall (scalar) {
          values ("0.043");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.047");
        }
        cell_fall (scalar) {
          values ("0.039");
        }
      }
    }
  }
  cell (ti_case_xor2) {
    area : 9.4;
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.071");
        }
        cell_fall (scalar) {
          values ("0.068");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.073");
        }
        cell_fall (scalar) {
          values ("0.066");
        }
      }
    }
  }
  cell (ti_case_tiehi) {
    area : 2.8224;
    pin (HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (ti_case_tielo) {
    area : 2.8224;
    pin (LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (ti_case_fill) {
    area : 1.4112;
  }
  cell (ti_case_dff) {
    area : 28.2;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.075, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
        fall_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.085, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          values ("-0.01, -0.02, -0.03, -0.04", "-0.05, -0.06, -0.07, -0.08", "-0.09, -0.10, -0.025, -0.12", "-0.13, -0.14, -0.15, -0.16");
        }
        fall_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.015, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          values ("0.10, 0.11, 0.125, 0.13");
        }
        fall_constraint (mpw_4) {
          values ("0.10, 0.11, 0.135, 0.14");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.10, 0.12, 0.20", "0.11, 0.131, 0.21", "0.15, 0.17, 0.25");
        }
        cell_fall (delay_3x3) {
          values ("0.09, 0.11, 0.19", "0.10, 0.122, 0.20", "0.14, 0.16, 0.24");
        }
      }
    }
    pin (QN) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.12, 0.14, 0.22", "0.13, 0.153, 0.23", "0.17, 0.19, 0.27");
        }
        cell_fall (delay_3x3) {
          values ("0.11, 0.13, 0.21", "0.12, 0.144, 0.22", "0.16, 0.18, 0.26");
        }
      }
    }
  }
  cell (ti_case_dlh) {
    area : 21.2;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.065, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
        fall_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.095, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.005, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
        fall_constraint (constraint_4x4) {
          values ("0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.10, 0.035, 0.12", "0.13, 0.14, 0.15, 0.16");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          values ("0.10, 0.11, 0.115, 0.13");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.08, 0.09, 0.17", "0.09, 0.101, 0.18", "0.13, 0.14, 0.22");
        }
        cell_fall (delay_3x3) {
          values ("0.07, 0.08, 0.16", "0.08, 0.093, 0.17", "0.12, 0.13, 0.21");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.09, 0.10, 0.18", "0.10, 0.112, 0.19", "0.14, 0.15, 0.23");
        }
        cell_fall (delay_3x3) {
          values ("0.08, 0.09, 0.17", "0.09, 0.104, 0.18", "0.13, 0.14, 0.22");
        }
      }
    }
  }
  /* the datasheet's pin B is left out */
  cell (ti_case_and2) {
    area : 7.056;
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
