/* The two PPC cells of the ti library as tilesieve.char writes them, with tables made up for hand
   calculations in tests/test_compare.py. The constraint tables have the characteriser's 3 by 3 grid. */
library (ti_ppc_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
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
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.25");
    index_2 ("0.002, 0.010");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.11, 1.2");
    index_2 ("0.01, 0.11, 1.2");
  }
  power_lut_template (passive_energy_template_2) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.25");
  }
  cell (ti_dfq_ppc_1) {
    area : 29.0304;
    cell_leakage_power : 250;
    leakage_power () {
      value : 200;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 300;
      when : "!CLK&!D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0012;
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_template_2) {
          values ("0.002, 0.002");
        }
        fall_power (passive_energy_template_2) {
          values ("0.001, 0.001");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ("0.050, 0.060, 0.200", "0.070, 0.080, 0.220", "0.300, 0.310, 0.450");
        }
        fall_constraint (constraint_template_3x3) {
          values ("0.100, 0.120, 0.300", "0.140, 0.160, 0.340", "0.400, 0.420, 0.600");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          values ("-0.010, -0.030, -0.200", "0.010, -0.010, -0.180", "0.200, 0.180, 0.010");
        }
        fall_constraint (constraint_template_3x3) {
          values ("-0.050, -0.070, -0.250", "-0.030, -0.050, -0.230", "0.150, 0.130, -0.050");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
      internal_power () {
        rise_power (passive_energy_template_2) {
          values ("0.004, 0.006");
        }
        fall_power (passive_energy_template_2) {
          values ("0.002, 0.004");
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
        cell_rise (delay_2x2) {
          values ("0.200, 0.240", "0.220, 0.300");
        }
        rise_transition (delay_2x2) {
          values ("0.020, 0.060", "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.150, 0.190", "0.170, 0.210");
        }
        fall_transition (delay_2x2) {
          values ("0.010, 0.030", "0.010, 0.030");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
    }
  }
  cell (ti_dlhq_ppc_1) {
    area : 18.144;
    cell_leakage_power : 120;
    leakage_power () {
      value : 120;
      when : "!D&!GATE&!Q";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0011;
      internal_power () {
        when : "!GATE";
        rise_power (passive_energy_template_2) {
          values ("0.002, 0.002");
        }
        fall_power (passive_energy_template_2) {
          values ("0.001, 0.001");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          values ("0.090, 0.100, 0.300", "0.110, 0.120, 0.320", "0.400, 0.410, 0.600");
        }
        fall_constraint (constraint_template_3x3) {
          values ("0.060, 0.080, 0.200", "0.080, 0.100, 0.220", "0.300, 0.320, 0.500");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          values ("-0.040, -0.060, -0.300", "-0.020, -0.040, -0.280", "0.100, 0.080, -0.150");
        }
        fall_constraint (constraint_template_3x3) {
          values ("-0.020, -0.030, -0.100", "0.000, -0.010, -0.080", "0.100, 0.090, 0.000");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.0016;
      internal_power () {
        rise_power (passive_energy_template_2) {
          values ("0.003, 0.005");
        }
        fall_power (passive_energy_template_2) {
          values ("0.001, 0.003");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.120, 0.160", "0.140, 0.220");
        }
        rise_transition (delay_2x2) {
          values ("0.020, 0.060", "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.100, 0.140", "0.120, 0.160");
        }
        fall_transition (delay_2x2) {
          values ("0.010, 0.030", "0.010, 0.030");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.090, 0.130", "0.110, 0.190");
        }
        rise_transition (delay_2x2) {
          values ("0.020, 0.060", "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.080, 0.120", "0.100, 0.140");
        }
        fall_transition (delay_2x2) {
          values ("0.010, 0.030", "0.010, 0.030");
        }
      }
    }
  }
}
