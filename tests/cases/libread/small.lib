/* a small library with the table forms of the kit's Liberty */
library (small) {
  // units as in the kit
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  define (note, cell, string);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02, 0.04");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell (small_inv) {
    area : 2.5;
    note : "a cell, with a comma";
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "0.10, 0.20, 0.40", \
            "0.30, 0.50, 0.90" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ("1.0, 2.0", "3.0, 5.0");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        rise_power (passive_3) {
          values ("1, 2, 4");
        }
        fall_power (scalar) {
          values ("7.5");
        }
      }
    }
  }
  cell (small_latch) {
    area : 10;
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
}
