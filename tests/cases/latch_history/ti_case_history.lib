library (ti_case_history) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.11, 1.2");
    index_2 ("0.01, 0.11, 1.2");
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
          index_1 ("0.01, 0.11, 1.2");
          index_2 ("0.01, 0.11, 1.2");
          values ( \
            "-0.401, -0.402, -0.403", \
            "-0.411, -0.412, -0.413", \
            "-0.421, -0.422, -0.423" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.11, 1.2");
          index_2 ("0.01, 0.11, 1.2");
          values ( \
            "-0.501, -0.502, -0.503", \
            "-0.511, -0.512, -0.513", \
            "-0.521, -0.522, -0.523" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.11, 1.2");
          index_2 ("0.01, 0.11, 1.2");
          values ( \
            "0.201, 0.202, 0.203", \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.11, 1.2");
          index_2 ("0.01, 0.11, 1.2");
          values ( \
            "0.301, 0.302, 0.303", \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.0037;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.032;
    }
  }
}
