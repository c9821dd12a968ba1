/* A small library for the second computations' unit tests */
library (case_tiny) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  power_lut_template (energy_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80");
    index_2 ("0.001, 0.008");
  }
  cell (case__inv) {
    pin (A) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.0004, 0.00041", \
            "0.00042, 0.00043" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.00003, -0.000031", \
            "-0.000032, -0.000033" \
          );
        }
      }
    }
  }
  cell (case__ragged) {
    pin (A) {
      direction : input;
      capacitance : 0.0x18;
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.0004, 0.00041", \
            "0.00042" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.00003, -0.000031", \
            "-0.000032, 0.0000x3" \
          );
        }
      }
    }
  }
}
