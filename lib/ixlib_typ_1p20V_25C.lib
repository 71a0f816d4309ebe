/* Written by python -m ixlib.liberty, from ngspice runs of python -m ixlib.char on extracted netlists */
library (ixlib_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 2.5074");
    index_2 ("0.0186, 0.0966, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 2.5074");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (ixst_inv_1) {
    area : 12.7008;
    cell_leakage_power : 64.2469;
    leakage_power () {
      value : 51.1696;
      when : "!A";
    }
    leakage_power () {
      value : 77.3242;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00473198;
      rise_capacitance : 0.00473108;
      fall_capacitance : 0.00473287;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1155;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0684615, 0.431397, 1.09814, 2.95348, 4.88618", \
            "0.102987, 0.469542, 1.13714, 2.99283, 4.9256", \
            "0.205807, 0.591678, 1.26107, 3.11778, 5.05083", \
            "0.491644, 1.08607, 1.76399, 3.62533, 5.55973", \
            "0.772293, 1.66792, 2.42676, 4.29902, 6.23631" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0533444, 0.527898, 1.40706, 3.85385, 6.40263", \
            "0.0540681, 0.528131, 1.40721, 3.85393, 6.40268", \
            "0.0885693, 0.528293, 1.40733, 3.85401, 6.40274", \
            "0.160802, 0.574157, 1.40744, 3.85409, 6.40281", \
            "0.21443, 0.749669, 1.45035, 3.85414, 6.40285" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476348, 0.266201, 0.669327, 1.79166, 2.96091", \
            "0.0848821, 0.306332, 0.709794, 1.83224, 3.00151", \
            "0.177598, 0.430854, 0.835858, 1.95895, 3.12837", \
            "0.457254, 0.906813, 1.3388, 2.4685, 3.63952", \
            "0.760809, 1.41983, 1.99067, 3.14114, 4.31675" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0322731, 0.311791, 0.830379, 2.27451, 3.77894", \
            "0.0350363, 0.312068, 0.830609, 2.27466, 3.77905", \
            "0.0618359, 0.312187, 0.830715, 2.27477, 3.77914", \
            "0.102536, 0.392459, 0.838887, 2.27485, 3.77923", \
            "0.129154, 0.532523, 0.942436, 2.2749, 3.77926" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00742874, 0.0141108, 0.0259544, 0.0554291, 0.0944043", \
            "0.00757272, 0.0147198, 0.0266488, 0.0562185, 0.0951347", \
            "0.00975447, 0.0185387, 0.0307531, 0.0606056, 0.0993756", \
            "0.0182108, 0.0338086, 0.0482811, 0.0797286, 0.118131", \
            "0.0267296, 0.0500218, 0.0694809, 0.104339, 0.134238" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00124188, 0.00843416, 0.021642, 0.0584052, 0.0967005", \
            "0.00183123, 0.00963375, 0.0228949, 0.0596841, 0.0979889", \
            "0.00467411, 0.0152303, 0.0288776, 0.065819, 0.104159", \
            "0.01505, 0.0341645, 0.052036, 0.0909052, 0.129701", \
            "0.0260116, 0.0533058, 0.0781497, 0.12245, 0.162622" \
          );
        }
      }
    }
  }
  cell (ixmaj3_1) {
    area : 18.1440;
    cell_leakage_power : 85.0161;
    leakage_power () {
      value : 79.1138;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 90.3059;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 74.3054;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 93.1716;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 81.8465;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 82.7159;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 110.822;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 67.8482;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00400617;
      rise_capacitance : 0.00395568;
      fall_capacitance : 0.00405665;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00343781;
      rise_capacitance : 0.0034576;
      fall_capacitance : 0.00341802;
    }
    pin (C) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00163801;
      rise_capacitance : 0.00163913;
      fall_capacitance : 0.00163688;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.129993, 0.257683, 0.469807, 1.05755, 1.66923", \
            "0.157894, 0.285512, 0.49769, 1.08546, 1.69714", \
            "0.242293, 0.37219, 0.584528, 1.17247, 1.7842", \
            "0.422328, 0.573957, 0.786957, 1.37647, 1.98826", \
            "0.556846, 0.73469, 0.947941, 1.53699, 2.15024" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0313383, 0.186654, 0.489322, 1.33556, 2.2171", \
            "0.0313504, 0.186616, 0.489347, 1.33556, 2.2171", \
            "0.0361221, 0.187291, 0.489464, 1.3356, 2.21712", \
            "0.0614476, 0.1962, 0.493352, 1.338, 2.218", \
            "0.0823904, 0.21079, 0.495829, 1.34065, 2.2212" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.161527, 0.294041, 0.471605, 0.954386, 1.45687", \
            "0.186264, 0.318957, 0.496562, 0.979355, 1.48184", \
            "0.27098, 0.392293, 0.56859, 1.05232, 1.5553", \
            "0.457704, 0.601733, 0.780903, 1.26733, 1.77027", \
            "0.59414, 0.762533, 0.944128, 1.42962, 1.93477" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0353597, 0.162595, 0.387518, 1.04315, 1.72952", \
            "0.0353559, 0.162614, 0.387533, 1.04315, 1.72952", \
            "0.0385057, 0.15607, 0.386586, 1.04447, 1.73091", \
            "0.063014, 0.170007, 0.393713, 1.04829, 1.73259", \
            "0.0835716, 0.187307, 0.39872, 1.052, 1.73745" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.119654, 0.253614, 0.465163, 1.0522, 1.66354", \
            "0.148062, 0.28268, 0.494313, 1.08137, 1.69271", \
            "0.229785, 0.367994, 0.579712, 1.16688, 1.77824", \
            "0.397697, 0.567271, 0.781467, 1.37023, 1.98142", \
            "0.520749, 0.725721, 0.943558, 1.532, 2.14504" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0330045, 0.187824, 0.48847, 1.33461, 2.21618", \
            "0.0328976, 0.187822, 0.488461, 1.33458, 2.21614", \
            "0.0382493, 0.189525, 0.488532, 1.33458, 2.21614", \
            "0.0622281, 0.208573, 0.494746, 1.33695, 2.21657", \
            "0.0841277, 0.235456, 0.500779, 1.34026, 2.22029" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.153908, 0.28374, 0.461198, 0.944001, 1.44649", \
            "0.178058, 0.309379, 0.486885, 0.969703, 1.47219", \
            "0.259922, 0.393872, 0.571686, 1.05457, 1.55707", \
            "0.433878, 0.600265, 0.78491, 1.27079, 1.77295", \
            "0.560796, 0.761374, 0.953505, 1.43903, 1.94381" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0375038, 0.161751, 0.387392, 1.04315, 1.72954", \
            "0.0373983, 0.161755, 0.387385, 1.04313, 1.72952", \
            "0.0411541, 0.163627, 0.387694, 1.04315, 1.72952", \
            "0.0634248, 0.190225, 0.399767, 1.04724, 1.73086", \
            "0.0849265, 0.219125, 0.410794, 1.05221, 1.73626" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.125669, 0.253983, 0.465998, 1.05361, 1.66522", \
            "0.157829, 0.286024, 0.498067, 1.08569, 1.6973", \
            "0.238792, 0.367871, 0.580107, 1.16798, 1.77969", \
            "0.418871, 0.568317, 0.780864, 1.36882, 1.98047", \
            "0.55185, 0.727092, 0.941261, 1.52924, 2.1411" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0312957, 0.187175, 0.48914, 1.33534, 2.21687", \
            "0.0313058, 0.187183, 0.489153, 1.33534, 2.21687", \
            "0.0344425, 0.187001, 0.489358, 1.33556, 2.2171", \
            "0.0550243, 0.195237, 0.491208, 1.33624, 2.21736", \
            "0.0747022, 0.209911, 0.495075, 1.33786, 2.21861" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.160284, 0.282789, 0.459484, 0.942919, 1.44576", \
            "0.191195, 0.31358, 0.490291, 0.973736, 1.47657", \
            "0.266529, 0.389417, 0.566269, 1.04977, 1.55263", \
            "0.435175, 0.578119, 0.758684, 1.24278, 1.74556", \
            "0.556717, 0.723849, 0.910452, 1.39494, 1.89814" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0353309, 0.157897, 0.386894, 1.04411, 1.73054", \
            "0.0354016, 0.158006, 0.386886, 1.04411, 1.73054", \
            "0.0372611, 0.158508, 0.387002, 1.04413, 1.73055", \
            "0.0559195, 0.173601, 0.392868, 1.0456, 1.7313", \
            "0.0748093, 0.194019, 0.4021, 1.04826, 1.73333" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00341656, 0.0036593, 0.0037238, 0.00376043, 0.00377495", \
            "0.00313544, 0.00336482, 0.00343732, 0.00347777, 0.00349278", \
            "0.00298326, 0.00312385, 0.00321487, 0.00328023, 0.00330277", \
            "0.00384639, 0.00377469, 0.00383855, 0.00391944, 0.00395335", \
            "0.00546295, 0.00519003, 0.00520781, 0.00527489, 0.00531079" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00982385, 0.00966772, 0.00970291, 0.00971542, 0.00971848", \
            "0.00957352, 0.00945508, 0.00949614, 0.00951085, 0.00951398", \
            "0.00952407, 0.00966306, 0.00976251, 0.00984503, 0.00988087", \
            "0.0104884, 0.0103964, 0.0104768, 0.0105738, 0.0106176", \
            "0.0121187, 0.0118149, 0.0118527, 0.01194, 0.0119856" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00344286, 0.0033302, 0.00336945, 0.0033818, 0.00338655", \
            "0.00321427, 0.00309661, 0.00314991, 0.00316844, 0.00317141", \
            "0.00312091, 0.0029623, 0.00303747, 0.00307977, 0.00308877", \
            "0.00400726, 0.00372263, 0.00376874, 0.00382302, 0.0038426", \
            "0.00562958, 0.00520691, 0.00519396, 0.00522706, 0.00524587" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00877132, 0.0087654, 0.00880243, 0.00881831, 0.00882399", \
            "0.00845262, 0.00852375, 0.0085679, 0.00858436, 0.00858807", \
            "0.00837702, 0.00846737, 0.00853226, 0.00856643, 0.0085748", \
            "0.00932958, 0.00931341, 0.00935308, 0.0093965, 0.00941088", \
            "0.0109708, 0.0108288, 0.0108086, 0.0108314, 0.0108441" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00365621, 0.00375984, 0.0038201, 0.00385629, 0.00386956", \
            "0.00358843, 0.00368074, 0.0037451, 0.00378321, 0.00379684", \
            "0.00356617, 0.00373499, 0.00382005, 0.00387778, 0.00389886", \
            "0.00407691, 0.00406982, 0.00414516, 0.00422376, 0.00425463", \
            "0.00533019, 0.00513333, 0.00516825, 0.00524097, 0.00527606" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00918918, 0.00938032, 0.00944936, 0.00950232, 0.00952643", \
            "0.00912101, 0.00930318, 0.00937383, 0.00942763, 0.00945191", \
            "0.00910843, 0.00925395, 0.00933656, 0.00939963, 0.00942647", \
            "0.00959899, 0.00958738, 0.00966713, 0.0097466, 0.00977981", \
            "0.0108448, 0.0106791, 0.01072, 0.0107958, 0.0108321" \
          );
        }
      }
    }
  }
  cell (ixstmaj3_1) {
    area : 34.4736;
    cell_leakage_power : 153.072;
    leakage_power () {
      value : 178.14;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 178.301;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 153.963;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 136.576;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 160.903;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 129.997;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 156.53;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 130.168;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00769394;
      rise_capacitance : 0.00765854;
      fall_capacitance : 0.00772935;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00784551;
      rise_capacitance : 0.00784775;
      fall_capacitance : 0.00784328;
    }
    pin (C) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00589926;
      rise_capacitance : 0.00595944;
      fall_capacitance : 0.00583907;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.538493, 0.651293, 0.776112, 1.07743, 1.38615", \
            "0.561068, 0.674122, 0.799123, 1.10054, 1.40928", \
            "0.636174, 0.749538, 0.874653, 1.17613, 1.48487", \
            "1.13874, 1.25227, 1.37752, 1.679, 1.98776", \
            "1.7995, 1.91893, 2.04674, 2.34948, 2.65823" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0565237, 0.14228, 0.280526, 0.6937, 1.13901", \
            "0.0568584, 0.142697, 0.280795, 0.693811, 1.13907", \
            "0.0570052, 0.142898, 0.281003, 0.693899, 1.13912", \
            "0.0572512, 0.143345, 0.28132, 0.694041, 1.13917", \
            "0.0646995, 0.149844, 0.286132, 0.695753, 1.13966" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.496224, 0.612115, 0.731644, 0.987175, 1.23297", \
            "0.519196, 0.635063, 0.754617, 1.01017, 1.25598", \
            "0.589636, 0.705566, 0.825099, 1.08067, 1.32799", \
            "1.00881, 1.12648, 1.24644, 1.50221, 1.74809", \
            "1.53637, 1.66222, 1.78721, 2.04906, 2.29727" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0624085, 0.140558, 0.246496, 0.537151, 0.852424", \
            "0.0623952, 0.140518, 0.246535, 0.537181, 0.852445", \
            "0.0624288, 0.140571, 0.246625, 0.54505, 0.856518", \
            "0.0660718, 0.142888, 0.247855, 0.537625, 0.852651", \
            "0.0779269, 0.154422, 0.25909, 0.547574, 0.859405" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.548539, 0.664432, 0.791, 1.09302, 1.40155", \
            "0.563986, 0.680021, 0.80674, 1.10884, 1.4174", \
            "0.630027, 0.746309, 0.873127, 1.17527, 1.48383", \
            "1.12596, 1.24234, 1.36928, 1.67144, 1.98002", \
            "1.77762, 1.90145, 2.03184, 2.33601, 2.64456" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.057945, 0.144799, 0.28259, 0.69396, 1.13857", \
            "0.0581401, 0.145031, 0.282769, 0.694068, 1.13862", \
            "0.0582535, 0.145282, 0.282998, 0.694155, 1.13867", \
            "0.0581528, 0.145633, 0.283324, 0.694325, 1.13875", \
            "0.0654347, 0.15358, 0.289653, 0.696787, 1.13938" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.500807, 0.622153, 0.745205, 1.00561, 1.25297", \
            "0.518958, 0.640218, 0.763277, 1.02469, 1.27203", \
            "0.584832, 0.707199, 0.834892, 1.09717, 1.34448", \
            "1.00028, 1.13272, 1.26161, 1.52441, 1.7718", \
            "1.52102, 1.65921, 1.79699, 2.06882, 2.3193" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0655584, 0.145338, 0.251681, 0.545127, 0.856671", \
            "0.0656029, 0.145382, 0.251714, 0.545058, 0.85658", \
            "0.0655021, 0.155557, 0.258964, 0.544989, 0.856496", \
            "0.0694753, 0.161442, 0.26154, 0.545832, 0.856833", \
            "0.0785168, 0.182318, 0.27911, 0.559701, 0.865949" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.525969, 0.63943, 0.764618, 1.06612, 1.37487", \
            "0.548619, 0.662262, 0.787541, 1.08911, 1.39787", \
            "0.648202, 0.761996, 0.88737, 1.18898, 1.49774", \
            "1.17178, 1.28571, 1.41119, 1.71283, 2.0216", \
            "1.83409, 1.95313, 2.08114, 2.38378, 2.69254" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0570221, 0.143033, 0.281083, 0.693942, 1.13914", \
            "0.0571762, 0.143189, 0.28125, 0.694007, 1.13918", \
            "0.0573176, 0.143365, 0.281401, 0.694077, 1.13921", \
            "0.0574178, 0.143665, 0.28161, 0.694189, 1.13926", \
            "0.0624482, 0.149247, 0.285779, 0.695437, 1.13953" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.516874, 0.632702, 0.754663, 1.01356, 1.26012", \
            "0.540828, 0.656667, 0.777692, 1.03661, 1.28318", \
            "0.619908, 0.735751, 0.857577, 1.1165, 1.36307", \
            "1.05239, 1.16915, 1.29258, 1.5516, 1.7982", \
            "1.59352, 1.71891, 1.84839, 2.11334, 2.36134" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0623378, 0.140446, 0.252458, 0.541005, 0.854442", \
            "0.062296, 0.140412, 0.252493, 0.541036, 0.854452", \
            "0.0624105, 0.140544, 0.252535, 0.54104, 0.854465", \
            "0.0649402, 0.141708, 0.253268, 0.541305, 0.854586", \
            "0.073127, 0.152634, 0.264707, 0.549607, 0.8596" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0183894, 0.0181223, 0.0182357, 0.0184562, 0.018556", \
            "0.0175576, 0.0172808, 0.0173921, 0.0176127, 0.0177136", \
            "0.0163479, 0.016064, 0.0161693, 0.016382, 0.0164832", \
            "0.0240614, 0.0237498, 0.023829, 0.0240133, 0.0241136", \
            "0.0356046, 0.0350993, 0.0351018, 0.0352479, 0.0353425" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0262026, 0.0258041, 0.0259617, 0.0261963, 0.0263031", \
            "0.0256819, 0.0252761, 0.025431, 0.0256661, 0.0257732", \
            "0.0249355, 0.0245173, 0.02466, 0.0239593, 0.0240401", \
            "0.0280028, 0.0274314, 0.0274971, 0.0276953, 0.0278109", \
            "0.0340287, 0.0331355, 0.0331027, 0.0332484, 0.0333544" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0206162, 0.0203645, 0.0204909, 0.020721, 0.0208216", \
            "0.0193725, 0.0191086, 0.0192338, 0.0194627, 0.0195637", \
            "0.0175607, 0.01729, 0.017408, 0.0176266, 0.0177268", \
            "0.0248195, 0.0245194, 0.024607, 0.0247939, 0.0248932", \
            "0.0361356, 0.0356425, 0.0356606, 0.035813, 0.0359083" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0254014, 0.0249704, 0.0251223, 0.0243887, 0.0244699", \
            "0.0246843, 0.0242454, 0.0243938, 0.0237067, 0.0237876", \
            "0.0237179, 0.0225971, 0.0226929, 0.0228662, 0.0229471", \
            "0.0266922, 0.0256875, 0.025695, 0.0258313, 0.0259152", \
            "0.0326529, 0.0313669, 0.0312715, 0.0313531, 0.0314255" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178477, 0.0175691, 0.0176794, 0.0178952, 0.0179947", \
            "0.0171391, 0.0168562, 0.016964, 0.0171792, 0.0172793", \
            "0.0178852, 0.0175961, 0.0177009, 0.0179103, 0.0180111", \
            "0.0292127, 0.0289088, 0.0289959, 0.0291858, 0.0292856", \
            "0.0435011, 0.0430619, 0.043088, 0.0432496, 0.0433471" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0254553, 0.0250589, 0.0252374, 0.0254501, 0.0255472", \
            "0.0249134, 0.024511, 0.0246502, 0.0248635, 0.0249611", \
            "0.0247453, 0.0243317, 0.0244717, 0.0246785, 0.0247784", \
            "0.0296243, 0.0291074, 0.0292495, 0.0294249, 0.0295273", \
            "0.0374571, 0.0367141, 0.0368498, 0.0369876, 0.0370817" \
          );
        }
      }
    }
  }
  cell (ixdff_1) {
    area : 36.2880;
    cell_leakage_power : 183.106;
    leakage_power () {
      value : 191.524;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 174.687;
      when : "!CLK&D&Q";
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
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00151682;
      rise_capacitance : 0.00151658;
      fall_capacitance : 0.00151706;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.114227, 0.154297, 0.749558" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.150507, 0.169922, 0.67018" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0073932, 0.00725931, 0.0072895, 0.00825879, 0.00993941" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00831022, 0.00818398, 0.00822279, 0.00920409, 0.0108828" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0062728, 0.00613859, 0.0061665, 0.00713229, 0.00881143" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00943627, 0.00930853, 0.00934795, 0.0103335, 0.012015" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00154886;
      rise_capacitance : 0.00154876;
      fall_capacitance : 0.00154897;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.0784219, 0.0561719, -0.100753", \
            "0.111797, 0.0839844, -0.0729406", \
            "0.509672, 0.476297, 0.240909" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.0641562, 0.0252187, -0.288631", \
            "0.0975313, 0.0585938, -0.255256", \
            "0.478719, 0.450906, 0.0585938" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "-0.0298906, -0.00764062, 0.227747", \
            "-0.0632656, -0.0410156, 0.194372", \
            "-0.332028, -0.276403, -0.119478" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.0136719, 0.0470469, 0.439359", \
            "-0.0141406, 0.0136719, 0.405984", \
            "-0.249528, -0.221716, 0.0921344" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00616775, 0.00607597, 0.00613681, 0.00714885, 0.00887054" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00778097, 0.00768569, 0.00776238, 0.00879559, 0.0105227" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.000521871, 0.000444567, 0.000621266, 0.00181175, 0.00363315" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0028443, 0.00278704, 0.0029783, 0.00417357, 0.00598768" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.194602, 0.314438, 0.525519, 1.11243, 1.72374", \
            "0.229555, 0.349379, 0.56047, 1.14739, 1.75869", \
            "0.3157, 0.435544, 0.646624, 1.23355, 1.84485", \
            "0.496161, 0.616118, 0.827272, 1.41422, 2.02552", \
            "0.633582, 0.75385, 0.965023, 1.55199, 2.1633" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.025691, 0.183355, 0.486914, 1.33321, 2.21478", \
            "0.0257131, 0.183377, 0.486914, 1.33321, 2.21478", \
            "0.0257515, 0.183322, 0.486914, 1.33321, 2.21478", \
            "0.0262326, 0.183425, 0.486922, 1.33321, 2.21478", \
            "0.0270305, 0.183401, 0.48693, 1.33321, 2.21478" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.244829, 0.347918, 0.521567, 1.00399, 1.50642", \
            "0.279526, 0.382613, 0.556267, 1.03869, 1.54112", \
            "0.366317, 0.469401, 0.643046, 1.12547, 1.62791", \
            "0.548578, 0.651667, 0.825331, 1.30775, 1.81018", \
            "0.686181, 0.789271, 0.962924, 1.44536, 1.94778" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0244767, 0.145555, 0.381178, 1.04014, 1.72663", \
            "0.0244774, 0.145538, 0.381175, 1.04014, 1.72663", \
            "0.0244879, 0.145597, 0.381167, 1.04015, 1.72664", \
            "0.0245003, 0.145502, 0.381168, 1.04015, 1.72663", \
            "0.024513, 0.145574, 0.381155, 1.04015, 1.72663" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0138951, 0.0141496, 0.0141989, 0.0142291, 0.0142426", \
            "0.0137401, 0.0139933, 0.0140429, 0.0140733, 0.0140865", \
            "0.0137058, 0.0139568, 0.0140075, 0.0140384, 0.014052", \
            "0.0146726, 0.0149128, 0.0149715, 0.0150064, 0.0150215", \
            "0.0164608, 0.016691, 0.0167556, 0.0167956, 0.0168117" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0162426, 0.0164808, 0.0165251, 0.0165556, 0.0165703", \
            "0.0161009, 0.0163389, 0.016383, 0.0164134, 0.0164281", \
            "0.0162334, 0.0164711, 0.0165151, 0.0165452, 0.0165599", \
            "0.017456, 0.0176925, 0.0177352, 0.0177642, 0.0177783", \
            "0.0193308, 0.0195655, 0.0196072, 0.019635, 0.0196485" \
          );
        }
      }
    }
  }
}
