/* Test input of tests/test_datasheet.py: both axes share their index values, so a swapped read gives another number */
library (datasheet_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.03");
    index_2 ("0.01, 0.02, 0.03");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.03");
    index_2 ("0.01, 0.02, 0.03");
  }
  power_lut_template (energy_first) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.03");
    index_2 ("0.01, 0.02, 0.03");
  }
  cell (dsinv) {
    area : 5.4432;
    cell_leakage_power : 60;
    leakage_power () {
      value : 40;
      when : "!A";
    }
    leakage_power () {
      value : 80;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (load_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "0.211, 0.221, 0.231", \
            "0.212, 0.222, 0.232", \
            "0.213, 0.223, 0.233" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "0.61, 0.62, 0.63", \
            "0.71, 0.72, 0.73", \
            "0.81, 0.82, 0.83" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "-0.89, -0.88, -0.87", \
            "-0.79, -0.78, -0.77", \
            "-0.69, -0.68, -0.67" \
          );
        }
      }
    }
  }
  cell (dsmaj) {
    area : 7.2576;
    cell_leakage_power : 135;
    leakage_power () {
      value : 100;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 110;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 120;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 130;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 140;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 150;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 160;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 170;
      when : "A&B&C";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "1.11, 1.12, 1.13", \
            "1.21, 1.22, 1.23", \
            "1.31, 1.32, 1.33" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "2.11, 2.12, 2.13", \
            "2.21, 2.22, 2.23", \
            "2.31, 2.32, 2.33" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "3.11, 3.12, 3.13", \
            "3.21, 3.22, 3.23", \
            "3.31, 3.32, 3.33" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.11, 4.12, 4.13", \
            "4.21, 4.22, 4.23", \
            "4.31, 4.32, 4.33" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "2.11, 2.12, 2.13", \
            "2.21, 2.22, 2.23", \
            "2.31, 2.32, 2.33" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "3.11, 3.12, 3.13", \
            "3.21, 3.22, 3.23", \
            "3.31, 3.32, 3.33" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.11, 4.12, 4.13", \
            "4.21, 4.22, 4.23", \
            "4.31, 4.32, 4.33" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "5.11, 5.12, 5.13", \
            "5.21, 5.22, 5.23", \
            "5.31, 5.32, 5.33" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "3.11, 3.12, 3.13", \
            "3.21, 3.22, 3.23", \
            "3.31, 3.32, 3.33" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.11, 4.12, 4.13", \
            "4.21, 4.22, 4.23", \
            "4.31, 4.32, 4.33" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "5.11, 5.12, 5.13", \
            "5.21, 5.22, 5.23", \
            "5.31, 5.32, 5.33" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "6.11, 6.12, 6.13", \
            "6.21, 6.22, 6.23", \
            "6.31, 6.32, 6.33" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "5.11, 5.12, 5.13", \
            "5.21, 5.22, 5.23", \
            "5.31, 5.32, 5.33" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "6.11, 6.12, 6.13", \
            "6.21, 6.22, 6.23", \
            "6.31, 6.32, 6.33" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "6.11, 6.12, 6.13", \
            "6.21, 6.22, 6.23", \
            "6.31, 6.32, 6.33" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "7.11, 7.12, 7.13", \
            "7.21, 7.22, 7.23", \
            "7.31, 7.32, 7.33" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "7.11, 7.12, 7.13", \
            "7.21, 7.22, 7.23", \
            "7.31, 7.32, 7.33" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "8.11, 8.12, 8.13", \
            "8.21, 8.22, 8.23", \
            "8.31, 8.32, 8.33" \
          );
        }
      }
    }
  }
  cell (dsvote) {
    area : 10.8864;
    cell_leakage_power : 270;
    leakage_power () {
      value : 200;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 220;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 240;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 260;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 280;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 300;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 320;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 340;
      when : "A&B&C";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.006;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "2.22, 2.24, 2.26", \
            "2.42, 2.44, 2.46", \
            "2.62, 2.64, 2.66" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.22, 4.24, 4.26", \
            "4.42, 4.44, 4.46", \
            "4.62, 4.64, 4.66" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "3.732, 3.744, 3.756", \
            "3.852, 3.864, 3.876", \
            "3.972, 3.984, 3.996" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.932, 4.944, 4.956", \
            "5.052, 5.064, 5.076", \
            "5.172, 5.184, 5.196" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "3.165, 3.18, 3.195", \
            "3.315, 3.33, 3.345", \
            "3.465, 3.48, 3.495" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.665, 4.68, 4.695", \
            "4.815, 4.83, 4.845", \
            "4.965, 4.98, 4.995" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.932, 4.944, 4.956", \
            "5.052, 5.064, 5.076", \
            "5.172, 5.184, 5.196" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "6.132, 6.144, 6.156", \
            "6.252, 6.264, 6.276", \
            "6.372, 6.384, 6.396" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "9.33, 9.36, 9.39", \
            "9.63, 9.66, 9.69", \
            "9.93, 9.96, 9.99" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "12.33, 12.36, 12.39", \
            "12.63, 12.66, 12.69", \
            "12.93, 12.96, 12.99" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "6.132, 6.144, 6.156", \
            "6.252, 6.264, 6.276", \
            "6.372, 6.384, 6.396" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "7.332, 7.344, 7.356", \
            "7.452, 7.464, 7.476", \
            "7.572, 7.584, 7.596" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "6.3875, 6.4, 6.4125", \
            "6.5125, 6.525, 6.5375", \
            "6.6375, 6.65, 6.6625" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "7.6375, 7.65, 7.6625", \
            "7.7625, 7.775, 7.7875", \
            "7.8875, 7.9, 7.9125" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "4.888, 4.896, 4.904", \
            "4.968, 4.976, 4.984", \
            "5.048, 5.056, 5.064" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "5.688, 5.696, 5.704", \
            "5.768, 5.776, 5.784", \
            "5.848, 5.856, 5.864" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "7.11, 7.12, 7.13", \
            "7.21, 7.22, 7.23", \
            "7.31, 7.32, 7.33" \
          );
        }
        fall_power (energy_first) {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "8.11, 8.12, 8.13", \
            "8.21, 8.22, 8.23", \
            "8.31, 8.32, 8.33" \
          );
        }
      }
    }
  }
}
