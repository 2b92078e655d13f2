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
  cell (kb_inv_1_plain) {
    area : 6.6528;
    cell_leakage_power : 186.889;
    leakage_power () {
      when : "!A&Y";
      value : 41.2864;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.00366991;
      rise_capacitance : 0.00366941;
      fall_capacitance : 0.00367042;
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
            "0.0146603, 0.0220584, 0.0408948, 0.0941201, 0.243998", \
            "0.0246141, 0.033771, 0.052647, 0.106107, 0.256156", \
            "0.0363064, 0.0534125, 0.0829077, 0.13848, 0.288669", \
            "0.0476575, 0.0770621, 0.130222, 0.222731, 0.382692", \
            "0.0483068, 0.0958901, 0.184703, 0.3478, 0.617337" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0103767, 0.0204462, 0.0473328, 0.124624, 0.343066", \
            "0.0167077, 0.0234258, 0.0474169, 0.124624, 0.343066", \
            "0.0319535, 0.0427885, 0.0622194, 0.126604, 0.343066", \
            "0.0604148, 0.0800164, 0.11438, 0.174478, 0.35144", \
            "0.116812, 0.150089, 0.210427, 0.317, 0.491779" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142406, 0.0207322, 0.0371896, 0.0836736, 0.21459", \
            "0.0259324, 0.0338638, 0.0504053, 0.0971202, 0.228184", \
            "0.0440077, 0.0591688, 0.0850359, 0.133407, 0.264544", \
            "0.0743878, 0.101331, 0.149101, 0.230714, 0.369878", \
            "0.128649, 0.173584, 0.255978, 0.403513, 0.641864" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00839214, 0.0165638, 0.0383627, 0.101033, 0.278157", \
            "0.0136397, 0.0189899, 0.0384038, 0.101034, 0.278157", \
            "0.0281293, 0.0367315, 0.0515947, 0.102686, 0.278157", \
            "0.0563307, 0.0728433, 0.100468, 0.146673, 0.285484", \
            "0.113286, 0.143186, 0.194702, 0.280844, 0.415618" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00458124, 0.00474227, 0.00487241, 0.00494324, 0.00497216", \
            "0.00443735, 0.00452506, 0.0046831, 0.00484203, 0.00493015", \
            "0.00466387, 0.00461804, 0.00462158, 0.00472571, 0.00485812", \
            "0.00579931, 0.00554607, 0.00523991, 0.00497794, 0.00489205", \
            "0.00965919, 0.00906367, 0.00815731, 0.00703543, 0.00601285" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000742556, -0.000574493, -0.000446558, -0.000379968, -0.00035303", \
            "-0.000951848, -0.000834973, -0.000649685, -0.000484953, -0.000398624", \
            "-0.000757826, -0.000788273, -0.000751261, -0.000609851, -0.000469248", \
            "0.000369961, 0.000123444, -0.000170727, -0.000396911, -0.000440389", \
            "0.00423753, 0.00365658, 0.00275566, 0.00163259, 0.000645607" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 1495.11;
    leakage_power () {
      when : "!A&Y";
      value : 330.282;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.0256672;
      rise_capacitance : 0.0256638;
      fall_capacitance : 0.0256707;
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
            "0.0127272, 0.0201217, 0.0389305, 0.0921292, 0.241994", \
            "0.0217626, 0.0317647, 0.0507552, 0.104158, 0.25417", \
            "0.0314998, 0.0500043, 0.0806394, 0.136598, 0.286723", \
            "0.0399844, 0.071501, 0.126473, 0.220363, 0.380814", \
            "0.0364018, 0.0871655, 0.178703, 0.343932, 0.614933" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00840624, 0.0184689, 0.0453521, 0.122645, 0.341086", \
            "0.015255, 0.0220849, 0.0455627, 0.122645, 0.341086", \
            "0.0292347, 0.0410282, 0.0610296, 0.124837, 0.341086", \
            "0.0555121, 0.0766951, 0.112386, 0.173313, 0.34971", \
            "0.108609, 0.144327, 0.206757, 0.314918, 0.490613" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124673, 0.0189743, 0.0354142, 0.0818779, 0.212784", \
            "0.0233882, 0.0320941, 0.0486995, 0.0953617, 0.226394", \
            "0.0395931, 0.0560842, 0.0830114, 0.131719, 0.262789", \
            "0.067088, 0.0961352, 0.145679, 0.228593, 0.368196", \
            "0.117046, 0.165182, 0.250324, 0.399969, 0.639706" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00681478, 0.0149708, 0.0367629, 0.0994338, 0.276556", \
            "0.012652, 0.0179908, 0.036905, 0.0994333, 0.276557", \
            "0.026079, 0.0354977, 0.0508071, 0.101287, 0.276557", \
            "0.052307, 0.0702949, 0.0990511, 0.145958, 0.284128", \
            "0.106059, 0.138377, 0.191848, 0.279358, 0.414877" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0291031, 0.0303964, 0.0313775, 0.0318891, 0.0320832", \
            "0.028403, 0.0289747, 0.0300814, 0.0311941, 0.0318032", \
            "0.0305564, 0.0300125, 0.0298592, 0.0304739, 0.031343", \
            "0.0401088, 0.0377638, 0.0350647, 0.0327513, 0.0318224", \
            "0.0716376, 0.0664145, 0.058738, 0.0494567, 0.0410408" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00680726, -0.00540175, -0.00441893, -0.00393843, -0.00374936", \
            "-0.00795562, -0.00715361, -0.00582479, -0.00466069, -0.00406199", \
            "-0.00598134, -0.0064187, -0.00633285, -0.00544453, -0.00451646", \
            "0.00354589, 0.0012525, -0.00137407, -0.00344023, -0.00406346", \
            "0.0351405, 0.0300446, 0.0224092, 0.01309, 0.00492068" \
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
