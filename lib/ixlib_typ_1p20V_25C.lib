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
  cell (ixst_inv_1) {
    area : 12.7008;
    cell_leakage_power : 76.8575;
    leakage_power () {
      value : 70.8819;
      when : "!A";
    }
    leakage_power () {
      value : 82.8331;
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
      capacitance : 0.00476545;
      rise_capacitance : 0.00476661;
      fall_capacitance : 0.0047643;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1135;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0818634, 0.476741, 1.20253, 3.22245, 5.32665", \
            "0.116906, 0.516979, 1.24392, 3.26429, 5.36861", \
            "0.238264, 0.649666, 1.37885, 3.40052, 5.50517", \
            "0.617354, 1.18545, 1.92364, 3.95044, 6.05664", \
            "1.01463, 1.85758, 2.64174, 4.68016, 6.78944" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0621978, 0.546943, 1.44559, 3.94695, 6.55259", \
            "0.0626488, 0.547293, 1.44584, 3.94707, 6.55267", \
            "0.0849964, 0.547494, 1.446, 3.94719, 6.55276", \
            "0.143313, 0.563552, 1.44615, 3.94731, 6.55286", \
            "0.18656, 0.675613, 1.45287, 3.94737, 6.55291" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0528821, 0.277596, 0.6926, 1.8481, 3.05192", \
            "0.0910032, 0.319419, 0.734796, 1.89044, 3.09429", \
            "0.193503, 0.449982, 0.867309, 2.02376, 3.22779", \
            "0.517508, 0.952077, 1.39312, 2.5579, 3.76397", \
            "0.875884, 1.51186, 2.07459, 3.26146, 4.47334" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0366877, 0.317649, 0.839125, 2.2912, 3.80389", \
            "0.0384121, 0.317982, 0.839355, 2.29134, 3.80398", \
            "0.0632721, 0.318133, 0.839496, 2.29145, 3.80406", \
            "0.100282, 0.377381, 0.841917, 2.29154, 3.80415", \
            "0.124196, 0.500388, 0.916817, 2.29158, 3.80418" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095647, 0.024404, 0.0511555, 0.121442, 0.204599", \
            "0.00993801, 0.02556, 0.0524548, 0.122864, 0.205964", \
            "0.0144619, 0.0320626, 0.0593343, 0.130081, 0.213044", \
            "0.0305631, 0.0579337, 0.087635, 0.160083, 0.242694", \
            "0.0462506, 0.0868453, 0.123037, 0.199117, 0.281725" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00229391, 0.0125065, 0.031294, 0.0836049, 0.138099", \
            "0.00308631, 0.0141406, 0.0330008, 0.0853456, 0.13985", \
            "0.00686117, 0.0213714, 0.0407255, 0.0932666, 0.147818", \
            "0.0209374, 0.0457535, 0.0702121, 0.125103, 0.180213", \
            "0.0355476, 0.0706268, 0.103792, 0.165201, 0.221982" \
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
}
