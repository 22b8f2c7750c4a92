/* the second row of the inverter's cell_rise is one value short */
library (ti_case_typ_1p20V_25C) {
  time_unit : "1ns";
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (ti_case_inv) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.024, 0.090", "0.020, 0.042", "0.050, 0.080, 0.160");
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.009, 0.019, 0.070", "0.016, 0.031, 0.095", "0.040, 0.066, 0.130");
        }
      }
    }
  }
}
