/* Test input of tests/test_flopsheet.py: no two axes share their values, so a swapped read gives another number */
library (datasheet_flop_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234, 0.0648");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  lu_table_template (data_first) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0966, 0.3294, 1.263");
  }
  lu_table_template (clock_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0966, 0.3294, 1.263");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  lu_table_template (pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0966, 0.3294, 1.263");
  }
  cell (dsdff) {
    area : 25.4016;
    cell_leakage_power : 360;
    leakage_power () {
      value : 300;
      when : "!Q";
    }
    leakage_power () {
      value : 420;
      when : "Q";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.0966, 0.3294, 1.263");
          values ("0.21, 0.22, 0.23");
        }
        fall_constraint (pulse) {
          index_1 ("0.0966, 0.3294, 1.263");
          values ("0.31, 0.32, 0.33");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (data_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0966, 0.3294, 1.263");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        fall_constraint (data_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0966, 0.3294, 1.263");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (data_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0966, 0.3294, 1.263");
          values ( \
            "-0.011, -0.012, -0.013", \
            "-0.021, -0.022, -0.023", \
            "-0.031, -0.032, -0.033" \
          );
        }
        fall_constraint (data_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0966, 0.3294, 1.263");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (slew_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.511, 0.512, 0.513", \
            "0.521, 0.522, 0.523", \
            "0.531, 0.532, 0.533" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.611, 0.612, 0.613", \
            "0.621, 0.622, 0.623", \
            "0.631, 0.632, 0.633" \
          );
        }
        fall_transition (slew_first) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
      }
    }
  }
  cell (dsdffr) {
    area : 52.6176;
    cell_leakage_power : 560;
    leakage_power () {
      value : 500;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 510;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 530;
      when : "CLK&D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 640;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 620;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (load_first) {
          index_1 ("0.001, 0.0234, 0.0648");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        rise_transition (load_first) {
          index_1 ("0.001, 0.0234, 0.0648");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (load_first) {
          index_1 ("0.001, 0.0234, 0.0648");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.341, 0.342, 0.343", \
            "0.351, 0.352, 0.353", \
            "0.361, 0.362, 0.363" \
          );
        }
        fall_transition (load_first) {
          index_1 ("0.001, 0.0234, 0.0648");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.141, 0.142, 0.143", \
            "0.151, 0.152, 0.153", \
            "0.161, 0.162, 0.163" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (load_first) {
          index_1 ("0.001, 0.0234, 0.0648");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "9.1, 9.1, 9.1", \
            "9.1, 9.1, 9.1", \
            "9.1, 9.1, 9.1" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.0966, 0.3294, 1.263");
          values ("0.41, 0.42, 0.43");
        }
        fall_constraint (pulse) {
          index_1 ("0.0966, 0.3294, 1.263");
          values ("0.51, 0.52, 0.53");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (clock_first) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.041, -0.042, -0.043", \
            "-0.051, -0.052, -0.053", \
            "-0.061, -0.062, -0.063" \
          );
        }
        fall_constraint (clock_first) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.041, 0.042, 0.043", \
            "0.051, 0.052, 0.053", \
            "0.061, 0.062, 0.063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (clock_first) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.141, 0.142, 0.143", \
            "0.151, 0.152, 0.153", \
            "0.161, 0.162, 0.163" \
          );
        }
        fall_constraint (clock_first) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.241, 0.242, 0.243", \
            "0.251, 0.252, 0.253", \
            "0.261, 0.262, 0.263" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0051;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
