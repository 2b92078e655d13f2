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
      when : "!A&Y";
      value : 1161.74;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.00356744;
      rise_capacitance : 0.00356694;
      fall_capacitance : 0.00356794;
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
            "0.0211396, 0.0323894, 0.0611416, 0.142642, 0.372334", \
            "0.0331869, 0.0442821, 0.0732662, 0.155126, 0.38503", \
            "0.0528483, 0.0727875, 0.106936, 0.188822, 0.418968", \
            "0.0792402, 0.115197, 0.178824, 0.287081, 0.517177", \
            "0.110681, 0.170432, 0.280951, 0.478538, 0.795379" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0162997, 0.0315339, 0.0721711, 0.189016, 0.519236", \
            "0.0193184, 0.0320675, 0.072171, 0.189016, 0.519237", \
            "0.0380547, 0.0503578, 0.0791972, 0.189016, 0.519236", \
            "0.0730188, 0.0959413, 0.135192, 0.216798, 0.519237", \
            "0.13972, 0.180344, 0.252527, 0.375367, 0.606405" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0194361, 0.0289479, 0.0533095, 0.122484, 0.317529", \
            "0.0317511, 0.0414432, 0.0660635, 0.135527, 0.330724", \
            "0.0524996, 0.0704907, 0.101216, 0.170644, 0.365992", \
            "0.0840309, 0.116903, 0.174605, 0.272356, 0.468071", \
            "0.130913, 0.186913, 0.288971, 0.468777, 0.755157" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0128554, 0.0249036, 0.0570518, 0.14949, 0.410734", \
            "0.0159705, 0.0256348, 0.0570506, 0.14949, 0.410734", \
            "0.0334832, 0.0434943, 0.0649585, 0.14949, 0.410734", \
            "0.0677543, 0.0871073, 0.119356, 0.180385, 0.41121", \
            "0.135176, 0.171369, 0.232916, 0.334118, 0.50751" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00373079, 0.00384133, 0.00392272, 0.00396446, 0.00397937", \
            "0.00356056, 0.00365566, 0.00378963, 0.00390028, 0.00395329", \
            "0.00362351, 0.00362721, 0.00368291, 0.00380125, 0.00390306", \
            "0.00419728, 0.00406795, 0.00392586, 0.00384351, 0.00387142", \
            "0.00629092, 0.00593237, 0.00541843, 0.00481548, 0.00432659" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000322631, -0.000223073, -0.0001542, -0.000119716, -0.000105208", \
            "-0.000520428, -0.000410545, -0.000276135, -0.000177732, -0.000130405", \
            "-0.000484266, -0.000467095, -0.000388272, -0.00026277, -0.000171471", \
            "9.21966e-05, -3.4166e-05, -0.000166555, -0.000223612, -0.000186112", \
            "0.0022165, 0.00186902, 0.00135328, 0.000747213, 0.000279305" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 13117.1;
    leakage_power () {
      when : "!A&Y";
      value : 8990.77;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.0248335;
      rise_capacitance : 0.0248301;
      fall_capacitance : 0.0248369;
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
            "0.0178051, 0.0291015, 0.0578328, 0.139305, 0.368981", \
            "0.0294167, 0.0411406, 0.070052, 0.151838, 0.381698", \
            "0.0463018, 0.0682051, 0.103846, 0.18563, 0.415685", \
            "0.0684334, 0.107437, 0.173716, 0.283887, 0.513995", \
            "0.0936891, 0.157986, 0.272487, 0.473238, 0.792131" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0129764, 0.0282062, 0.0688423, 0.185688, 0.515909", \
            "0.017378, 0.0292537, 0.0688431, 0.185688, 0.515909", \
            "0.0347981, 0.0482383, 0.0767393, 0.185688, 0.515909", \
            "0.0667031, 0.0918296, 0.132807, 0.214476, 0.51591", \
            "0.128694, 0.172747, 0.24788, 0.372872, 0.604129" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0165079, 0.0260783, 0.0504303, 0.119586, 0.31462", \
            "0.0283212, 0.0386927, 0.0632573, 0.132665, 0.32783", \
            "0.0465078, 0.0662987, 0.0984757, 0.167861, 0.363135", \
            "0.0739279, 0.109735, 0.169923, 0.269443, 0.465297", \
            "0.114641, 0.17514, 0.281105, 0.463911, 0.752191" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0102285, 0.0222766, 0.0544222, 0.146862, 0.408106", \
            "0.0146866, 0.0235319, 0.0544221, 0.146862, 0.408106", \
            "0.0309595, 0.0419469, 0.0632366, 0.146861, 0.408106", \
            "0.06254, 0.0838799, 0.117594, 0.17882, 0.408674", \
            "0.125391, 0.164981, 0.229245, 0.332269, 0.506001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0235721, 0.0245275, 0.0251605, 0.0254609, 0.0255628", \
            "0.0225787, 0.0232616, 0.0242359, 0.0250202, 0.0253881", \
            "0.0234029, 0.023302, 0.0235981, 0.0243745, 0.0250563", \
            "0.0283565, 0.0270989, 0.0257751, 0.0249284, 0.0249503", \
            "0.0456444, 0.0424048, 0.0379769, 0.0329212, 0.0288071" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00404981, -0.00315246, -0.00260801, -0.00235698, -0.00225425", \
            "-0.00528584, -0.00446074, -0.00346009, -0.00275677, -0.00242716", \
            "-0.00460764, -0.00461588, -0.00414558, -0.00330778, -0.00269491", \
            "0.000402687, -0.000835318, -0.00210266, -0.00277297, -0.00267573", \
            "0.0179124, 0.0147923, 0.0103511, 0.00524675, 0.00127055" \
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
