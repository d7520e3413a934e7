/* Test input: a kit Liberty of one made-up pad for tests/test_compare.py, not a kit file */
library ("compare_kit") {
  delay_model : "table_lookup";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  capacitive_load_unit(1.000000, \
    "pf");
  nom_process : 1.000000;
  nom_temperature : 25.000000;
  nom_voltage : 1.800000;
  default_output_pin_cap : 0.000000;
  default_inout_pin_cap : 0.000000;
  lu_table_template ("del_3_3") {
    variable_1 : "input_net_transition";
    index_1("1, 2, 3");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2, 3");
  }
  power_lut_template ("power_3_3") {
    variable_1 : "input_transition_time";
    index_1("1, 2, 3");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2, 3");
  }
  cell ("sky130_fd_io__top_xres4v2") {
    leakage_power (lkgGroup1) {
      when : "A & !B & C";
      value : "3.0000000";
    }
    leakage_power (lkgGroup2) {
      when : "!A & !B & !C";
      value : "12.0000000";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.010000;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.020000;
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.030000;
    }
    pin ("Y") {
      direction : "inout";
      function : "(A & !B)";
      capacitance : 0.500000;
      internal_power () {
        related_pin : "A";
        when : "( !B & C )";
        rise_power ("power_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("0.6, 0.8, 1.6");
          values("5.0, 6.0, 8.0", \
            "7.0, 9.0, 12.0", \
            "10.0, 14.0, 20.0");
        }
        fall_power ("power_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("0.6, 0.8, 1.6");
          values("3.0, 3.5, 4.0", \
            "3.2, 3.8, 4.6", \
            "3.6, 4.4, -5.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "( !B & C )";
        cell_rise ("del_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("1.1, 1.3, 2.1");
          values("1.0, 1.5, 2.5", \
            "2.0, 3.0, 5.0", \
            "4.0, 7.0, 13.0");
        }
        rise_transition ("del_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("1.1, 1.3, 2.1");
          values("0.20, 0.30, 0.50", \
            "0.25, 0.35, 0.60", \
            "0.40, 0.50, 0.80");
        }
        cell_fall ("del_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("1.1, 1.3, 2.1");
          values("11.0, 12.0, 13.0", \
            "14.0, 16.0, 19.0", \
            "20.0, 25.0, 31.0");
        }
        fall_transition ("del_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("1.1, 1.3, 2.1");
          values("0.30, 0.40, 0.60", \
            "0.35, 0.45, 0.70", \
            "0.50, 0.60, 0.90");
        }
      }
      timing () {
        related_pin : "C";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.1, 0.5, 2.0");
          index_2("1.1, 1.3, 2.1");
          values("1.0, 1.5, 2.5", \
            "2.0, 3.0, 5.0", \
            "4.0, 7.0, 13.0");
        }
      }
    }
  }
}
