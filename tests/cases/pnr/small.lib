/* Two-by-two tables for the block path cross-check */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("0.001, 0.003");
  }

  cell (dovik__inv_1) {
    area : 5.6304;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("20, 40", "30, 60");
        }
        rise_transition (delay_2x2) {
          values ("20, 40", "30, 60");
        }
        cell_fall (delay_2x2) {
          values ("10, 30", "20, 40");
        }
        fall_transition (delay_2x2) {
          values ("10, 30", "20, 40");
        }
      }
    }
  }

  cell (dovik__nand2_1) {
    area : 5.6304;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("30, 50", "40, 70");
        }
        rise_transition (delay_2x2) {
          values ("30, 50", "40, 70");
        }
        cell_fall (delay_2x2) {
          values ("20, 40", "30, 50");
        }
        fall_transition (delay_2x2) {
          values ("20, 40", "30, 50");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("32, 52", "42, 72");
        }
        rise_transition (delay_2x2) {
          values ("32, 52", "42, 72");
        }
        cell_fall (delay_2x2) {
          values ("22, 42", "32, 62");
        }
        fall_transition (delay_2x2) {
          values ("22, 42", "32, 62");
        }
      }
    }
  }
}
