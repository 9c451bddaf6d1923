/* Written by zurin.liberty from the zurin.characterise results in build/characterise/typ_1p20V_25C.json; do not edit. */
library (zurin_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_fanout : 8;
  default_max_transition : 0.8;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.008, 0.1, 0.8");
    index_2 ("0.008, 0.1, 0.8");
  }
  cell (zr_inv_2) {
    area : 12.096;
    cell_leakage_power : 105.591;
    leakage_power () {
      when : "!A";
      value : 68.4808;
    }
    leakage_power () {
      when : "A";
      value : 142.702;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00607626;
      rise_capacitance : 0.00607533;
      fall_capacitance : 0.0060772;
      max_transition : 0.8;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0157216, 0.0261954, 0.0461918, 0.0954438, 0.209953", \
            "0.0248029, 0.0350735, 0.0552146, 0.104732, 0.219425", \
            "0.042034, 0.0610532, 0.0853877, 0.134869, 0.249749", \
            "0.0654481, 0.100317, 0.146666, 0.219738, 0.337136", \
            "0.094611, 0.15044, 0.228155, 0.356571, 0.542098" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.011899, 0.0260679, 0.0544875, 0.125577, 0.291484", \
            "0.0142489, 0.0262934, 0.0544876, 0.125577, 0.291484", \
            "0.029889, 0.0415674, 0.0612759, 0.125713, 0.291482", \
            "0.0578587, 0.0803441, 0.108935, 0.157794, 0.296599", \
            "0.105623, 0.143826, 0.195036, 0.275282, 0.393228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0123929, 0.0193, 0.0326402, 0.0656005, 0.142317", \
            "0.0212977, 0.0289447, 0.0424131, 0.0755097, 0.152305", \
            "0.0371028, 0.0530403, 0.0731063, 0.107315, 0.18419", \
            "0.0585994, 0.0889831, 0.128318, 0.189045, 0.275774", \
            "0.0834334, 0.134278, 0.202887, 0.312755, 0.467631" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.00754169, 0.0164361, 0.0341913, 0.0786939, 0.182563", \
            "0.0107868, 0.0173484, 0.0341876, 0.0786934, 0.182562", \
            "0.0246172, 0.0329656, 0.044394, 0.0804952, 0.18256", \
            "0.0515406, 0.0684231, 0.0891568, 0.121675, 0.19609", \
            "0.099599, 0.13057, 0.169559, 0.228168, 0.310142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0070395, 0.00735503, 0.00753199, 0.00763151, 0.00767596", \
            "0.00669626, 0.0069493, 0.00721399, 0.00745055, 0.00758596", \
            "0.00683265, 0.00684801, 0.00694914, 0.00717694, 0.00741555", \
            "0.00790086, 0.00761407, 0.00738568, 0.00724484, 0.00728832", \
            "0.0113532, 0.0105659, 0.00976246, 0.00887642, 0.00815587" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "-0.00121771, -0.000960449, -0.000838034, -0.00077475, -0.000747515", \
            "-0.00159838, -0.00130885, -0.00106274, -0.000886816, -0.000798018", \
            "-0.00157448, -0.00151301, -0.00134811, -0.00110675, -0.000921069", \
            "-0.000550544, -0.00083579, -0.00103186, -0.00109605, -0.00100536", \
            "0.00289836, 0.00207753, 0.0012382, 0.000369524, -0.000255093" \
          );
        }
      }
    }
  }
  cell (zr_idff_1) {
    area : 89.5104;
    cell_leakage_power : 672.846;
    leakage_power () {
      when : "!D&!CLK&CTL&!RESET_B";
      value : 580.724;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&!Q";
      value : 612.776;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&Q";
      value : 791.574;
    }
    leakage_power () {
      when : "!D&CLK&CTL&!RESET_B";
      value : 588.804;
    }
    leakage_power () {
      when : "!D&CLK&CTL&RESET_B";
      value : 640.16;
    }
    leakage_power () {
      when : "D&!CLK&CTL&!RESET_B";
      value : 622.002;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&!Q";
      value : 654.055;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&Q";
      value : 776.273;
    }
    leakage_power () {
      when : "D&CLK&CTL&!RESET_B";
      value : 630.082;
    }
    leakage_power () {
      when : "D&CLK&CTL&RESET_B";
      value : 832.01;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ, IQN) {
      enable : "CLK&CTL";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00328267;
      rise_capacitance : 0.00331881;
      fall_capacitance : 0.00324653;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0390625, -0.0761719, -0.318359", \
            "-0.00976562, -0.046875, -0.292969", \
            "0.132812, 0.09375, -0.179688" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.109375, 0.0820312, 0.0585938", \
            "0.138672, 0.111328, 0.0761719", \
            "0.302734, 0.271484, 0.150391" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.0683594, 0.105469, 0.357422", \
            "0.0390625, 0.0761719, 0.328125", \
            "-0.0820312, -0.0429688, 0.228516" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0664062, -0.0410156, 0.0957031", \
            "-0.0976562, -0.0703125, 0.0664062", \
            "-0.25, -0.216797, -0.0585938" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00250153;
      rise_capacitance : 0.00250131;
      fall_capacitance : 0.00250174;
      max_transition : 0.8;
    }
    pin (CTL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00165989;
      rise_capacitance : 0.00166084;
      fall_capacitance : 0.00165894;
      max_transition : 0.8;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00677333;
      rise_capacitance : 0.00677219;
      fall_capacitance : 0.00677446;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.09375, 0.113281, 0.513672", \
            "0.126953, 0.148438, 0.517578", \
            "0.271484, 0.273438, 0.513672" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0839844, -0.105469, -0.242188", \
            "-0.119141, -0.138672, -0.269531", \
            "-0.261719, -0.263672, -0.359375" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1475;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.201208, 0.224707, 0.259729, 0.332914, 0.548385", \
            "0.20951, 0.233028, 0.268051, 0.341236, 0.556707", \
            "0.237081, 0.260583, 0.29561, 0.368795, 0.584263", \
            "0.298538, 0.322034, 0.357073, 0.430266, 0.645732", \
            "0.378587, 0.402107, 0.437172, 0.510397, 0.725854" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0307518, 0.0505582, 0.0873414, 0.176895, 0.477151", \
            "0.0308024, 0.0505641, 0.0873356, 0.176895, 0.477154", \
            "0.0307467, 0.0506017, 0.0873402, 0.17691, 0.47715", \
            "0.0307537, 0.0506119, 0.087391, 0.17691, 0.477151", \
            "0.030835, 0.0506622, 0.0873834, 0.176941, 0.477156" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.214461, 0.247174, 0.295428, 0.380927, 0.612794", \
            "0.222753, 0.255484, 0.303731, 0.389234, 0.621099", \
            "0.250158, 0.282883, 0.331137, 0.416634, 0.6485", \
            "0.312346, 0.345045, 0.393254, 0.478748, 0.710638", \
            "0.402368, 0.435284, 0.483569, 0.56905, 0.801036" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0439873, 0.0694563, 0.109346, 0.190845, 0.481616", \
            "0.0440711, 0.0694687, 0.109305, 0.190825, 0.481612", \
            "0.043978, 0.0694408, 0.109343, 0.190834, 0.481614", \
            "0.0441114, 0.0695376, 0.109381, 0.190854, 0.481613", \
            "0.0451386, 0.0703755, 0.109823, 0.190963, 0.481664" \
          );
        }
      }
      timing () {
        related_pin : "D";
        when : "CLK&CTL&RESET_B";
        sdf_cond : "CLK&CTL&RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.112598, 0.136121, 0.171198, 0.244395, 0.459812", \
            "0.120689, 0.144219, 0.1793, 0.252494, 0.467914", \
            "0.143957, 0.16745, 0.202514, 0.275731, 0.491189", \
            "0.20309, 0.228054, 0.264093, 0.33777, 0.553375", \
            "0.29282, 0.324465, 0.365974, 0.44351, 0.660486" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.030768, 0.0505337, 0.0873311, 0.176857, 0.477137", \
            "0.0307844, 0.0505418, 0.0873457, 0.176865, 0.477139", \
            "0.0307833, 0.050534, 0.0873627, 0.176868, 0.477145", \
            "0.0345383, 0.0537094, 0.0894692, 0.177642, 0.477221", \
            "0.0477912, 0.0678587, 0.101264, 0.184352, 0.479018" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.174781, 0.207468, 0.255673, 0.341008, 0.572849", \
            "0.18323, 0.215923, 0.264128, 0.349469, 0.581311", \
            "0.204955, 0.237618, 0.285801, 0.371137, 0.602991", \
            "0.265376, 0.298243, 0.34646, 0.431749, 0.66368", \
            "0.37711, 0.415764, 0.469748, 0.558722, 0.792328" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0439201, 0.0694133, 0.109128, 0.19062, 0.481593", \
            "0.0439279, 0.069392, 0.10912, 0.190635, 0.481593", \
            "0.043868, 0.0694032, 0.109168, 0.190652, 0.48159", \
            "0.0449997, 0.0702203, 0.109585, 0.190734, 0.481606", \
            "0.056702, 0.0839584, 0.121707, 0.197825, 0.483643" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "!CLK";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.22606, 0.266642, 0.321505, 0.407735, 0.638826", \
            "0.234834, 0.275418, 0.330282, 0.416524, 0.647618", \
            "0.264699, 0.305272, 0.360118, 0.446359, 0.677467", \
            "0.353235, 0.393751, 0.448446, 0.534601, 0.765759", \
            "0.556689, 0.603312, 0.661361, 0.747745, 0.978669" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0571672, 0.0865612, 0.12104, 0.193188, 0.48114", \
            "0.057177, 0.0865618, 0.121037, 0.193183, 0.481139", \
            "0.0571556, 0.0865205, 0.121024, 0.193175, 0.481135", \
            "0.0571816, 0.0865626, 0.121059, 0.193235, 0.48114", \
            "0.0731885, 0.101537, 0.129678, 0.195324, 0.481311" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.030569, 0.0306801, 0.0307587, 0.0308151, 0.0306965", \
            "0.0305066, 0.0306171, 0.0306989, 0.0307554, 0.0306332", \
            "0.0303469, 0.0304605, 0.0305406, 0.0305974, 0.0304739", \
            "0.0303106, 0.0304194, 0.0305042, 0.0305638, 0.0304411", \
            "0.0308359, 0.0309432, 0.0310265, 0.0310909, 0.0309586" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0281642, 0.0281925, 0.0283235, 0.0285262, 0.0288437", \
            "0.0280988, 0.0281273, 0.0282578, 0.0284605, 0.0287767", \
            "0.0278912, 0.0279186, 0.0280494, 0.028253, 0.0285699", \
            "0.0277385, 0.027757, 0.0278752, 0.0280778, 0.0284066", \
            "0.028183, 0.0281684, 0.0282506, 0.0284395, 0.0287962" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0197581, 0.0198844, 0.0200232, 0.020158, 0.0202518", \
            "0.0196923, 0.0198156, 0.0199625, 0.0200955, 0.020187", \
            "0.0196247, 0.0197396, 0.0198766, 0.020012, 0.020121", \
            "0.0197341, 0.0197722, 0.0198733, 0.020011, 0.0201496", \
            "0.0207015, 0.0206209, 0.020626, 0.0207078, 0.0208523" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0218192, 0.0218424, 0.0219623, 0.022132, 0.0222864", \
            "0.0217443, 0.0217671, 0.0218874, 0.0220579, 0.0222118", \
            "0.0215721, 0.021594, 0.0217078, 0.0218764, 0.022034", \
            "0.0214832, 0.0214671, 0.0215417, 0.0216934, 0.0218701", \
            "0.0223838, 0.0222481, 0.0222273, 0.0223079, 0.0224766" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0216896, 0.0216055, 0.0216608, 0.0218139, 0.0220652", \
            "0.0215663, 0.0214792, 0.0215294, 0.0216767, 0.0219179", \
            "0.02138, 0.0212926, 0.0213384, 0.0214817, 0.0217222", \
            "0.0210831, 0.0209862, 0.0210069, 0.0211227, 0.0213801", \
            "0.0216125, 0.0213169, 0.0211786, 0.021163, 0.0213737" \
          );
        }
      }
    }
    pin (ERR) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.006;
      timing () {
        related_pin : "D";
        when : "CLK&!CTL&RESET_B";
        sdf_cond : "CLK&!CTL&RESET_B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.513612, 0.518176, 0.522344, 0.528117, 0.533576", \
            "0.522073, 0.52663, 0.530802, 0.536557, 0.54204", \
            "0.544572, 0.549127, 0.553298, 0.559057, 0.564524", \
            "0.606623, 0.611175, 0.615348, 0.621103, 0.626579", \
            "0.816526, 0.821095, 0.825271, 0.831039, 0.836487" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.023417, 0.0275188, 0.0317062, 0.038086, 0.0444565", \
            "0.023485, 0.0275412, 0.0317478, 0.0380503, 0.0445524", \
            "0.0234884, 0.0275333, 0.031738, 0.0380613, 0.0445243", \
            "0.0234862, 0.0275142, 0.0317745, 0.0380055, 0.0445337", \
            "0.0237068, 0.027742, 0.0319268, 0.0382328, 0.0446045" \
          );
        }
      }
      timing () {
        related_pin : "CTL";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.522735, 0.528222, 0.533219, 0.54018, 0.546752", \
            "0.528735, 0.534186, 0.539197, 0.54616, 0.552719", \
            "0.543221, 0.548682, 0.553682, 0.560638, 0.567198", \
            "0.584412, 0.589894, 0.594889, 0.60184, 0.608394", \
            "0.658343, 0.663814, 0.668778, 0.6757, 0.682241" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0277843, 0.0324239, 0.0369593, 0.0437333, 0.0506587", \
            "0.0278384, 0.0324011, 0.036964, 0.0437295, 0.0506521", \
            "0.0277988, 0.0324071, 0.0369635, 0.0437333, 0.0506917", \
            "0.0277961, 0.0324446, 0.0369409, 0.0437802, 0.0507196", \
            "0.0277752, 0.0323553, 0.0368902, 0.0437459, 0.0506661" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0295647, 0.0296422, 0.0297283, 0.0298264, 0.0299087", \
            "0.0295318, 0.0296045, 0.0296915, 0.0297867, 0.0298587", \
            "0.0295033, 0.0295782, 0.0296634, 0.0297579, 0.0298291", \
            "0.0295268, 0.029598, 0.0296784, 0.029776, 0.0298475", \
            "0.0282841, 0.0286015, 0.0289307, 0.0293931, 0.0298268" \
          );
        }
      }
      internal_power () {
        related_pin : "CTL";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0111638, 0.0110233, 0.0108774, 0.010646, 0.010416", \
            "0.0114207, 0.0112762, 0.0111272, 0.0109026, 0.0106741", \
            "0.0111241, 0.0109856, 0.0108432, 0.01062, 0.0103941", \
            "0.00969005, 0.00956875, 0.00943614, 0.009228, 0.00901735", \
            "0.0078068, 0.00771065, 0.00760826, 0.00744322, 0.00727309" \
          );
        }
      }
    }
  }
  cell (zr_eclk_1) {
    area : 79.8336;
    cell_leakage_power : 651.715;
    leakage_power () {
      when : "!CLK";
      value : 604.392;
    }
    leakage_power () {
      when : "CLK";
      value : 699.038;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0152707;
      rise_capacitance : 0.0152497;
      fall_capacitance : 0.0152917;
      max_transition : 0.8;
    }
    pin (CKL) {
      direction : output;
      function : "CLK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0537901, 0.0662739, 0.087301, 0.137056, 0.25211", \
            "0.0633378, 0.075774, 0.0968072, 0.146601, 0.261691", \
            "0.0943948, 0.106709, 0.127671, 0.177548, 0.292834", \
            "0.156175, 0.171216, 0.193154, 0.242951, 0.358234", \
            "0.241119, 0.262093, 0.288658, 0.339654, 0.455185" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0174725, 0.0302465, 0.0574422, 0.127779, 0.294771", \
            "0.0174809, 0.0302719, 0.0574503, 0.127787, 0.294777", \
            "0.0181072, 0.0305782, 0.0575191, 0.127823, 0.294806", \
            "0.0277778, 0.0379257, 0.061372, 0.12916, 0.295122", \
            "0.0452567, 0.0557198, 0.0747047, 0.135652, 0.297915" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.468469, 0.486936, 0.513872, 0.568975, 0.68763", \
            "0.474754, 0.493222, 0.520157, 0.575259, 0.693914", \
            "0.503221, 0.521688, 0.548623, 0.603725, 0.72238", \
            "0.583922, 0.602391, 0.629325, 0.684427, 0.803082", \
            "0.723339, 0.741788, 0.768711, 0.823802, 0.942454" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0322753, 0.0457605, 0.0708188, 0.134491, 0.289603", \
            "0.0322892, 0.0457479, 0.0708205, 0.134494, 0.289602", \
            "0.032297, 0.0457623, 0.0708216, 0.134493, 0.289603", \
            "0.0322957, 0.0457542, 0.0708218, 0.134495, 0.289602", \
            "0.0321901, 0.0456887, 0.0707693, 0.13446, 0.289595" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0136029, 0.0137098, 0.013794, 0.0138415, 0.0138594", \
            "0.0134659, 0.0135639, 0.0136485, 0.0137028, 0.0137242", \
            "0.0132658, 0.0133345, 0.0134106, 0.0134835, 0.0135274", \
            "0.0134131, 0.0134374, 0.0134847, 0.0135505, 0.0136121", \
            "0.0145547, 0.0144927, 0.0144818, 0.0145145, 0.0145696" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0189765, 0.0190175, 0.0190906, 0.0191797, 0.0192425", \
            "0.0187688, 0.0188101, 0.018883, 0.0189721, 0.0190348", \
            "0.0187323, 0.0187736, 0.0188466, 0.0189357, 0.0189983", \
            "0.0190233, 0.0190646, 0.0191376, 0.0192266, 0.0192892", \
            "0.0202748, 0.0203168, 0.0203901, 0.0204793, 0.0205418" \
          );
        }
      }
    }
    pin (CTL) {
      direction : output;
      function : "!CLK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0228902, 0.0334257, 0.0535981, 0.103209, 0.217781", \
            "0.0316567, 0.0422159, 0.0625802, 0.112454, 0.227215", \
            "0.0562836, 0.0711347, 0.0928156, 0.142655, 0.257606", \
            "0.0942916, 0.121387, 0.161383, 0.229268, 0.345297", \
            "0.148515, 0.191755, 0.25827, 0.3761, 0.556951" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0200198, 0.0345257, 0.0633577, 0.134766, 0.293939", \
            "0.0205616, 0.0345395, 0.0633998, 0.134792, 0.292972", \
            "0.036174, 0.0461491, 0.0682813, 0.134816, 0.292576", \
            "0.0699047, 0.0884813, 0.114592, 0.163604, 0.295182", \
            "0.12357, 0.156029, 0.202802, 0.280346, 0.354979" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.459717, 0.487836, 0.530404, 0.604348, 0.727489", \
            "0.467667, 0.495776, 0.538334, 0.612267, 0.735397", \
            "0.492296, 0.520401, 0.562954, 0.636861, 0.75995", \
            "0.535002, 0.5631, 0.605635, 0.679511, 0.802565", \
            "0.58503, 0.613258, 0.655624, 0.728405, 0.850986" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0762467, 0.0951468, 0.124063, 0.176311, 0.292261", \
            "0.0762491, 0.0951467, 0.124063, 0.176308, 0.292272", \
            "0.076248, 0.0951468, 0.124062, 0.176314, 0.292284", \
            "0.0762504, 0.0951502, 0.124066, 0.176301, 0.29228", \
            "0.0752112, 0.0938923, 0.121849, 0.173749, 0.291065" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0190283, 0.0191156, 0.0192299, 0.0194931, 0.0197577", \
            "0.0188137, 0.0189161, 0.0190696, 0.0193787, 0.0196641", \
            "0.0187523, 0.0188062, 0.0189313, 0.0192523, 0.0195709", \
            "0.01901, 0.0189982, 0.0190511, 0.0192874, 0.0195492", \
            "0.020206, 0.0200632, 0.0199615, 0.0200108, 0.019973" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0134111, 0.0131909, 0.0130692, 0.0130539, 0.0131319", \
            "0.0132751, 0.0130541, 0.0129317, 0.0129173, 0.0129922", \
            "0.0130961, 0.0128745, 0.0127514, 0.012736, 0.012805", \
            "0.0132781, 0.0130564, 0.012933, 0.0129189, 0.012989", \
            "0.014498, 0.014294, 0.0141909, 0.0141967, 0.0142695" \
          );
        }
      }
    }
    pin (PCK) {
      direction : output;
      function : "CLK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.051915, 0.0643813, 0.0852838, 0.134904, 0.249587", \
            "0.0614741, 0.0738958, 0.094799, 0.144455, 0.259155", \
            "0.0924402, 0.104777, 0.125638, 0.175381, 0.290194", \
            "0.15289, 0.168222, 0.190247, 0.240096, 0.354773", \
            "0.235536, 0.257136, 0.284126, 0.335206, 0.449499" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.01657, 0.0292463, 0.0562951, 0.126622, 0.292362", \
            "0.0165773, 0.0292718, 0.0562991, 0.126622, 0.292361", \
            "0.0172245, 0.0295662, 0.0563915, 0.126639, 0.292364", \
            "0.026353, 0.0366705, 0.0601928, 0.127863, 0.292653", \
            "0.0425416, 0.0536404, 0.0729648, 0.133167, 0.294659" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.618128, 0.636297, 0.66278, 0.717236, 0.835405", \
            "0.624412, 0.642582, 0.669065, 0.72352, 0.84169", \
            "0.652879, 0.67105, 0.697532, 0.751988, 0.870157", \
            "0.733588, 0.751759, 0.778241, 0.832697, 0.950866", \
            "0.871284, 0.889453, 0.915935, 0.970391, 1.08856" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0281321, 0.041929, 0.0671965, 0.131143, 0.286713", \
            "0.0281248, 0.0419221, 0.0671956, 0.131142, 0.286713", \
            "0.0281443, 0.0419084, 0.0671956, 0.131143, 0.286714", \
            "0.0281343, 0.041916, 0.067194, 0.13114, 0.286714", \
            "0.0281373, 0.0419282, 0.0671982, 0.131143, 0.286714" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0135959, 0.0136837, 0.0137524, 0.0137923, 0.0138094", \
            "0.0134595, 0.0135395, 0.0136084, 0.0136542, 0.0136738", \
            "0.0132619, 0.0133161, 0.0133781, 0.0134396, 0.0134782", \
            "0.0134093, 0.0134252, 0.0134641, 0.0135219, 0.0135757", \
            "0.0145645, 0.0145201, 0.0145177, 0.0145474, 0.0145964" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0189852, 0.0190351, 0.0191083, 0.0191809, 0.0192229", \
            "0.0187775, 0.0188277, 0.0189008, 0.0189734, 0.0190153", \
            "0.018741, 0.0187912, 0.0188643, 0.0189369, 0.0189788", \
            "0.019032, 0.0190822, 0.0191553, 0.019228, 0.0192698", \
            "0.020283, 0.0203331, 0.0204063, 0.0204789, 0.0205209" \
          );
        }
      }
    }
  }
  cell (zr_tap) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (zr_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (zr_fill_4) {
    area : 9.6768;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
