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
      capacitance : 0.00353281;
      rise_capacitance : 0.00353231;
      fall_capacitance : 0.00353332;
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
            "0.0234478, 0.0363023, 0.0690818, 0.162114, 0.424414", \
            "0.0362196, 0.0489841, 0.0821055, 0.175522, 0.438026", \
            "0.061311, 0.0821479, 0.117958, 0.211553, 0.474364", \
            "0.0970163, 0.137379, 0.204988, 0.316442, 0.579252", \
            "0.14241, 0.213747, 0.340003, 0.551898, 0.877385" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0179798, 0.0353101, 0.0815277, 0.214413, 0.589965", \
            "0.0197315, 0.0353091, 0.0815277, 0.214413, 0.589965", \
            "0.0387993, 0.050564, 0.0855037, 0.214413, 0.589965", \
            "0.0786396, 0.101335, 0.139005, 0.232679, 0.589965", \
            "0.153856, 0.198184, 0.271544, 0.389196, 0.649677" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0211153, 0.0317778, 0.059039, 0.136554, 0.355204", \
            "0.0342671, 0.0449792, 0.0725815, 0.150392, 0.369184", \
            "0.0591266, 0.077999, 0.109555, 0.187501, 0.406499", \
            "0.0973184, 0.134177, 0.195601, 0.295542, 0.514207", \
            "0.15178, 0.218411, 0.33466, 0.527626, 0.821066" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0140125, 0.027548, 0.0636549, 0.167465, 0.460846", \
            "0.0160806, 0.0277111, 0.0636545, 0.167465, 0.460846", \
            "0.034083, 0.04381, 0.06885, 0.167465, 0.460846", \
            "0.0724354, 0.0915412, 0.122383, 0.189976, 0.460846", \
            "0.147494, 0.186567, 0.24873, 0.345352, 0.533487" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00363729, 0.00374583, 0.00381627, 0.00385027, 0.00386352", \
            "0.00345103, 0.0035637, 0.00369876, 0.00379726, 0.0038425", \
            "0.00341159, 0.00345504, 0.00355541, 0.00369531, 0.00379546", \
            "0.00363374, 0.00358183, 0.00355459, 0.00360249, 0.00371334", \
            "0.00462559, 0.0044017, 0.00413073, 0.00387973, 0.00376098" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000321108, -0.000224022, -0.00016594, -0.000139093, -0.000128494", \
            "-0.000527662, -0.00040223, -0.000271405, -0.000186954, -0.000149283", \
            "-0.000588793, -0.000531877, -0.00041235, -0.000273494, -0.000187766", \
            "-0.000358377, -0.00040815, -0.000426283, -0.000359812, -0.000250968", \
            "0.000676609, 0.000460459, 0.000186132, -6.90823e-05, -0.000180872" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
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
      capacitance : 0.0245564;
      rise_capacitance : 0.024553;
      fall_capacitance : 0.0245599;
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
            "0.0198374, 0.0327323, 0.0654835, 0.158485, 0.420769", \
            "0.03278, 0.0455568, 0.0785978, 0.171938, 0.4344", \
            "0.0546088, 0.0775999, 0.114587, 0.208064, 0.470783", \
            "0.0850886, 0.129225, 0.199865, 0.313084, 0.57577", \
            "0.122826, 0.199817, 0.330987, 0.546557, 0.87403" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0144294, 0.0317504, 0.0779702, 0.210857, 0.586409", \
            "0.0173661, 0.0320143, 0.0779694, 0.210857, 0.586409", \
            "0.0359467, 0.0489674, 0.0826727, 0.210857, 0.586409", \
            "0.0725594, 0.0977237, 0.136986, 0.230024, 0.586409", \
            "0.142158, 0.19059, 0.267389, 0.387107, 0.647087" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.018025, 0.028736, 0.0559801, 0.133476, 0.352115", \
            "0.0310207, 0.0420466, 0.0695897, 0.147345, 0.366108", \
            "0.0530195, 0.0738591, 0.10669, 0.184527, 0.403455", \
            "0.0862726, 0.126697, 0.190926, 0.292701, 0.511239", \
            "0.133152, 0.205354, 0.326348, 0.522746, 0.818161" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0112468, 0.0247768, 0.0608794, 0.16469, 0.458071", \
            "0.0144934, 0.0253041, 0.06088, 0.16469, 0.458071", \
            "0.0318677, 0.0424725, 0.0668566, 0.16469, 0.458071", \
            "0.0674325, 0.0887084, 0.120917, 0.188171, 0.458071", \
            "0.137143, 0.180219, 0.245456, 0.343835, 0.531753" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0231303, 0.024056, 0.024596, 0.02484, 0.0249282", \
            "0.0219392, 0.0227814, 0.0237739, 0.0244738, 0.024786", \
            "0.0218877, 0.0221408, 0.0228155, 0.0237805, 0.0244687", \
            "0.0239265, 0.0233626, 0.0230105, 0.0232305, 0.0239417", \
            "0.0322865, 0.0301938, 0.0278097, 0.0256367, 0.0245109" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00386177, -0.00300713, -0.00255675, -0.00236295, -0.00228839", \
            "-0.00524162, -0.00427513, -0.00329809, -0.00269432, -0.00243158", \
            "-0.00541374, -0.0050671, -0.00424731, -0.00328192, -0.00269217", \
            "-0.00328021, -0.00383178, -0.00412965, -0.00378279, -0.00308794", \
            "0.00539692, 0.00339862, 0.000987378, -0.00123893, -0.00233518" \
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
