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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00352763;
      rise_capacitance : 0.00352763;
      fall_capacitance : 0.00352763;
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
            "0.0234277, 0.0362661, 0.0690408, 0.162072, 0.424371", \
            "0.0361974, 0.0489596, 0.0820555, 0.175374, 0.437867", \
            "0.0612652, 0.0821124, 0.11794, 0.211465, 0.473952", \
            "0.0969307, 0.13731, 0.204931, 0.316437, 0.57905", \
            "0.142265, 0.213611, 0.339889, 0.551804, 0.877355" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0179461, 0.0352832, 0.0815031, 0.214387, 0.589938", \
            "0.0197098, 0.0352876, 0.0815351, 0.214398, 0.589952", \
            "0.0387896, 0.0506032, 0.0855547, 0.214474, 0.589992", \
            "0.0786577, 0.101377, 0.139066, 0.23292, 0.590225", \
            "0.153902, 0.198292, 0.271665, 0.389495, 0.650217" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0210989, 0.0317461, 0.0590006, 0.136515, 0.355164", \
            "0.034249, 0.0449577, 0.0725306, 0.150238, 0.369025", \
            "0.0590819, 0.0779661, 0.109535, 0.187389, 0.406074", \
            "0.0972385, 0.134105, 0.195545, 0.295496, 0.513979", \
            "0.151633, 0.218285, 0.334577, 0.527492, 0.820895" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.013985, 0.0275362, 0.0636384, 0.167444, 0.460825", \
            "0.0160761, 0.0277198, 0.0636658, 0.167491, 0.460841", \
            "0.0340784, 0.0438451, 0.0689351, 0.167492, 0.460982", \
            "0.0724446, 0.0915808, 0.122482, 0.19028, 0.461102", \
            "0.14756, 0.186659, 0.248871, 0.345636, 0.534412" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00157263, 0.00168206, 0.00175259, 0.00178666, 0.00180007", \
            "0.00138532, 0.00149826, 0.00163399, 0.00173285, 0.00177907", \
            "0.00134582, 0.00138938, 0.00149007, 0.00163113, 0.00173205", \
            "0.00156846, 0.0015165, 0.00148932, 0.00153758, 0.00164999", \
            "0.00256086, 0.00233678, 0.00206586, 0.00181512, 0.00169683" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00173281, 0.00183083, 0.00188872, 0.00191535, 0.00192544", \
            "0.00153074, 0.00165648, 0.00178775, 0.00187223, 0.00190904", \
            "0.00147067, 0.00152765, 0.00164734, 0.00178659, 0.00187227", \
            "0.00170163, 0.0016518, 0.00163365, 0.00170028, 0.00180963", \
            "0.00273701, 0.00252067, 0.00224623, 0.00199102, 0.0018795" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.0245285;
      rise_capacitance : 0.0245285;
      fall_capacitance : 0.0245285;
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
            "0.019821, 0.0326995, 0.0654438, 0.158443, 0.420727", \
            "0.0327563, 0.0455366, 0.0785501, 0.171793, 0.434242", \
            "0.0545575, 0.077562, 0.114567, 0.207957, 0.470486", \
            "0.0849832, 0.12915, 0.199803, 0.313074, 0.575499", \
            "0.12264, 0.19968, 0.33088, 0.546443, 0.874016" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0143983, 0.0317274, 0.0779447, 0.210831, 0.586382", \
            "0.0173465, 0.0320124, 0.0779561, 0.210859, 0.586396", \
            "0.0359452, 0.0489831, 0.0827085, 0.210907, 0.586526", \
            "0.0725551, 0.0977638, 0.137085, 0.230261, 0.586637", \
            "0.142246, 0.190686, 0.267568, 0.387429, 0.647645" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0180089, 0.0287057, 0.0559425, 0.133436, 0.352076", \
            "0.0309965, 0.0420273, 0.0695345, 0.147196, 0.365947", \
            "0.0529751, 0.0738242, 0.106661, 0.184431, 0.40302", \
            "0.086183, 0.126627, 0.190875, 0.292655, 0.511003", \
            "0.132992, 0.205224, 0.326233, 0.522654, 0.817949" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0112211, 0.0247586, 0.0608652, 0.164671, 0.45805", \
            "0.0144841, 0.0253233, 0.0609019, 0.164689, 0.458069", \
            "0.0318627, 0.0425121, 0.0669612, 0.164769, 0.458222", \
            "0.0674169, 0.0887502, 0.120994, 0.1883, 0.458193", \
            "0.137189, 0.180298, 0.245574, 0.344213, 0.532677" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00869868, 0.00963164, 0.0101719, 0.0104151, 0.010507", \
            "0.00749903, 0.00834329, 0.00934081, 0.0100441, 0.010363", \
            "0.00744727, 0.00770093, 0.00837765, 0.00935192, 0.0100468", \
            "0.00948982, 0.00892528, 0.00857321, 0.00879647, 0.00951938", \
            "0.0178548, 0.0157601, 0.0133759, 0.0112052, 0.0100891" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0104933, 0.0113543, 0.0118019, 0.0119937, 0.0120641", \
            "0.00914348, 0.0101118, 0.0110918, 0.0116959, 0.0119517", \
            "0.0089784, 0.00932515, 0.010146, 0.0111142, 0.0117036", \
            "0.0111159, 0.0105635, 0.0102654, 0.0106133, 0.011312", \
            "0.0197962, 0.0177959, 0.0153836, 0.0131572, 0.0120631" \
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
