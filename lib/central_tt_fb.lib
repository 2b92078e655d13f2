/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_tt_fb) {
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
  operating_conditions (tt_fb) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_fb;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 0.9);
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
    cell_leakage_power : 221.555;
    leakage_power () {
      when : "!A";
      value : 110.501;
    }
    leakage_power () {
      when : "A";
      value : 332.608;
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
      capacitance : 0.00369015;
      rise_capacitance : 0.00369015;
      fall_capacitance : 0.00369015;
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
            "0.0146526, 0.0220523, 0.0409301, 0.0941939, 0.244091", \
            "0.02476, 0.0338083, 0.0526522, 0.10607, 0.256129", \
            "0.0376883, 0.054174, 0.0831825, 0.138577, 0.288458", \
            "0.0545631, 0.0821881, 0.133081, 0.223766, 0.38308", \
            "0.0734506, 0.117622, 0.20092, 0.356615, 0.620588" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.010476, 0.0205641, 0.0474388, 0.124721, 0.343164", \
            "0.0167603, 0.0235624, 0.0476251, 0.124761, 0.343192", \
            "0.0313652, 0.0423803, 0.0622348, 0.127042, 0.343334", \
            "0.058561, 0.0778217, 0.112407, 0.173974, 0.352187", \
            "0.113219, 0.145032, 0.203867, 0.310815, 0.489045" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0131683, 0.0189977, 0.0338324, 0.0757779, 0.193927", \
            "0.0234654, 0.0313173, 0.0464024, 0.0884575, 0.206714", \
            "0.0377037, 0.0522683, 0.0775785, 0.12299, 0.241023", \
            "0.0589706, 0.0842916, 0.129826, 0.209332, 0.341218", \
            "0.0902337, 0.13193, 0.209115, 0.349432, 0.581214" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00765928, 0.0150477, 0.0346764, 0.0911803, 0.25088", \
            "0.01357, 0.0184106, 0.0351289, 0.0912598, 0.250894", \
            "0.0274761, 0.0360403, 0.0509201, 0.0947806, 0.251229", \
            "0.054789, 0.0706514, 0.0978715, 0.144722, 0.264606", \
            "0.110793, 0.13904, 0.188317, 0.272794, 0.408914" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00186075, 0.00202837, 0.00217583, 0.00226072, 0.00229661", \
            "0.00174977, 0.00181986, 0.00196992, 0.00214261, 0.0022456", \
            "0.00210039, 0.00202335, 0.00198041, 0.0020469, 0.00217559", \
            "0.00361609, 0.0033172, 0.00292146, 0.00252436, 0.00231854", \
            "0.008557, 0.00791799, 0.00688644, 0.00549604, 0.00409042" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00199479, 0.00215709, 0.0022809, 0.00234585, 0.00237193", \
            "0.00182302, 0.00192626, 0.00209794, 0.00225387, 0.00233442", \
            "0.00212126, 0.00206137, 0.00206073, 0.00216667, 0.0022856", \
            "0.00360305, 0.00329383, 0.00290233, 0.00255955, 0.00241754", \
            "0.00852866, 0.00785904, 0.00676924, 0.00533733, 0.0040103" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 1772.42;
    leakage_power () {
      when : "!A";
      value : 883.992;
    }
    leakage_power () {
      when : "A";
      value : 2660.84;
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
      capacitance : 0.0258146;
      rise_capacitance : 0.0258146;
      fall_capacitance : 0.0258146;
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
            "0.0126952, 0.0200848, 0.0389321, 0.0921671, 0.242049", \
            "0.0219143, 0.0317902, 0.0507262, 0.104104, 0.254129", \
            "0.0330156, 0.0508012, 0.0809168, 0.136639, 0.286638", \
            "0.0472481, 0.0768267, 0.129379, 0.221405, 0.381199", \
            "0.0621847, 0.109316, 0.195177, 0.352831, 0.618154" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00846343, 0.0185393, 0.0454214, 0.122707, 0.341148", \
            "0.0152533, 0.0221704, 0.0457262, 0.122758, 0.341173", \
            "0.0285883, 0.0405562, 0.0610065, 0.125134, 0.341292", \
            "0.0537784, 0.074503, 0.110363, 0.172666, 0.350227", \
            "0.10521, 0.139444, 0.200187, 0.308528, 0.487852" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.011554, 0.0173953, 0.0322135, 0.0741418, 0.192282", \
            "0.0209672, 0.0295323, 0.044859, 0.0868442, 0.20508", \
            "0.0334722, 0.0492744, 0.075585, 0.121458, 0.239389", \
            "0.0520952, 0.0793429, 0.126537, 0.207254, 0.339695", \
            "0.0793711, 0.124006, 0.203728, 0.345995, 0.579072" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00619514, 0.0135568, 0.0332089, 0.0897109, 0.24941", \
            "0.0125349, 0.0175947, 0.0338637, 0.0898136, 0.249437", \
            "0.0253891, 0.034746, 0.0501935, 0.0936453, 0.249713", \
            "0.0508342, 0.0681158, 0.0963873, 0.143963, 0.263497", \
            "0.103741, 0.134234, 0.185492, 0.271357, 0.408219" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0103512, 0.0116865, 0.012798, 0.0134061, 0.0136496", \
            "0.00995878, 0.0103768, 0.0114029, 0.0126061, 0.0133096", \
            "0.0131339, 0.0123194, 0.0117788, 0.0120779, 0.0128795", \
            "0.0257536, 0.0230298, 0.0195865, 0.0161736, 0.0142691", \
            "0.0659302, 0.0603629, 0.0516736, 0.0402136, 0.0287182" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0119875, 0.0133386, 0.0142873, 0.0147553, 0.0149377", \
            "0.0111371, 0.0118198, 0.0130369, 0.0141313, 0.0146845", \
            "0.0139811, 0.0132774, 0.0130456, 0.013647, 0.0144024", \
            "0.0263985, 0.0235649, 0.0201155, 0.0170944, 0.0156791", \
            "0.0664923, 0.0606658, 0.051478, 0.0396355, 0.0287215" \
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
