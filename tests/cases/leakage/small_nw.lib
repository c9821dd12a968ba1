/* Two cells and the tap at tt, leakage in nW */
library (dovik_tt_025C_0v50) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 0.5;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.002");
  }

  cell (dovik__inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.002155;
    leakage_power () {
      when : "!A";
      value : 0.000114;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.004196;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0009;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
    }
  }

  cell (dovik__nor2_1) {
    area : 5.6304;
    cell_leakage_power : 0.001974;
    leakage_power () {
      when : "!A&!B";
      value : 0.000228;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.002741;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.004148;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00078;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }

  cell (dovik__tap_1) {
    area : 1.8768;
    dont_use : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
}
