library (ti_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.25");
    index_2 ("0.002, 0.010");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.25");
    index_2 ("0.002, 0.010");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.25");
    index_2 ("0.05, 0.25");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.25");
  }
  cell (ti_inv) {
    area : 4.32;
    cell_leakage_power : 50;
    leakage_power () {
      value : 40;
      when : "A&!Y";
    }
    leakage_power () {
      value : 60;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.010");
          values ( \
            "0.020, 0.060", \
            "0.040, 0.120" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.010");
          values ("0.008, 0.040", "0.024, 0.056");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.010");
          values ("0.010, 0.050", "0.030, 0.070");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.010");
          values ("0.004, 0.020", "0.012, 0.036");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.010");
          values ("0.0020, 0.0028", "0.0040, 0.0048");
        }
        fall_power (power_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.010");
          values ("0.0010, 0.0018", "0.0030, 0.0038");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0020;
    }
  }
  cell (ti_dff) {
    area : 20;
    cell_leakage_power : 300;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.100, 0.140", "0.120, 0.200");
        }
        rise_transition (delay_2x2) {
          values ("0.010, 0.050", "0.010, 0.050");
        }
        cell_fall (delay_2x2) {
          values ("0.090, 0.130", "0.110, 0.150");
        }
        fall_transition (delay_2x2) {
          values ("0.010, 0.030", "0.010, 0.030");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("0.020, 0.028", "0.040, 0.048");
        }
        fall_power (power_2x2) {
          values ("0.010, 0.018", "0.030, 0.038");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0030;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
      internal_power () {
        when : "D";
        rise_power (passive_2) {
          values ("0.012, 0.012");
        }
        fall_power (passive_2) {
          values ("0.008, 0.008");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          values ("0.010, 0.014");
        }
        fall_power (passive_2) {
          values ("0.006, 0.010");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      internal_power () {
        when : "!CLK";
        rise_power (passive_2) {
          values ("0.003, 0.007");
        }
        fall_power (passive_2) {
          values ("0.001, 0.005");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_2) {
          values ("0.100, 0.100");
        }
        fall_power (passive_2) {
          values ("0.100, 0.100");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.080, 0.060", "0.120, 0.100");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.080, 0.060");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.020, -0.040", "0.000, -0.020");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.060, -0.080", "-0.040, -0.060");
        }
      }
    }
  }
}
