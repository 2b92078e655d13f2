/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_tt_zb) {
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
    cell_leakage_power : 62.5293;
    leakage_power () {
      when : "!A";
      value : 40.945;
    }
    leakage_power () {
      when : "A";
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
      capacitance : 0.00366057;
      rise_capacitance : 0.00366057;
      fall_capacitance : 0.00366057;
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
            "0.016018, 0.024291, 0.0453228, 0.104732, 0.272019", \
            "0.0275263, 0.0367062, 0.0577779, 0.117386, 0.284859", \
            "0.0437704, 0.0615399, 0.0915638, 0.151903, 0.319291", \
            "0.065424, 0.0970428, 0.152917, 0.247526, 0.419533", \
            "0.0912975, 0.143309, 0.239268, 0.411467, 0.687723" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0113989, 0.0226082, 0.0524937, 0.138426, 0.381299", \
            "0.0165524, 0.0246075, 0.0525316, 0.138436, 0.381305", \
            "0.0330577, 0.0438598, 0.0642728, 0.139349, 0.381499", \
            "0.0634378, 0.0838836, 0.11842, 0.179618, 0.385708", \
            "0.122674, 0.158318, 0.221659, 0.329197, 0.505709" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142368, 0.0206951, 0.0370973, 0.0835467, 0.214447", \
            "0.0258454, 0.0338489, 0.0503601, 0.0969353, 0.227954", \
            "0.0429028, 0.0586151, 0.0848423, 0.133279, 0.264115", \
            "0.067966, 0.0968707, 0.146861, 0.229914, 0.369476", \
            "0.10342, 0.152583, 0.241397, 0.396377, 0.63921" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00831153, 0.0164862, 0.0382895, 0.100956, 0.278076", \
            "0.0135643, 0.0189123, 0.0384263, 0.101038, 0.278109", \
            "0.0286332, 0.0370752, 0.0517842, 0.10297, 0.278344", \
            "0.0583122, 0.0750481, 0.102249, 0.147584, 0.286415", \
            "0.117684, 0.148764, 0.201539, 0.286844, 0.419091" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00181275, 0.00198108, 0.00211387, 0.00218522, 0.00221419", \
            "0.00163341, 0.00173708, 0.00191037, 0.00207852, 0.00217019", \
            "0.00175502, 0.00174147, 0.00178636, 0.00193041, 0.00208618", \
            "0.00253651, 0.00235136, 0.00214624, 0.00200829, 0.00203116", \
            "0.00532257, 0.00483081, 0.0041341, 0.00332825, 0.00266312" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00200005, 0.00215976, 0.00226844, 0.00232184, 0.00234273", \
            "0.00177544, 0.0019092, 0.00209373, 0.00223986, 0.00231034", \
            "0.0018559, 0.00186204, 0.00194535, 0.00211186, 0.00224821", \
            "0.0026065, 0.00242514, 0.00223979, 0.00215083, 0.00220746", \
            "0.00536883, 0.0048644, 0.00415258, 0.0033636, 0.00276837" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 500.234;
    leakage_power () {
      when : "!A";
      value : 327.559;
    }
    leakage_power () {
      when : "A";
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
      capacitance : 0.0255779;
      rise_capacitance : 0.0255779;
      fall_capacitance : 0.0255779;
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
            "0.0138922, 0.0221622, 0.0431611, 0.102539, 0.269813", \
            "0.0246434, 0.0346875, 0.0557119, 0.115255, 0.282682", \
            "0.0387435, 0.0580522, 0.0892831, 0.149833, 0.317325", \
            "0.0571992, 0.0911567, 0.149035, 0.245153, 0.417603", \
            "0.0784181, 0.133939, 0.232905, 0.407462, 0.685261" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00925983, 0.0204668, 0.0503502, 0.136285, 0.379157", \
            "0.0154505, 0.0230359, 0.0503745, 0.136354, 0.379177", \
            "0.0304531, 0.042231, 0.0629454, 0.137212, 0.379333", \
            "0.0584598, 0.0806083, 0.116531, 0.178352, 0.383325", \
            "0.114182, 0.152375, 0.21809, 0.32744, 0.504303" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0125078, 0.0189792, 0.0353642, 0.0817963, 0.212688", \
            "0.0233201, 0.0320973, 0.0486991, 0.0952261, 0.226202", \
            "0.038374, 0.0555148, 0.0828307, 0.131628, 0.262366", \
            "0.0602716, 0.091483, 0.143387, 0.227838, 0.367842", \
            "0.0910487, 0.143699, 0.235475, 0.392763, 0.637076" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00675054, 0.0149537, 0.0367276, 0.0993948, 0.276516", \
            "0.0126151, 0.0179601, 0.0369903, 0.0994839, 0.276548", \
            "0.0266694, 0.0359052, 0.0510457, 0.101483, 0.276809", \
            "0.0542362, 0.0725512, 0.100978, 0.146881, 0.285022", \
            "0.110193, 0.143929, 0.198731, 0.285427, 0.418463" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0101692, 0.0115231, 0.0125217, 0.0130323, 0.0132323", \
            "0.00916879, 0.00988249, 0.0111127, 0.0122993, 0.0129323", \
            "0.0104515, 0.0101951, 0.0103886, 0.0113243, 0.0123722", \
            "0.0171012, 0.0153531, 0.0135055, 0.0122042, 0.0121521", \
            "0.0399945, 0.0356293, 0.0296872, 0.0229888, 0.0174518" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0121188, 0.0134493, 0.014278, 0.014662, 0.0148081", \
            "0.0107623, 0.0117204, 0.0130602, 0.014097, 0.0145862", \
            "0.0117817, 0.0116672, 0.0121436, 0.0132547, 0.0141772", \
            "0.018231, 0.016496, 0.0147842, 0.0138394, 0.0140401", \
            "0.0409715, 0.0364886, 0.030402, 0.0238086, 0.0187985" \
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
