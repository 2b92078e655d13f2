/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_ss_zb) {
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
    cell_leakage_power : 327.42;
    leakage_power () {
      when : "!A&Y";
      value : 146.509;
    }
    leakage_power () {
      when : "A&!Y";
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00352717;
      rise_capacitance : 0.00352667;
      fall_capacitance : 0.00352768;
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
            "0.023426, 0.0362819, 0.0690619, 0.162095, 0.424395", \
            "0.0361985, 0.0489634, 0.0820855, 0.175502, 0.438007", \
            "0.0612683, 0.0821199, 0.117938, 0.211533, 0.474344", \
            "0.0969353, 0.137324, 0.204955, 0.316422, 0.579232", \
            "0.14227, 0.213648, 0.33994, 0.551863, 0.877365" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0179526, 0.0352819, 0.0814994, 0.214385, 0.589937", \
            "0.0197096, 0.0352804, 0.0814995, 0.214385, 0.589937", \
            "0.0387746, 0.0505478, 0.0854793, 0.214385, 0.589937", \
            "0.0785931, 0.101305, 0.138987, 0.232656, 0.589937", \
            "0.153768, 0.198124, 0.271509, 0.389177, 0.649654" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0210971, 0.0317609, 0.0590224, 0.136538, 0.355188", \
            "0.0342493, 0.044962, 0.0725649, 0.150375, 0.369167", \
            "0.059088, 0.0779736, 0.109538, 0.187485, 0.406482", \
            "0.0972441, 0.134128, 0.195571, 0.295526, 0.51419", \
            "0.151649, 0.218319, 0.334603, 0.527594, 0.821049" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0139914, 0.0275264, 0.0636329, 0.167443, 0.460823", \
            "0.0160631, 0.0276897, 0.0636323, 0.167443, 0.460823", \
            "0.0340628, 0.0437967, 0.068832, 0.167443, 0.460823", \
            "0.0723956, 0.091516, 0.122368, 0.18996, 0.460823", \
            "0.147414, 0.186515, 0.2487, 0.345336, 0.533471" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00362842, 0.00373718, 0.00380777, 0.00384177, 0.00385452", \
            "0.00344225, 0.00355501, 0.00369016, 0.00378866, 0.0038335", \
            "0.00340297, 0.00344642, 0.00354681, 0.00368671, 0.00378646", \
            "0.00362533, 0.00357333, 0.00354599, 0.00359389, 0.00370534", \
            "0.00461754, 0.00439341, 0.00412223, 0.00387123, 0.00375198" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000318586, -0.000221284, -0.000163134, -0.000136273, -0.000125671", \
            "-0.000525101, -0.000399537, -0.000268608, -0.000184121, -0.000146442", \
            "-0.000586037, -0.000529125, -0.000409561, -0.000270665, -0.000184923", \
            "-0.000355395, -0.000405259, -0.000423445, -0.00035698, -0.000248125", \
            "0.000679899, 0.000463554, 0.000189074, -6.62202e-05, -0.000178031" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 2618.79;
    leakage_power () {
      when : "!A&Y";
      value : 1170.99;
    }
    leakage_power () {
      when : "A&!Y";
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.0245254;
      rise_capacitance : 0.0245219;
      fall_capacitance : 0.0245289;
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
            "0.0198158, 0.0327123, 0.0654639, 0.158465, 0.42075", \
            "0.0327558, 0.0455366, 0.0785781, 0.171918, 0.434381", \
            "0.0545608, 0.0775705, 0.114567, 0.208044, 0.470764", \
            "0.0849983, 0.129167, 0.199832, 0.313065, 0.57575", \
            "0.122673, 0.199714, 0.330924, 0.546522, 0.87401" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0144005, 0.0317232, 0.0779426, 0.210829, 0.586381", \
            "0.0173458, 0.0319886, 0.0779418, 0.210829, 0.586381", \
            "0.0359199, 0.0489499, 0.0826489, 0.210829, 0.586381", \
            "0.0725059, 0.0976917, 0.136967, 0.230001, 0.586381", \
            "0.142058, 0.190527, 0.267353, 0.387087, 0.647064" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0180067, 0.0287194, 0.0559638, 0.133459, 0.352099", \
            "0.0309987, 0.0420296, 0.0695733, 0.147329, 0.366092", \
            "0.0529757, 0.0738323, 0.106674, 0.18451, 0.403439", \
            "0.0861893, 0.126644, 0.190896, 0.292685, 0.511223", \
            "0.133007, 0.205258, 0.32629, 0.522715, 0.818144" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0112243, 0.0247548, 0.0608574, 0.164668, 0.458049", \
            "0.0144807, 0.0252844, 0.0608584, 0.164668, 0.458049", \
            "0.0318447, 0.0424586, 0.0668389, 0.164668, 0.458049", \
            "0.0673864, 0.0886816, 0.120902, 0.188154, 0.458049", \
            "0.137052, 0.180164, 0.245426, 0.343819, 0.531737" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.022991, 0.0239187, 0.024459, 0.024703, 0.0247912", \
            "0.0218009, 0.0226439, 0.0236369, 0.0243368, 0.024649", \
            "0.0217509, 0.0220038, 0.0226785, 0.0236445, 0.0243317", \
            "0.0237916, 0.0232266, 0.0228735, 0.0230935, 0.0238047", \
            "0.0321548, 0.0300596, 0.0276737, 0.0255007, 0.0243739" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00377359, -0.00291685, -0.00246592, -0.00227201, -0.00219744", \
            "-0.00515236, -0.00418486, -0.00320702, -0.00260299, -0.0023402", \
            "-0.00532269, -0.00497622, -0.0041562, -0.00319054, -0.0026007", \
            "-0.0031872, -0.00373976, -0.00403813, -0.00369136, -0.00299645", \
            "0.00549291, 0.00349248, 0.00107982, -0.00114719, -0.00224364" \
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
