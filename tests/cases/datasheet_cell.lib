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
    }
  }
}
