/*
 * probe cells for tests/write_verilog.test. Every cell_rise and cell_fall
 * entry is unique, and the Verilog must carry the entry at the middle of
 * each table.
 */
library (probe_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("0.005, 0.02, 0.08");
  }
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
  }
  lu_table_template (delay_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.5, 2");
    index_2 ("0.01, 0.08");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("0.005, 0.02, 0.08");
  }
  cell (probe_in) {
    pad_cell : true;
    area : 14400;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      when : "!pad&!en";
      related_pg_pin : iovdd;
      value : 12.5;
    }
    leakage_power () {
      when : "pad&en";
      related_pg_pin : iovdd;
      value : 14.5;
    }
    leakage_power () {
      related_pg_pin : iovdd;
      value : 13.5;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.5;
      rise_capacitance : 0.52;
      fall_capacitance : 0.48;
    }
    pin (en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002;
    }
    pin (p2c) {
      direction : output;
      function : "pad & en";
      related_power_pin : vdd;
      related_ground_pin : vss;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.07, 0.07, 0.07", "0.07, 0.07, 0.07", "0.07, 0.07, 0.07");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "2.0006, 2.0106, 2.0206", \
            "2.1006, 2.1106, 2.1206", \
            "2.2006, 2.2106, 2.2206" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.09, 0.09, 0.09", "0.09, 0.09, 0.09", "0.09, 0.09, 0.09");
        }
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "1.0004, 1.0104, 1.0204", \
            "1.1004, 1.1104, 1.1204", \
            "1.2004, 1.2104, 1.2204" \
          );
        }
      }
      timing () {
        related_pin : "en";
        timing_sense : positive_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.01, \
            0.02, 0.04, 0.08");
          values ( \
            "3.0004, 3.0104, 3.0204, 3.0304, 3.0404", \
            "3.1004, 3.1104, 3.1204, 3.1304, 3.1404", \
            "3.2004, 3.2104, 3.2204, 3.2304, 3.2404" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "4.0006, 4.0106, 4.0206, 4.0306, 4.0406", \
            "4.1006, 4.1106, 4.1206, 4.1306, 4.1406", \
            "4.2006, 4.2106, 4.2206, 4.2306, 4.2406" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (energy_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.01, 0.02, 0.03", "0.01, 0.02, 0.03", "0.01, 0.02, 0.03");
        }
        fall_power (energy_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("-0.01, -0.02, -0.03", "-0.01, -0.02, -0.03", "-0.01, -0.02, -0.03");
        }
      }
    }
    pin (p2c_n) {
      direction : output;
      function : "!pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      /* the middle of a 4 x 2 table is row 1, column 0 */
      timing () {
        related_pin : "pad";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x2) {
          index_1 ("0.05, 0.1, 0.5, 2");
          index_2 ("0.01, 0.08");
          values ( \
            "5.0004, 5.0104", \
            "5.1004, 5.1104", \
            "5.2004, 5.2104", \
            "5.3004, 5.3104" \
          );
        }
        cell_fall (delay_4x2) {
          index_1 ("0.05, 0.1, 0.5, 2");
          index_2 ("0.01, 0.08");
          values ( \
            "6.0006, 6.0106", \
            "6.1006, 6.1106", \
            "6.2006, 6.2106", \
            "6.3006, 6.3106" \
          );
        }
      }
    }
  }
}
