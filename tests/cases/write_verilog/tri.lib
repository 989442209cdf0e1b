/*
 * probe_tri is a bidirectional pad. The middle entries of the cell_rise and
 * cell_fall tables are unique, so a delay written in the wrong place of a
 * path is caught.
 */
library (probe_tri_typ) {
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
  lu_table_template (delay_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("5, 15, 30");
  }
  lu_table_template (delay_core) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("0.005, 0.02, 0.08");
  }
  power_lut_template (energy_pad) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2");
    index_2 ("5, 15, 30");
  }
  cell (probe_tri) {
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
      when : "!en & !up & !down";
      related_pg_pin : iovdd;
      value : 21.5;
    }
    leakage_power () {
      when : "en";
      related_pg_pin : iovdd;
      value : 23.5;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.015;
    }
    pin (en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.015;
    }
    pin (up) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.015;
    }
    pin (down) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.015;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "a";
      three_state : "!en";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 2.9;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ( \
            "1.0004, 1.0104, 1.0204", \
            "1.1004, 1.1104, 1.1204", \
            "1.2004, 1.2104, 1.2204" \
          );
        }
        rise_transition (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ("1.5, 1.5, 1.5", "1.5, 1.5, 1.5", "1.5, 1.5, 1.5");
        }
        cell_fall (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ( \
            "2.0006, 2.0106, 2.0206", \
            "2.1006, 2.1106, 2.1206", \
            "2.2006, 2.2106, 2.2206" \
          );
        }
        fall_transition (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ("1.4, 1.4, 1.4", "1.4, 1.4, 1.4", "1.4, 1.4, 1.4");
        }
      }
      timing () {
        related_pin : "en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ( \
            "3.0004, 3.0104, 3.0204", \
            "3.1004, 3.1104, 3.1204", \
            "3.2004, 3.2104, 3.2204" \
          );
        }
        rise_transition (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ("1.5, 1.5, 1.5", "1.5, 1.5, 1.5", "1.5, 1.5, 1.5");
        }
        cell_fall (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ( \
            "4.0006, 4.0106, 4.0206", \
            "4.1006, 4.1106, 4.1206", \
            "4.2006, 4.2106, 4.2206" \
          );
        }
        fall_transition (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ("1.4, 1.4, 1.4", "1.4, 1.4, 1.4", "1.4, 1.4, 1.4");
        }
      }
      timing () {
        related_pin : "en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ( \
            "5.0004, 5.0104, 5.0204", \
            "5.1004, 5.1104, 5.1204", \
            "5.2004, 5.2104, 5.2204" \
          );
        }
        cell_fall (delay_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ( \
            "6.0006, 6.0106, 6.0206", \
            "6.1006, 6.1106, 6.1206", \
            "6.2006, 6.2106, 6.2206" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : iovdd;
        rise_power (energy_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ("0.4, 0.4, 0.4", "0.4, 0.4, 0.4", "0.4, 0.4, 0.4");
        }
        fall_power (energy_pad) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("5, 15, 30");
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
      }
    }
    pin (y) {
      direction : output;
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "7.0004, 7.0104, 7.0204", \
            "7.1004, 7.1104, 7.1204", \
            "7.2004, 7.2104, 7.2204" \
          );
        }
        rise_transition (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.07, 0.07, 0.07", "0.07, 0.07, 0.07", "0.07, 0.07, 0.07");
        }
        cell_fall (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "8.0006, 8.0106, 8.0206", \
            "8.1006, 8.1106, 8.1206", \
            "8.2006, 8.2106, 8.2206" \
          );
        }
        fall_transition (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.09, 0.09, 0.09", "0.09, 0.09, 0.09", "0.09, 0.09, 0.09");
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "9.0004, 9.0104, 9.0204", \
            "9.1004, 9.1104, 9.1204", \
            "9.2004, 9.2104, 9.2204" \
          );
        }
        rise_transition (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.07, 0.07, 0.07", "0.07, 0.07, 0.07", "0.07, 0.07, 0.07");
        }
        cell_fall (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "10.0006, 10.0106, 10.0206", \
            "10.1006, 10.1106, 10.1206", \
            "10.2006, 10.2106, 10.2206" \
          );
        }
        fall_transition (delay_core) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.09, 0.09, 0.09", "0.09, 0.09, 0.09", "0.09, 0.09, 0.09");
        }
      }
    }
  }
}
