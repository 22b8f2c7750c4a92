library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.0;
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
  cell (kit_inv) {
    area : 8.64;
    cell_leakage_power : 200;
    pin (X) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.040, 0.120", "0.080, 0.240");
        }
        rise_transition (delay_2x2) {
          values ("0.016, 0.080", "0.048, 0.112");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.100", "0.060, 0.140");
        }
        fall_transition (delay_2x2) {
          values ("0.008, 0.040", "0.024, 0.072");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.0040, 0.0056", "0.0080, 0.0096");
        }
        fall_power (power_2x2) {
          values ("0.0020, 0.0036", "0.0060, 0.0076");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.005;
      rise_capacitance : 0.006;
      fall_capacitance : 0.004;
    }
  }
  cell (kit_dff) {
    area : 34.56;
    cell_leakage_power : 600;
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
          values ("0.030, 0.030", "0.030, 0.030");
        }
        fall_power (power_2x2) {
          values ("0.020, 0.020", "0.020, 0.020");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0030;
      rise_capacitance : 0.0040;
      fall_capacitance : 0.0020;
      internal_power () {
        when : "D";
        rise_power (passive_2) {
          values ("0.010, 0.014");
        }
        fall_power (passive_2) {
          values ("0.006, 0.010");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (passive_2) {
          values ("0.020, 0.024");
        }
        fall_power (passive_2) {
          values ("0.016, 0.020");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      internal_power () {
        when : "(!CLK * Q)";
        rise_power (passive_2) {
          values ("0.019, 0.019");
        }
        fall_power (passive_2) {
          values ("0.005, 0.005");
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        rise_power (passive_2) {
          values ("0.003, 0.003");
        }
        fall_power (passive_2) {
          values ("0.011, 0.011");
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
          values ("0.040, 0.020", "0.080, 0.060");
        }
        fall_constraint (constraint_2x2) {
          values ("0.160, 0.120", "0.240, 0.200");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.060, -0.080", "-0.040, -0.060");
        }
        fall_constraint (constraint_2x2) {
          values ("0.020, 0.000", "0.040, 0.020");
        }
      }
    }
  }
}
