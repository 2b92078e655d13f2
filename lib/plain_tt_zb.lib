/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_tt_zb) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_zb) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_zb;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.2);
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (kb_inv_1_plain) {
    area : 6.6528;
    cell_leakage_power : 62.5293;
    leakage_power () {
      when : "!A&Y";
      value : 40.945;
    }
    leakage_power () {
      when : "A&!Y";
      value : 84.1135;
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00365449;
      rise_capacitance : 0.00365398;
      fall_capacitance : 0.00365499;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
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
            "0.0160022, 0.0242878, 0.0453273, 0.104739, 0.272028", \
            "0.027508, 0.036688, 0.0577876, 0.117483, 0.28497", \
            "0.0437399, 0.0615224, 0.0915647, 0.151913, 0.319574", \
            "0.0653673, 0.097008, 0.152902, 0.247551, 0.419687", \
            "0.0912201, 0.143274, 0.23926, 0.411517, 0.68779" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0113829, 0.0225847, 0.0524706, 0.138406, 0.381279", \
            "0.0165426, 0.0245441, 0.0524667, 0.138406, 0.381279", \
            "0.0330139, 0.0437903, 0.0641512, 0.139025, 0.381279", \
            "0.0633521, 0.0837761, 0.118236, 0.179253, 0.384868", \
            "0.122415, 0.158067, 0.22145, 0.328969, 0.504879" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142247, 0.0206959, 0.0371065, 0.0835578, 0.214459", \
            "0.0258285, 0.0338415, 0.0503811, 0.0970475, 0.228073", \
            "0.0428723, 0.0585986, 0.0848455, 0.133322, 0.264445", \
            "0.0679234, 0.0968471, 0.146861, 0.229963, 0.369591", \
            "0.10338, 0.152564, 0.241378, 0.396445, 0.639491" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00830056, 0.0164709, 0.0382664, 0.100939, 0.278062", \
            "0.0135475, 0.0188678, 0.0383055, 0.100939, 0.278061", \
            "0.0285864, 0.036994, 0.0516162, 0.102599, 0.278062", \
            "0.0582169, 0.0749494, 0.102124, 0.147299, 0.285468", \
            "0.117421, 0.148586, 0.201297, 0.286503, 0.418001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00443479, 0.00460216, 0.00473514, 0.00480678, 0.00483572", \
            "0.00425793, 0.00436115, 0.00453343, 0.00470078, 0.00479171", \
            "0.00437999, 0.00436625, 0.00441063, 0.00455257, 0.00470671", \
            "0.00516153, 0.00497602, 0.0047705, 0.00463164, 0.00465068", \
            "0.00794812, 0.00745585, 0.00675843, 0.00595168, 0.00528361" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000625849, -0.000466739, -0.000357199, -0.000303425, -0.000282353", \
            "-0.000855166, -0.00072177, -0.000537975, -0.000392254, -0.000320749", \
            "-0.00077563, -0.000769727, -0.000686853, -0.000521743, -0.000386735", \
            "-2.51643e-05, -0.000206866, -0.000392645, -0.000482627, -0.000429173", \
            "0.00273742, 0.00223244, 0.00152, 0.000730038, 0.000132165" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 500.234;
    leakage_power () {
      when : "!A&Y";
      value : 327.559;
    }
    leakage_power () {
      when : "A&!Y";
      value : 672.909;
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.0255439;
      rise_capacitance : 0.0255404;
      fall_capacitance : 0.0255474;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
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
            "0.0138741, 0.0221577, 0.0431655, 0.102548, 0.269821", \
            "0.0246226, 0.0346746, 0.0557107, 0.115338, 0.282783", \
            "0.0387095, 0.0580349, 0.089275, 0.149849, 0.317433", \
            "0.0571431, 0.0911305, 0.149037, 0.245157, 0.417628", \
            "0.0783452, 0.133903, 0.232895, 0.407518, 0.685357" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00924983, 0.0204369, 0.0503277, 0.136265, 0.379138", \
            "0.0154356, 0.0229879, 0.0503286, 0.136266, 0.379138", \
            "0.0303974, 0.0421551, 0.0628032, 0.13702, 0.379138", \
            "0.058346, 0.0805048, 0.116378, 0.17797, 0.382907", \
            "0.113864, 0.152152, 0.217796, 0.327023, 0.503613" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124956, 0.0189803, 0.0353738, 0.0818074, 0.2127", \
            "0.0233054, 0.0320982, 0.0487067, 0.0953273, 0.226327", \
            "0.0383472, 0.0555077, 0.0828424, 0.131661, 0.262728", \
            "0.0602286, 0.0914668, 0.143406, 0.22786, 0.367935", \
            "0.0909727, 0.143683, 0.235501, 0.392858, 0.63735" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00676044, 0.0149159, 0.0367086, 0.0993789, 0.276502", \
            "0.0126015, 0.0179057, 0.0368451, 0.0993789, 0.276502", \
            "0.0266284, 0.0358517, 0.0508829, 0.10124, 0.276502", \
            "0.0541411, 0.0724536, 0.100807, 0.14664, 0.284153", \
            "0.109921, 0.143674, 0.198475, 0.28512, 0.417321" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0283914, 0.0297378, 0.0307405, 0.031256, 0.0314577", \
            "0.0274152, 0.0281224, 0.0293455, 0.030524, 0.0311577", \
            "0.0286986, 0.028441, 0.0286294, 0.0295489, 0.0305876", \
            "0.0353495, 0.0335985, 0.0317482, 0.0304378, 0.0303575", \
            "0.0582472, 0.0538765, 0.0479287, 0.0412222, 0.0356669" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00614641, -0.00481759, -0.00398092, -0.00359411, -0.00344654", \
            "-0.00753099, -0.00657589, -0.0052414, -0.00420775, -0.00371058", \
            "-0.00651761, -0.006634, -0.00616097, -0.00506079, -0.00414865", \
            "-6.82452e-05, -0.00180646, -0.00352187, -0.00447481, -0.00429917", \
            "0.0226751, 0.018187, 0.0120951, 0.00549361, 0.000462414" \
          );
        }
      }
    }
  }
  cell (kb_biastap_plain) {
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
  }
  cell (kb_fill_1_plain) {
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
  }
  cell (kb_fill_2_plain) {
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
  }
  cell (kb_fill_4_plain) {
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
  }
  cell (kb_endcap_plain) {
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
  }
}
