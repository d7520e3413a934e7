/* Test input: a kit Liberty whose cells have no table, for tests/test_compare.py, not a kit file */
library ("compare_kit_no_tables") {
  delay_model : "table_lookup";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  capacitive_load_unit (1.000000, "pf");
  nom_temperature : 25.000000;
  nom_voltage : 1.800000;
  cell ("sky130_fd_io__top_xres4v2") {
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "inout";
      function : "(A & !B)";
    }
  }
  cell ("sky130_fd_io__top_xres2v2") {
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "inout";
      function : "(A & !B)";
    }
  }
}
