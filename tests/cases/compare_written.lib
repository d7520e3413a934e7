/* Test input: a written library of the made-up pad of tests/cases/compare_kit.lib, for tests/test_compare.py */
library ("compare_written") {
  delay_model : "table_lookup";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  capacitive_load_unit (1.000000, "pf");
  nom_process : 1.000000;
  nom_temperature : 25.000000;
  nom_voltage : 1.800000;
  lu_table_template ("delay_slew_load") {
    variable_1 : "input_net_transition";
    index_1 ("1, 2");
    variable_2 : "total_output_net_capacitance";
    index_2 ("1, 2");
  }
  power_lut_template ("energy_slew_load") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2");
    variable_2 : "total_output_net_capacitance";
    index_2 ("1, 2");
  }
  cell ("sky130_fd_io__top_xres4v2") {
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDIO;
      value : 1.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDIO;
      value : 9.0;
    }
    leakage_power () {
      when : "C & !B";
      related_pg_pin : VCCD;
      value : 2.5;
    }
    leakage_power () {
      when : "B | !C";
      related_pg_pin : VCCD;
      value : 7.0;
    }
    leakage_power () {
      when : "A | !A";
      related_pg_pin : VSSD;
      value : 100.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (B) {
      direction : input;
      capacitance : 0.02;
    }
    pin (C) {
      direction : input;
      capacitance : 0.03;
    }
    pin (Y) {
      direction : inout;
      function : "A & !B";
      capacitance : 0.5;
      internal_power () {
        related_pin : "A";
        when : "C & !B";
        rise_power ("energy_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.0, 1.7");
          values ("5.5, 7.5", \
            "9.0, 14.21");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "C";
        fall_power ("energy_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("3.0, 3.5", \
            "3.5, 4.0");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "C & !B";
        cell_rise ("delay_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("1.1, 2.0", \
            "3.0, 7.48");
        }
        rise_transition ("delay_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("0.2, 0.4", \
            "0.33, 0.6");
        }
        cell_fall ("delay_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("11.0, 12.5", \
            "17.0, 22.0");
        }
        fall_transition ("delay_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("0.3, 0.5", \
            "0.42, 0.66");
        }
      }
      timing () {
        related_pin : "C";
        timing_type : combinational;
        when : "!B";
        cell_rise ("delay_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("1.0, 2.0", \
            "3.0, 4.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A";
        cell_rise ("delay_slew_load") {
          index_1 ("0.1, 1.2");
          index_2 ("1.1, 1.7");
          values ("1.0, 2.0", \
            "3.0, 4.0");
        }
      }
    }
  }
}
