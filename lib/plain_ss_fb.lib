/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_ss_fb) {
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
  operating_conditions (ss_fb) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_fb;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 0.78);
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
    cell_leakage_power : 1396.55;
    leakage_power () {
      when : "!A";
      value : 669.986;
    }
    leakage_power () {
      when : "A";
      value : 2123.12;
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
      capacitance : 0.00354535;
      rise_capacitance : 0.00354535;
      fall_capacitance : 0.00354535;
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
            "0.0210149, 0.03223, 0.0609112, 0.142364, 0.372035", \
            "0.0330398, 0.044206, 0.0731339, 0.154828, 0.384656", \
            "0.0518261, 0.0722778, 0.106744, 0.188612, 0.418433", \
            "0.0731491, 0.111283, 0.177, 0.286454, 0.516728", \
            "0.08535, 0.150248, 0.268069, 0.472875, 0.793532" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0160861, 0.0313271, 0.0719702, 0.188813, 0.51903", \
            "0.0191286, 0.0318841, 0.0720031, 0.188837, 0.519048", \
            "0.038426, 0.0504893, 0.0791329, 0.18892, 0.519141", \
            "0.0755648, 0.0983178, 0.136669, 0.217172, 0.519221", \
            "0.146056, 0.188007, 0.260594, 0.380721, 0.608329" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0213047, 0.0319752, 0.05929, 0.136846, 0.355512", \
            "0.0344073, 0.0450752, 0.0727028, 0.150506, 0.369346", \
            "0.0600094, 0.0784049, 0.109716, 0.187594, 0.406354", \
            "0.102833, 0.137483, 0.197019, 0.295974, 0.514324", \
            "0.176984, 0.237361, 0.345723, 0.531982, 0.822305" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.014222, 0.0277586, 0.0638665, 0.167675, 0.461058", \
            "0.0162856, 0.0279599, 0.0638901, 0.167719, 0.461076", \
            "0.0338935, 0.0438543, 0.0691384, 0.167714, 0.461219", \
            "0.0700048, 0.0895947, 0.121502, 0.190255, 0.461345", \
            "0.140697, 0.178609, 0.241405, 0.341516, 0.533581" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00171589, 0.0018217, 0.00189105, 0.00192473, 0.00193758", \
            "0.00154294, 0.00164698, 0.00177642, 0.0018724, 0.00191655", \
            "0.00155025, 0.0015747, 0.00165473, 0.00178061, 0.00187446", \
            "0.00193618, 0.00184225, 0.00175897, 0.00174845, 0.0018212", \
            "0.00346703, 0.00315469, 0.00274685, 0.00232232, 0.00203948" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00164782, 0.00175178, 0.00182162, 0.00185584, 0.001869", \
            "0.00143779, 0.00155661, 0.00169888, 0.00180085, 0.00184764", \
            "0.00142578, 0.00145991, 0.00155975, 0.00170333, 0.0018033", \
            "0.00183528, 0.00174474, 0.00166441, 0.00166745, 0.00175194", \
            "0.00343207, 0.00314917, 0.00274844, 0.00230584, 0.00200844" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 11085.5;
    leakage_power () {
      when : "!A";
      value : 5237.9;
    }
    leakage_power () {
      when : "A";
      value : 16933.1;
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
      capacitance : 0.0246703;
      rise_capacitance : 0.0246703;
      fall_capacitance : 0.0246703;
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
            "0.017797, 0.0290465, 0.0577027, 0.139129, 0.368787", \
            "0.029341, 0.0411392, 0.0700047, 0.151633, 0.381425", \
            "0.0452426, 0.0677502, 0.103725, 0.185491, 0.41536", \
            "0.0619262, 0.103389, 0.171931, 0.283323, 0.513582", \
            "0.0673949, 0.137236, 0.259411, 0.467622, 0.790343" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0128457, 0.0280949, 0.0687259, 0.185567, 0.515785", \
            "0.0172584, 0.0291184, 0.0687582, 0.185588, 0.515798", \
            "0.0353099, 0.0484635, 0.0767338, 0.185662, 0.515922", \
            "0.0692258, 0.0943443, 0.134407, 0.215024, 0.516043", \
            "0.134655, 0.180267, 0.256051, 0.378493, 0.606002" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0180609, 0.028801, 0.0561045, 0.133637, 0.352292", \
            "0.0310646, 0.0420352, 0.0695946, 0.147342, 0.366141", \
            "0.053857, 0.0741598, 0.106753, 0.184531, 0.403183", \
            "0.0921685, 0.130045, 0.192244, 0.29305, 0.511248", \
            "0.159545, 0.224883, 0.337488, 0.527025, 0.819279" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.011353, 0.0248867, 0.0609985, 0.164804, 0.458186", \
            "0.0146412, 0.0254756, 0.0610339, 0.164819, 0.458205", \
            "0.0315421, 0.0424631, 0.0670874, 0.164908, 0.458357", \
            "0.0648925, 0.086561, 0.119968, 0.188208, 0.45834", \
            "0.130749, 0.172322, 0.237938, 0.339871, 0.531786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00934187, 0.0102444, 0.0107768, 0.0110173, 0.0111056", \
            "0.00826321, 0.00902938, 0.00997651, 0.010657, 0.0109654", \
            "0.00860511, 0.00868788, 0.00919181, 0.0100443, 0.0106817", \
            "0.0120098, 0.011064, 0.0102368, 0.00998133, 0.0103807", \
            "0.0247749, 0.0219101, 0.0183651, 0.0147707, 0.012321" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0100322, 0.0109694, 0.0115201, 0.0117687, 0.0118606", \
            "0.00868957, 0.00959317, 0.0106577, 0.0113892, 0.0117144", \
            "0.00896405, 0.00910833, 0.00975477, 0.0107378, 0.0114195", \
            "0.0125926, 0.0116754, 0.0108502, 0.0106714, 0.0111451", \
            "0.0258282, 0.0232595, 0.0197834, 0.0160195, 0.0134192" \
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
