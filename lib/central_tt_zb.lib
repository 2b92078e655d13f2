/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_tt_zb) {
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
  operating_conditions (tt_zb) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_zb;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.2);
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
    cell_leakage_power : 62.5293;
    leakage_power () {
      when : "!A&Y";
      value : 40.945;
    }
    leakage_power () {
      when : "A&!Y";
      value : 84.1135;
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
      capacitance : 0.00366013;
      rise_capacitance : 0.00365962;
      fall_capacitance : 0.00366063;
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
            "0.0160164, 0.024301, 0.04534, 0.104752, 0.272041", \
            "0.0275267, 0.0367009, 0.0578003, 0.117495, 0.284982", \
            "0.0437756, 0.0615464, 0.0915794, 0.151926, 0.319587", \
            "0.0654294, 0.0970518, 0.152929, 0.247567, 0.4197", \
            "0.0913205, 0.143348, 0.239309, 0.411546, 0.687806" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0114004, 0.0226031, 0.0524888, 0.138425, 0.381297", \
            "0.0165527, 0.0245584, 0.0524853, 0.138425, 0.381297", \
            "0.0330347, 0.0438045, 0.0641642, 0.139042, 0.381297", \
            "0.0633924, 0.0838038, 0.118253, 0.179265, 0.384885", \
            "0.122484, 0.158116, 0.221482, 0.328987, 0.504891" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142358, 0.0207061, 0.0371164, 0.0835677, 0.214469", \
            "0.025845, 0.0338518, 0.0503911, 0.0970574, 0.228083", \
            "0.0429041, 0.0586197, 0.0848583, 0.133332, 0.264455", \
            "0.0679805, 0.0968868, 0.146886, 0.229977, 0.369601", \
            "0.103476, 0.152632, 0.241423, 0.396471, 0.639505" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00831275, 0.0164838, 0.0382799, 0.100952, 0.278075", \
            "0.0135563, 0.0188783, 0.0383184, 0.100952, 0.278075", \
            "0.0286031, 0.0370059, 0.0516247, 0.102611, 0.278075", \
            "0.0582514, 0.0749717, 0.102137, 0.147307, 0.28548", \
            "0.117484, 0.148629, 0.201322, 0.286517, 0.418009" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00444578, 0.00461296, 0.00474574, 0.00481738, 0.00484672", \
            "0.00426866, 0.00437195, 0.00454403, 0.00471138, 0.00480271", \
            "0.00439047, 0.00437685, 0.00442123, 0.00456307, 0.00471771", \
            "0.00517166, 0.00498642, 0.004781, 0.00464214, 0.00466168", \
            "0.00795763, 0.00746575, 0.00676863, 0.00596208, 0.00529361" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000628888, -0.000470074, -0.000360652, -0.000306905, -0.000285837", \
            "-0.000858418, -0.000725097, -0.000541413, -0.000395747, -0.000324254", \
            "-0.000779175, -0.000773202, -0.000690312, -0.000525232, -0.000390243", \
            "-2.91081e-05, -0.000210584, -0.000396218, -0.000486144, -0.000432686", \
            "0.00273286, 0.00222827, 0.00151618, 0.000726426, 0.000128629" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 500.234;
    leakage_power () {
      when : "!A&Y";
      value : 327.559;
    }
    leakage_power () {
      when : "A&!Y";
      value : 672.909;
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
      capacitance : 0.0255749;
      rise_capacitance : 0.0255714;
      fall_capacitance : 0.0255784;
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
            "0.0138884, 0.0221707, 0.043178, 0.10256, 0.269834", \
            "0.0246436, 0.0346873, 0.0557233, 0.115351, 0.282796", \
            "0.038749, 0.0580602, 0.0892899, 0.149862, 0.317446", \
            "0.0572107, 0.091176, 0.149065, 0.245172, 0.41764", \
            "0.078454, 0.133979, 0.232944, 0.407547, 0.685373" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00926818, 0.0204557, 0.0503459, 0.136283, 0.379155", \
            "0.0154482, 0.023002, 0.0503465, 0.136284, 0.379156", \
            "0.0304218, 0.0421707, 0.0628158, 0.137038, 0.379156", \
            "0.0583914, 0.0805342, 0.116395, 0.177982, 0.382924", \
            "0.11394, 0.152203, 0.217828, 0.327041, 0.503625" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0125064, 0.0189905, 0.0353836, 0.0818171, 0.21271", \
            "0.0233235, 0.0321097, 0.0487165, 0.0953371, 0.226337", \
            "0.038383, 0.0555298, 0.0828553, 0.131671, 0.262738", \
            "0.0602915, 0.0915084, 0.143431, 0.227873, 0.367945", \
            "0.0910771, 0.143754, 0.235546, 0.392884, 0.637363" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00677395, 0.0149293, 0.0367217, 0.0993921, 0.276515", \
            "0.0126112, 0.0179151, 0.0368574, 0.099392, 0.276515", \
            "0.0266484, 0.0358637, 0.0508907, 0.101252, 0.276515", \
            "0.0541793, 0.072477, 0.10082, 0.146648, 0.284165", \
            "0.109989, 0.143718, 0.1985, 0.285134, 0.417329" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0285635, 0.0299077, 0.0309095, 0.031425, 0.0316277", \
            "0.027585, 0.028292, 0.0295145, 0.030693, 0.0313277", \
            "0.0288663, 0.0286095, 0.0287984, 0.0297179, 0.0307576", \
            "0.0355139, 0.0337651, 0.0319152, 0.0306068, 0.0305275", \
            "0.0584064, 0.0540398, 0.0480947, 0.0413902, 0.0358369" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00625488, -0.00492871, -0.00409299, -0.00370636, -0.00355882", \
            "-0.00764207, -0.00668742, -0.00535374, -0.00432047, -0.00382339", \
            "-0.00663124, -0.00674683, -0.00627357, -0.00517358, -0.00426156", \
            "-0.000185436, -0.00192132, -0.00363541, -0.00458782, -0.00441213", \
            "0.0225526, 0.0180684, 0.0119796, 0.00537979, 0.000349222" \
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
