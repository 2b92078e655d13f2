/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_tt_fb) {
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
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (width_template_3) {
    variable_1 : related_pin_transition;
  }
  power_lut_template (input_power_template_3) {
    variable_1 : input_transition_time;
  }
  cell (kb_inv_1_plain) {
    area : 6.6528;
    cell_leakage_power : 186.889;
    leakage_power () {
      when : "!A";
      value : 41.2864;
    }
    leakage_power () {
      when : "A";
      value : 332.491;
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
      capacitance : 0.00366233;
      rise_capacitance : 0.00366233;
      fall_capacitance : 0.00366233;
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
            "0.0145558, 0.0219441, 0.040773, 0.0939947, 0.243871", \
            "0.0244703, 0.0336728, 0.0525428, 0.10592, 0.255935", \
            "0.0360646, 0.0532298, 0.0827728, 0.138369, 0.288268", \
            "0.0472713, 0.0767648, 0.129997, 0.222571, 0.382579", \
            "0.0476853, 0.0954064, 0.184382, 0.347567, 0.617088" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0102727, 0.0203684, 0.0472381, 0.124526, 0.342965", \
            "0.016632, 0.0233788, 0.0474329, 0.124555, 0.342993", \
            "0.03186, 0.0427607, 0.0622619, 0.126861, 0.343142", \
            "0.0602574, 0.0799473, 0.114447, 0.174809, 0.352163", \
            "0.116654, 0.14996, 0.210485, 0.317209, 0.4924" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0141507, 0.02063, 0.037078, 0.0835589, 0.214473", \
            "0.025808, 0.0337754, 0.0502872, 0.0969072, 0.227962", \
            "0.0437871, 0.0590072, 0.0849191, 0.133269, 0.264116", \
            "0.0740131, 0.101056, 0.148887, 0.230534, 0.369672", \
            "0.12803, 0.173106, 0.255643, 0.40325, 0.641463" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00830908, 0.0164866, 0.0382889, 0.100955, 0.278076", \
            "0.0136033, 0.0189765, 0.0384389, 0.101037, 0.278108", \
            "0.0280504, 0.0367306, 0.0517132, 0.102971, 0.278344", \
            "0.0561942, 0.0727521, 0.100538, 0.146938, 0.286357", \
            "0.113125, 0.143159, 0.194796, 0.281095, 0.416633" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00191436, 0.00207661, 0.0022062, 0.00227635, 0.00230491", \
            "0.00177061, 0.00185831, 0.00201659, 0.00217544, 0.00226291", \
            "0.00199949, 0.00195271, 0.00195569, 0.00206104, 0.00219391", \
            "0.0031382, 0.00288319, 0.00257587, 0.00231383, 0.00223189", \
            "0.00700235, 0.00640434, 0.00549583, 0.00437308, 0.00335285" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00186685, 0.00203618, 0.00216294, 0.00222854, 0.00225471", \
            "0.0016656, 0.00178201, 0.00196717, 0.0021313, 0.00221535", \
            "0.00186334, 0.00183193, 0.00186807, 0.00200961, 0.00215051", \
            "0.0029946, 0.0027464, 0.00245093, 0.00222428, 0.00218314", \
            "0.00686642, 0.00628305, 0.00537988, 0.0042557, 0.00327022" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 1495.11;
    leakage_power () {
      when : "!A";
      value : 330.282;
    }
    leakage_power () {
      when : "A";
      value : 2659.93;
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
      capacitance : 0.0259352;
      rise_capacitance : 0.0259352;
      fall_capacitance : 0.0259352;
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
            "0.0126932, 0.0200821, 0.0388828, 0.0920811, 0.241946", \
            "0.0216996, 0.0317252, 0.0507047, 0.104057, 0.254041", \
            "0.0313694, 0.0499163, 0.0805918, 0.136519, 0.286548", \
            "0.0397639, 0.0713512, 0.126368, 0.220302, 0.380762", \
            "0.0360384, 0.0868815, 0.178493, 0.34377, 0.614745" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00834663, 0.0184127, 0.0453041, 0.122588, 0.34103", \
            "0.0152156, 0.0220515, 0.0456072, 0.12264, 0.341042", \
            "0.0291723, 0.0410164, 0.0611545, 0.125038, 0.341173", \
            "0.0554239, 0.0766886, 0.112467, 0.173522, 0.35016", \
            "0.108614, 0.144382, 0.206874, 0.315298, 0.491318" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124357, 0.0189346, 0.035369, 0.0818317, 0.212737", \
            "0.0233287, 0.0320486, 0.0486552, 0.0952247, 0.226235", \
            "0.039479, 0.0560088, 0.0829529, 0.13165, 0.262387", \
            "0.0668693, 0.095981, 0.145579, 0.228504, 0.368059", \
            "0.116705, 0.164897, 0.25012, 0.399853, 0.639377" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00675065, 0.0149481, 0.0367234, 0.0993902, 0.276512", \
            "0.0126202, 0.0179972, 0.0369953, 0.0994782, 0.276545", \
            "0.0260422, 0.0355039, 0.0509335, 0.101462, 0.276811", \
            "0.052231, 0.0702901, 0.0991449, 0.146202, 0.285051", \
            "0.10595, 0.138363, 0.191904, 0.279702, 0.415981" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0103817, 0.0116963, 0.0126814, 0.013188, 0.013385", \
            "0.00966265, 0.0102446, 0.0113664, 0.012494, 0.0131049", \
            "0.0118268, 0.0112809, 0.0111324, 0.011771, 0.0126549", \
            "0.0213946, 0.0190417, 0.0163412, 0.0140369, 0.0131648", \
            "0.0529441, 0.047708, 0.0400239, 0.0307455, 0.0223644" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0116865, 0.0131118, 0.0140938, 0.0145717, 0.0147569", \
            "0.0105738, 0.0113823, 0.0127247, 0.0138977, 0.0144855", \
            "0.0125646, 0.0121256, 0.0122161, 0.0131228, 0.0140681", \
            "0.0221078, 0.0198069, 0.0171781, 0.0151214, 0.0145353", \
            "0.0537219, 0.0486143, 0.0409703, 0.0316524, 0.0235089" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1_plain) {
    area : 17.7408;
    cell_leakage_power : 272.325;
    leakage_power () {
      when : "!CLK & !D";
      value : 85.0802;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 234.783;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 280.278;
    }
    leakage_power () {
      when : "CLK & D";
      value : 489.157;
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
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      nextstate_type : data;
      capacitance : 0.00226378;
      rise_capacitance : 0.002264;
      fall_capacitance : 0.00226356;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0360938, 0.0422812, 0.0917812", \
            "0.0546562, 0.0835312, 0.118594", \
            "0.0959062, 0.137156, 0.159844" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0584375, 0.089375, 0.1925", \
            "0.0955625, 0.114125, 0.213125", \
            "0.124438, 0.132688, 0.23375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0240625, 0.0653125, 0.168437", \
            "0.016375, 0.0570625, 0.1375", \
            "0.0385, 0.092125, 0.139562" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0239063, -0.0458437, 0.0594688", \
            "-0.0407812, -0.0576562, 0.0532812", \
            "-0.0475312, -0.0593437, 0.0491563" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00104784, 0.000873528, 0.000952858" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "1.08491e-06, -2.22702e-05, -1.8403e-05" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00209816, 0.00196708, 0.00436504" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00283189, 0.00270444, 0.00480763" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      clock : true;
      capacitance : 0.00427908;
      rise_capacitance : 0.00428591;
      fall_capacitance : 0.00427226;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0516313, 0.138256, 0.331581" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0567188, 0.118938, 0.754187" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00122922, 0.00113681, 0.00108701" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.00116952, -0.00111161, -0.00108375" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00530299, 0.00498547, 0.00938466" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00363432, 0.0034905, 0.00641112" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0475106, 0.0567277, 0.0777217, 0.134941, 0.295389", \
            "0.0612807, 0.07085, 0.0921534, 0.14949, 0.309971", \
            "0.0848728, 0.09537, 0.117331, 0.174767, 0.335261", \
            "0.122889, 0.135305, 0.158847, 0.217127, 0.377901", \
            "0.186174, 0.204306, 0.233971, 0.29512, 0.456682" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0157487, 0.0258895, 0.053351, 0.135197, 0.36875", \
            "0.016805, 0.0268121, 0.0539022, 0.135448, 0.368947", \
            "0.0187836, 0.0284738, 0.0546968, 0.135534, 0.36895", \
            "0.0231155, 0.0320806, 0.0567446, 0.136211, 0.36898", \
            "0.0371533, 0.0464185, 0.0676135, 0.140415, 0.369942" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0304065, 0.0524256, 0.108132, 0.26693, 0.71648", \
            "0.0433009, 0.0657875, 0.122701, 0.284963, 0.744292", \
            "0.0714569, 0.0995885, 0.157406, 0.322366, 0.789388", \
            "0.109316, 0.16332, 0.24972, 0.420121, 0.89277", \
            "0.125857, 0.234768, 0.400461, 0.672138, 1.16504" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0243466, 0.0530996, 0.129525, 0.349174, 0.970143", \
            "0.0251738, 0.0544939, 0.132759, 0.35767, 0.993435", \
            "0.0385065, 0.0616381, 0.135234, 0.364173, 1.01168", \
            "0.0743611, 0.107922, 0.169981, 0.371203, 1.02437", \
            "0.156259, 0.21325, 0.310472, 0.486204, 1.04292" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00589974, 0.00600407, 0.0060877, 0.00614181, 0.00616765", \
            "0.00551671, 0.00562218, 0.00572855, 0.00580451, 0.00583983", \
            "0.00530452, 0.00543376, 0.00557597, 0.00568239, 0.00573126", \
            "0.00578694, 0.00590735, 0.006061, 0.00619371, 0.00625874", \
            "0.00859928, 0.00868011, 0.00880417, 0.0089552, 0.00904758" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00261949, 0.00255575, 0.00250539, 0.00248077, 0.00247187", \
            "0.00252555, 0.0024634, 0.00241377, 0.00238995, 0.00238289", \
            "0.00248481, 0.0024139, 0.00235813, 0.00233191, 0.00232535", \
            "0.00255078, 0.00243776, 0.00235179, 0.00231006, 0.00229864", \
            "0.00269124, 0.00248518, 0.00230719, 0.00221003, 0.00217451" \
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
