/* the inverter's timing group is never closed */
library (ti_case_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (ti_case_inv) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.042");
        }
        cell_fall (scalar) {
          values ("0.031");
        }
