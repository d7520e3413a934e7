/* Test input, not a characterised pad: an inout PAD driven from OUT, with made-up round figures */
library (inout_pad) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VCCD, 1.8);
  voltage_map (VDDIO, 3.3);
  voltage_map (VSSD, 0);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : typical;
  bus_naming_style : "%s[%d]";
  type (dm_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (P) {
    area : 1;
    pad_cell : true;
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!OE_N";
      related_pg_pin : VDDIO;
      value : 100;
    }
    leakage_power () {
      when : "OE_N";
      related_pg_pin : VDDIO;
      value : 10;
    }
    pin (OUT) {
      direction : input;
      capacitance : 0.01;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.01;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    bus (DM) {
      bus_type : dm_bus;
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      pin ("DM[2]") {
        direction : input;
        capacitance : 0.01;
      }
      pin ("DM[1]") {
        direction : input;
        capacitance : 0.01;
      }
      pin ("DM[0]") {
        direction : input;
        capacitance : 0.01;
      }
    }
    pin (PAD) {
      direction : inout;
      is_pad : true;
      capacitance : 1;
      related_power_pin : VDDIO;
      related_ground_pin : VSSD;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("1");
        }
        cell_fall (scalar) {
          values ("1");
        }
        rise_transition (scalar) {
          values ("1");
        }
        fall_transition (scalar) {
          values ("1");
        }
      }
      internal_power () {
        related_pin : "OUT";
        when : "!OE_N & DM[2]";
        rise_power (scalar) {
          values ("15");
        }
        fall_power (scalar) {
          values ("15");
        }
      }
      internal_power () {
        when : "!OE_N";
        rise_power (scalar) {
          values ("4");
        }
        fall_power (scalar) {
          values ("4");
        }
      }
    }
    pin (IN) {
      direction : output;
      function : "PAD";
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      internal_power () {
        related_pin : "PAD";
        rise_power (scalar) {
          values ("2");
        }
        fall_power (scalar) {
          values ("2");
        }
      }
    }
  }
}
