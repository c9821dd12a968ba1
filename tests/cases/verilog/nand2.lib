/* nand2_1 with 4 by 4 delay tables whose [2][2] entries stand apart from their neighbours */
library (verilog_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4, 8");
    index_2 ("0.001, 0.002, 0.004, 0.008");
  }

  cell (dovik__nand2_1) {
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
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ( \
            "100, 101, 102, 103", \
            "110, 111, 112, 113", \
            "120, 121, 122.123456789012, 123", \
            "130, 131, 132, 133" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "500, 501, 502, 503", \
            "510, 511, 512, 513", \
            "520, 521, 522.5, 523", \
            "530, 531, 532, 533" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "200, 201, 202, 203", \
            "210, 211, 212, 213", \
            "220, 221, 222.987654321098, 223", \
            "230, 231, 232, 233" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "600, 601, 602, 603", \
            "610, 611, 612, 613", \
            "620, 621, 622.5, 623", \
            "630, 631, 632, 633" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ( \
            "300, 301, 302, 303", \
            "310, 311, 312, 313", \
            "320, 321, 322.000000001, 323", \
            "330, 331, 332, 333" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "700, 701, 702, 703", \
            "710, 711, 712, 713", \
            "720, 721, 722.5, 723", \
            "730, 731, 732, 733" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "400, 401, 402, 403", \
            "410, 411, 412, 413", \
            "420, 421, 422.5, 423", \
            "430, 431, 432, 433" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "800, 801, 802, 803", \
            "810, 811, 812, 813", \
            "820, 821, 822.5, 823", \
            "830, 831, 832, 833" \
          );
        }
      }
    }
  }

  cell (dovik__tap_1) {
    dont_use : true;
  }
}
