/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_ss_zb) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_zb) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_zb;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.08);
  voltage_map (VPW, 0);
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (kb_inv_1) {
    area : 6.6528;
    cell_leakage_power : 327.42;
    leakage_power () {
      when : "!A";
      value : 146.509;
    }
    leakage_power () {
      when : "A";
      value : 508.332;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00353327;
      rise_capacitance : 0.00353327;
      fall_capacitance : 0.00353328;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0234495, 0.0362867, 0.0690606, 0.162092, 0.424391", \
            "0.0362187, 0.0489804, 0.0820756, 0.175394, 0.437887", \
            "0.0613081, 0.0821405, 0.11796, 0.211485, 0.473972", \
            "0.097013, 0.137364, 0.204963, 0.316457, 0.579069", \
            "0.142403, 0.213711, 0.339951, 0.551838, 0.877374" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0179756, 0.0353106, 0.0815312, 0.214415, 0.589966", \
            "0.0197313, 0.0353169, 0.0815636, 0.214427, 0.58998", \
            "0.0388119, 0.0506193, 0.0855781, 0.214503, 0.59002", \
            "0.0787048, 0.101407, 0.139087, 0.232942, 0.590254", \
            "0.153987, 0.198351, 0.271698, 0.389514, 0.65024" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.021117, 0.0317631, 0.0590171, 0.136532, 0.355181", \
            "0.0342668, 0.0449748, 0.0725472, 0.150255, 0.369041", \
            "0.0591205, 0.0779917, 0.109552, 0.187406, 0.40609", \
            "0.0973119, 0.134155, 0.195575, 0.295512, 0.513995", \
            "0.151762, 0.218376, 0.334633, 0.527523, 0.820912" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0140081, 0.0275577, 0.0636604, 0.167466, 0.460846", \
            "0.0160923, 0.0277414, 0.0636872, 0.167513, 0.460864", \
            "0.0340994, 0.0438579, 0.0689532, 0.167514, 0.461004", \
            "0.0724849, 0.0916065, 0.122498, 0.190298, 0.461125", \
            "0.147643, 0.18671, 0.248902, 0.34565, 0.534429" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0015782, 0.00168741, 0.0017579, 0.00179187, 0.00180478", \
            "0.00139082, 0.00150366, 0.0016393, 0.00173816, 0.00178378", \
            "0.00135115, 0.00139472, 0.00149538, 0.00163634, 0.00173676", \
            "0.00157358, 0.00152171, 0.00149462, 0.00154279, 0.0016557", \
            "0.00256561, 0.00234177, 0.00207096, 0.00182033, 0.00170254" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00173355, 0.00183136, 0.00188918, 0.00191579, 0.00192588", \
            "0.00153147, 0.00165707, 0.00178824, 0.00187269, 0.00190949", \
            "0.0014712, 0.00152818, 0.00164783, 0.00178705, 0.00187271", \
            "0.00170194, 0.00165219, 0.0016341, 0.00170073, 0.00181008", \
            "0.00273697, 0.00252085, 0.00224656, 0.00199144, 0.00187994" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 2618.79;
    leakage_power () {
      when : "!A";
      value : 1170.99;
    }
    leakage_power () {
      when : "A";
      value : 4066.59;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.0245595;
      rise_capacitance : 0.0245595;
      fall_capacitance : 0.0245595;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      function : "!A";
      max_capacitance : 0.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0198429, 0.0327199, 0.0654634, 0.158462, 0.420746", \
            "0.0327804, 0.0455568, 0.0785699, 0.171813, 0.434262", \
            "0.0546064, 0.0775918, 0.114586, 0.207977, 0.470537", \
            "0.0850741, 0.129207, 0.199837, 0.313094, 0.575518", \
            "0.122795, 0.199782, 0.330944, 0.546478, 0.874035" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0144269, 0.0317533, 0.0779708, 0.210859, 0.58641", \
            "0.0173647, 0.0320388, 0.077983, 0.210887, 0.586424", \
            "0.0359736, 0.0489992, 0.0827312, 0.210935, 0.58644", \
            "0.0726074, 0.0977974, 0.137105, 0.230284, 0.586663", \
            "0.142343, 0.190747, 0.267603, 0.387448, 0.647668" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0180273, 0.0287225, 0.0559588, 0.133452, 0.352092", \
            "0.0310184, 0.0420443, 0.0695508, 0.147213, 0.365963", \
            "0.0530196, 0.0738507, 0.106677, 0.184448, 0.403035", \
            "0.0862677, 0.12668, 0.190905, 0.292671, 0.511019", \
            "0.13314, 0.205322, 0.326291, 0.522684, 0.817966" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0112428, 0.0247795, 0.060887, 0.164692, 0.458071", \
            "0.0144985, 0.0253426, 0.0609234, 0.164713, 0.458091", \
            "0.0318841, 0.0425259, 0.0669789, 0.164792, 0.458245", \
            "0.0674602, 0.0887762, 0.121011, 0.188315, 0.458216", \
            "0.137276, 0.180351, 0.245603, 0.344228, 0.532693" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00881999, 0.00975085, 0.0102908, 0.010534, 0.0106249", \
            "0.00761924, 0.0084628, 0.00945972, 0.010162, 0.0104819", \
            "0.00756598, 0.00781984, 0.00849656, 0.00947083, 0.0101647", \
            "0.00960673, 0.00904319, 0.00869212, 0.00891438, 0.00963829", \
            "0.0179684, 0.0158762, 0.0134928, 0.0113231, 0.010207" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0104226, 0.0112815, 0.0117286, 0.0119203, 0.0119907", \
            "0.00907216, 0.0100394, 0.0110187, 0.0116225, 0.0118783", \
            "0.00890539, 0.00925231, 0.010073, 0.0110409, 0.0116302", \
            "0.011041, 0.0104895, 0.010192, 0.01054, 0.0112386", \
            "0.0197182, 0.0177201, 0.0153092, 0.0130836, 0.0119896" \
          );
        }
      }
    }
  }
  cell (kb_biastap) {
    area : 4.4352;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_1) {
    area : 2.2176;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_2) {
    area : 4.4352;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_4) {
    area : 8.8704;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_endcap) {
    area : 19.9584;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
}
