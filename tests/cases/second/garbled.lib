/* A library cut short and with a stray token */
library (case_garbled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (case__inv) {
    pin (A) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Y) } {
      direction : output;
