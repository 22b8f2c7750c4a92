library (ti_case_load) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_voltage : 1.2;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.0007, 0.002, 0.008");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.03, 0.3, 0.9");
  }
  lu_table_template (mpw_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.15, 0.5");
  }
  cell (ti_dlhq_ppc_1) {
    area : 14.112;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0016;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.03, 0.3, 0.9");
          values ( \
            "-0.51, -0.511, -0.512", \
            "-0.52, -0.521, -0.522", \
            "-0.53, -0.531, -0.532" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.03, 0.3, 0.9");
          values ( \
            "-0.61, -0.611, -0.612", \
            "-0.62, -0.621, -0.622", \
            "-0.63, -0.631, -0.632" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.03, 0.3, 0.9");
          values ( \
            "0.11, 0.111, 0.112", \
            "0.12, 0.121, 0.122", \
            "0.13, 0.131, 0.132" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.03, 0.3, 0.9");
          values ( \
            "0.21, 0.211, 0.212", \
            "0.22, 0.221, 0.222", \
            "-0.23, -0.231, -0.232" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.0037;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_3) {
          index_1 ("0.05, 0.15, 0.5");
          values ( \
            "0.41, 0.42, 0.43" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.025;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0004, 0.003, 0.009");
          values ( \
            "0.091, 0.092, 0.093", \
            "0.094, 0.095, 0.096" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0007, 0.002, 0.008");
          values ( \
            "0.081, 0.082, 0.083", \
            "0.084, 0.085, 0.086" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0006, 0.002, 0.008");
          values ( \
            "0.071, 0.072, 0.073", \
            "0.074, 0.075, 0.076" \
          );
        }
      }
    }
  }
}
