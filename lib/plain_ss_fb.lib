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
      when : "!A&Y";
      value : 669.986;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.00354489;
      rise_capacitance : 0.00354439;
      fall_capacitance : 0.0035454;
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
            "0.021013, 0.0322419, 0.0609302, 0.142385, 0.372056", \
            "0.0330401, 0.0442048, 0.0731628, 0.154938, 0.384782", \
            "0.0518297, 0.0722857, 0.10675, 0.188672, 0.418761", \
            "0.0731608, 0.111296, 0.177015, 0.286489, 0.516847", \
            "0.0853935, 0.150261, 0.268113, 0.472936, 0.793582" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0160955, 0.0313284, 0.0719646, 0.18881, 0.51903", \
            "0.0191292, 0.0318519, 0.0719657, 0.188811, 0.51903", \
            "0.0384042, 0.0504499, 0.0790402, 0.188811, 0.51903", \
            "0.0755069, 0.0982566, 0.136528, 0.216982, 0.51903", \
            "0.145911, 0.187813, 0.260432, 0.380425, 0.607646" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0213032, 0.0319897, 0.0593119, 0.136868, 0.355536", \
            "0.0344074, 0.0450807, 0.0727371, 0.15064, 0.369488", \
            "0.0600105, 0.0784087, 0.10972, 0.187687, 0.406761", \
            "0.10285, 0.137502, 0.197036, 0.296002, 0.514531", \
            "0.176994, 0.237396, 0.345742, 0.532078, 0.822433" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142222, 0.0277573, 0.063862, 0.167674, 0.461057", \
            "0.0162837, 0.0279262, 0.0638638, 0.167674, 0.461057", \
            "0.0338677, 0.0438169, 0.0690342, 0.167674, 0.461057", \
            "0.0699637, 0.0895366, 0.121408, 0.189922, 0.461057", \
            "0.14051, 0.178473, 0.241247, 0.341273, 0.53265" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0037816, 0.00388664, 0.00395591, 0.00398902, 0.00399969", \
            "0.00360986, 0.00371364, 0.00384224, 0.00393725, 0.00397962", \
            "0.00361732, 0.00364163, 0.00372105, 0.00384527, 0.00393644", \
            "0.00400276, 0.00390871, 0.00382502, 0.00381353, 0.0038829", \
            "0.0055328, 0.00522032, 0.0048121, 0.00438662, 0.00410039" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000414154, -0.000310725, -0.000240363, -0.000205313, -0.000190191", \
            "-0.000628121, -0.000509426, -0.000367425, -0.000265028, -0.000215827", \
            "-0.000640888, -0.000606773, -0.000506937, -0.000363408, -0.000262191", \
            "-0.000231506, -0.000322022, -0.000402258, -0.000399021, -0.000314126", \
            "0.0013658, 0.00108292, 0.000682293, 0.000239982, -5.67199e-05" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 11085.5;
    leakage_power () {
      when : "!A&Y";
      value : 5237.9;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.0246672;
      rise_capacitance : 0.0246638;
      fall_capacitance : 0.0246706;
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
            "0.0177942, 0.0290571, 0.0577217, 0.13915, 0.368808", \
            "0.0293406, 0.0411409, 0.0700318, 0.151743, 0.38155", \
            "0.0452479, 0.0677581, 0.103725, 0.185556, 0.415568", \
            "0.0619339, 0.103407, 0.171945, 0.283351, 0.513737", \
            "0.0674395, 0.137278, 0.259464, 0.467663, 0.790388" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0128526, 0.0280825, 0.0687182, 0.185564, 0.515785", \
            "0.0172485, 0.0291019, 0.0687201, 0.185565, 0.515784", \
            "0.0352879, 0.0484173, 0.076657, 0.185565, 0.515785", \
            "0.0691765, 0.0942846, 0.13427, 0.214742, 0.515788", \
            "0.134484, 0.180093, 0.255901, 0.378072, 0.605456" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0180587, 0.0288139, 0.056126, 0.13366, 0.352316", \
            "0.0310673, 0.0420375, 0.0696332, 0.147474, 0.366285", \
            "0.0538634, 0.0741707, 0.106766, 0.184609, 0.403599", \
            "0.0921855, 0.130067, 0.192277, 0.293079, 0.511464", \
            "0.159553, 0.224908, 0.337542, 0.527123, 0.819452" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0113592, 0.0248886, 0.0609918, 0.164802, 0.458185", \
            "0.0146369, 0.0254399, 0.0609909, 0.164802, 0.458185", \
            "0.0315232, 0.0424103, 0.066965, 0.164802, 0.458185", \
            "0.064856, 0.0865179, 0.119824, 0.188033, 0.458185", \
            "0.130564, 0.172145, 0.237783, 0.339617, 0.530827" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0237137, 0.0246103, 0.0251416, 0.0253788, 0.0254519", \
            "0.0226453, 0.0234091, 0.02435, 0.0250232, 0.0253134", \
            "0.022988, 0.02307, 0.0235695, 0.0244087, 0.0250259", \
            "0.026389, 0.0254423, 0.0246123, 0.0243485, 0.0247206", \
            "0.0391476, 0.0362815, 0.0327333, 0.0291315, 0.0266576" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00431681, -0.00338356, -0.00282758, -0.00257228, -0.00246453", \
            "-0.00568649, -0.00478335, -0.00372036, -0.00298553, -0.00264097", \
            "-0.00541665, -0.00527227, -0.00462568, -0.0036428, -0.00295097", \
            "-0.00178846, -0.00270535, -0.00352979, -0.00370704, -0.00322964", \
            "0.0114516, 0.00888312, 0.00540779, 0.00164626, -0.000948371" \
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
