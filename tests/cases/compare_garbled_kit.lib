/* Test input: a garbled kit Liberty, a semicolon missing on line 5, for tests/test_compare.py */
library ("compare_garbled_kit") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  nom_temperature : 25.000000
  nom_voltage : 1.800000;
  cell ("sky130_fd_io__top_xres4v2") {
  }
}
