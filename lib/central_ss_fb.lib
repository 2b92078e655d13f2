/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_ss_fb) {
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
  voltage_map (VPW, 0.3);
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
    cell_leakage_power : 1688.32;
    leakage_power () {
      when : "!A";
      value : 1161.74;
    }
    leakage_power () {
      when : "A";
      value : 2214.89;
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
      capacitance : 0.0035679;
      rise_capacitance : 0.0035679;
      fall_capacitance : 0.0035679;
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
            "0.0211394, 0.0323771, 0.0611233, 0.142622, 0.372313", \
            "0.0331863, 0.0442831, 0.0732366, 0.155017, 0.384905", \
            "0.0528467, 0.0727814, 0.106932, 0.188764, 0.418644", \
            "0.0792374, 0.115188, 0.178806, 0.287048, 0.517063", \
            "0.110639, 0.170405, 0.280903, 0.478462, 0.79532" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0162935, 0.0315357, 0.0721728, 0.189018, 0.519237", \
            "0.019321, 0.0321013, 0.0722055, 0.189038, 0.519254", \
            "0.0380739, 0.0504009, 0.0792966, 0.189121, 0.519353", \
            "0.0730762, 0.0960215, 0.135325, 0.217021, 0.519415", \
            "0.1399, 0.180527, 0.252701, 0.375692, 0.607061" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0194371, 0.0289355, 0.0532907, 0.122463, 0.317507", \
            "0.0317509, 0.0414383, 0.0660308, 0.135408, 0.330594", \
            "0.0524924, 0.0704808, 0.101207, 0.17058, 0.36563", \
            "0.0840151, 0.116881, 0.174569, 0.272275, 0.467893", \
            "0.130868, 0.186887, 0.288941, 0.468742, 0.755025" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0128486, 0.0249057, 0.0570516, 0.149493, 0.410735", \
            "0.0159758, 0.0256645, 0.0570845, 0.149511, 0.410757", \
            "0.0335051, 0.0435447, 0.0650354, 0.149636, 0.410831", \
            "0.0678143, 0.0871634, 0.119499, 0.180728, 0.412041", \
            "0.135365, 0.171558, 0.233124, 0.334432, 0.508196" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00165166, 0.00176305, 0.00184461, 0.00188653, 0.00190241", \
            "0.00148036, 0.00157572, 0.00171045, 0.00182198, 0.00187735", \
            "0.00154316, 0.001547, 0.0016033, 0.00172332, 0.0018272", \
            "0.00211736, 0.00198813, 0.00184635, 0.00176498, 0.00179575", \
            "0.00421159, 0.00385316, 0.00333959, 0.00273752, 0.00225149" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00175208, 0.00185239, 0.00192083, 0.00195468, 0.00196775", \
            "0.00155867, 0.00166873, 0.00180354, 0.00190174, 0.0019471", \
            "0.00159568, 0.0016129, 0.00169185, 0.00181776, 0.00190848", \
            "0.00217236, 0.00204601, 0.00191364, 0.0018567, 0.00189475", \
            "0.00429638, 0.00394892, 0.00343318, 0.00282711, 0.0023594" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 13117.1;
    leakage_power () {
      when : "!A";
      value : 8990.77;
    }
    leakage_power () {
      when : "A";
      value : 17243.5;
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
      capacitance : 0.0248366;
      rise_capacitance : 0.0248366;
      fall_capacitance : 0.0248366;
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
            "0.017808, 0.0290907, 0.0578158, 0.139284, 0.36896", \
            "0.029417, 0.0411392, 0.0700256, 0.15173, 0.381568", \
            "0.0463007, 0.0682007, 0.103847, 0.185566, 0.415457", \
            "0.0684283, 0.107421, 0.173691, 0.283859, 0.51384", \
            "0.0936433, 0.157958, 0.272439, 0.473177, 0.792098" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0129665, 0.0282174, 0.0688449, 0.18569, 0.515908", \
            "0.0173921, 0.0292632, 0.0688821, 0.185715, 0.515914", \
            "0.0348153, 0.0482793, 0.0768203, 0.185788, 0.51607", \
            "0.0667474, 0.0919104, 0.132953, 0.214767, 0.51618", \
            "0.12884, 0.172964, 0.24807, 0.373184, 0.604689" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0165097, 0.0260655, 0.0504105, 0.119565, 0.314598", \
            "0.0283211, 0.0386929, 0.0632309, 0.132546, 0.3277", \
            "0.0465023, 0.0662925, 0.0984599, 0.167791, 0.362749", \
            "0.0739086, 0.109721, 0.169893, 0.26936, 0.46513", \
            "0.11461, 0.175089, 0.281045, 0.46382, 0.752014" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0102158, 0.0222905, 0.0544264, 0.146864, 0.408106", \
            "0.0146997, 0.02356, 0.0544447, 0.146908, 0.408128", \
            "0.0309731, 0.0420081, 0.063346, 0.147016, 0.408209", \
            "0.0625923, 0.0839494, 0.117688, 0.179165, 0.409536", \
            "0.125607, 0.165162, 0.229425, 0.332606, 0.506848" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0091015, 0.0100636, 0.0106965, 0.0109986, 0.0111122", \
            "0.00809865, 0.00878367, 0.0097651, 0.0105552, 0.0109358", \
            "0.00892185, 0.00882177, 0.0091229, 0.00991203, 0.0106115", \
            "0.0138785, 0.0126217, 0.0113005, 0.0104616, 0.0105111", \
            "0.0311712, 0.0279328, 0.0235077, 0.0184598, 0.0143684" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0103935, 0.0112965, 0.0118362, 0.012082, 0.0121734", \
            "0.00918781, 0.0100136, 0.011017, 0.0117187, 0.0120329", \
            "0.00987119, 0.00986317, 0.0103343, 0.0111751, 0.0117836", \
            "0.0148827, 0.0136448, 0.0123776, 0.0117082, 0.0118098", \
            "0.0323899, 0.0292701, 0.0248289, 0.0197246, 0.0157502" \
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
