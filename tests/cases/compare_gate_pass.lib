/* Test input: a written library of the made-up pad of tests/cases/compare_kit.lib whose median delay error is 24.9 %, for tests/test_compare.py */
library ("compare_gate_pass") {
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
    index_1 ("1");
    variable_2 : "total_output_net_capacitance";
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_io__top_xres4v2") {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : inout;
      function : "A & !B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B & C";
        cell_rise ("delay_slew_load") {
          index_1 ("0.1");
          index_2 ("1.1, 1.3, 2.1");
          values ("1.1, 1.8735, 1.5");
        }
      }
    }
  }
}
