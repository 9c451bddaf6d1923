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
    area : 82.2528;
    cell_leakage_power : 492.824;
    leakage_power () {
      when : "!D&!CLK&CTL&!RESET_B";
      value : 400.702;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&!Q";
      value : 432.755;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&Q";
      value : 611.553;
    }
    leakage_power () {
      when : "!D&CLK&CTL&!RESET_B";
      value : 408.782;
    }
    leakage_power () {
      when : "!D&CLK&CTL&RESET_B";
      value : 460.139;
    }
    leakage_power () {
      when : "D&!CLK&CTL&!RESET_B";
      value : 441.98;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&!Q";
      value : 474.033;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&Q";
      value : 596.251;
    }
    leakage_power () {
      when : "D&CLK&CTL&!RESET_B";
      value : 450.06;
    }
    leakage_power () {
      when : "D&CLK&CTL&RESET_B";
      value : 651.988;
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
      capacitance : 0.00328651;
      rise_capacitance : 0.00332368;
      fall_capacitance : 0.00324934;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0390625, -0.078125, -0.318359", \
            "-0.0117188, -0.0488281, -0.292969", \
            "0.128906, 0.0898438, -0.181641" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.107422, 0.0800781, 0.0585938", \
            "0.136719, 0.109375, 0.0742188", \
            "0.300781, 0.267578, 0.146484" \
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
            "0.0703125, 0.107422, 0.357422", \
            "0.0390625, 0.0761719, 0.328125", \
            "-0.0800781, -0.0410156, 0.230469" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0664062, -0.0390625, 0.0976562", \
            "-0.0957031, -0.0683594, 0.0683594", \
            "-0.248047, -0.214844, -0.0546875" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00250361;
      rise_capacitance : 0.00250338;
      fall_capacitance : 0.00250383;
      max_transition : 0.8;
    }
    pin (CTL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001659;
      rise_capacitance : 0.00165841;
      fall_capacitance : 0.00165958;
      max_transition : 0.8;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00676949;
      rise_capacitance : 0.00676806;
      fall_capacitance : 0.00677092;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.09375, 0.113281, 0.513672", \
            "0.126953, 0.148438, 0.515625", \
            "0.271484, 0.271484, 0.513672" \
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
            "-0.117188, -0.138672, -0.269531", \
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
            "0.200122, 0.223445, 0.258306, 0.331239, 0.546592", \
            "0.208581, 0.231915, 0.266771, 0.339705, 0.555058", \
            "0.236051, 0.259388, 0.294245, 0.367177, 0.582529", \
            "0.297516, 0.320855, 0.355722, 0.428661, 0.644005", \
            "0.377649, 0.401001, 0.435894, 0.508866, 0.724203" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0301959, 0.0500213, 0.0868782, 0.176461, 0.477035", \
            "0.0301817, 0.0500035, 0.0868778, 0.176463, 0.477036", \
            "0.0302028, 0.0500142, 0.0868793, 0.176464, 0.477036", \
            "0.0302171, 0.050028, 0.0868825, 0.176464, 0.477037", \
            "0.030243, 0.0500701, 0.0869287, 0.17649, 0.477034" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.21279, 0.245249, 0.293149, 0.378017, 0.609695", \
            "0.221288, 0.253747, 0.301646, 0.386515, 0.618192", \
            "0.248607, 0.281064, 0.328962, 0.413831, 0.645507", \
            "0.310698, 0.343141, 0.391002, 0.475862, 0.707563", \
            "0.400751, 0.433392, 0.48133, 0.566185, 0.797983" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0433889, 0.0688268, 0.108307, 0.189914, 0.481431", \
            "0.0433885, 0.068827, 0.108307, 0.189914, 0.481431", \
            "0.0433804, 0.0688306, 0.108314, 0.189916, 0.48143", \
            "0.0434771, 0.068916, 0.108365, 0.189922, 0.48143", \
            "0.0444755, 0.0697615, 0.108841, 0.190057, 0.481481" \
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
            "0.1117, 0.135059, 0.169967, 0.242911, 0.458214", \
            "0.119832, 0.143191, 0.1781, 0.251047, 0.466351", \
            "0.14305, 0.166373, 0.201259, 0.274229, 0.489564", \
            "0.202017, 0.226819, 0.262689, 0.336111, 0.551589", \
            "0.291171, 0.322661, 0.363928, 0.441117, 0.657927" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0301639, 0.0499544, 0.0868308, 0.176416, 0.477025", \
            "0.0301762, 0.0499644, 0.086832, 0.176417, 0.477025", \
            "0.0301692, 0.0499864, 0.0868635, 0.176431, 0.477026", \
            "0.0339165, 0.0531987, 0.0889627, 0.177188, 0.4771", \
            "0.0473488, 0.0673381, 0.100678, 0.183767, 0.478874" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.173221, 0.205636, 0.253485, 0.338191, 0.569845", \
            "0.181719, 0.214133, 0.261985, 0.346695, 0.578349", \
            "0.203353, 0.235758, 0.283584, 0.36829, 0.599958", \
            "0.263715, 0.296316, 0.344175, 0.428847, 0.660593", \
            "0.374821, 0.413209, 0.466805, 0.555146, 0.788567" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0432358, 0.0687648, 0.108134, 0.189711, 0.481409", \
            "0.043231, 0.0687667, 0.108139, 0.189713, 0.481409", \
            "0.0432339, 0.0687694, 0.108144, 0.189714, 0.481409", \
            "0.0445158, 0.0696675, 0.108578, 0.189808, 0.48143", \
            "0.0562031, 0.0833704, 0.120658, 0.196869, 0.483473" \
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
            "0.22384, 0.264069, 0.318264, 0.403748, 0.634644", \
            "0.232867, 0.273097, 0.327297, 0.412792, 0.643689", \
            "0.262522, 0.302748, 0.35693, 0.442423, 0.673336", \
            "0.350987, 0.391145, 0.445176, 0.530581, 0.761545", \
            "0.553517, 0.599901, 0.657286, 0.74303, 0.973766" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0564795, 0.0855916, 0.119546, 0.192042, 0.480938", \
            "0.0564842, 0.085598, 0.119543, 0.192039, 0.480938", \
            "0.0564838, 0.0855919, 0.119552, 0.192039, 0.480937", \
            "0.0564773, 0.085602, 0.119594, 0.192087, 0.480938", \
            "0.0728101, 0.100787, 0.128357, 0.194332, 0.481127" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0302611, 0.0303472, 0.0304482, 0.0305031, 0.030387", \
            "0.0302011, 0.0302888, 0.0303882, 0.0304431, 0.0303272", \
            "0.0300403, 0.0301281, 0.0302277, 0.0302823, 0.0301656", \
            "0.0300022, 0.0300897, 0.030191, 0.0302467, 0.0301269", \
            "0.0305274, 0.0306117, 0.0307132, 0.0307731, 0.0306504" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0278591, 0.0278922, 0.0280274, 0.0282312, 0.028546", \
            "0.0278012, 0.0278342, 0.0279694, 0.0281734, 0.0284883", \
            "0.0275957, 0.0276282, 0.0277629, 0.0279675, 0.0282835", \
            "0.0274257, 0.0274496, 0.0275719, 0.0277752, 0.0281033", \
            "0.0278692, 0.0278583, 0.0279445, 0.0281349, 0.0284909" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0194526, 0.0195639, 0.0197107, 0.0198473, 0.019946", \
            "0.0193883, 0.0194994, 0.0196461, 0.0197835, 0.0198824", \
            "0.0193137, 0.0194144, 0.019551, 0.0196922, 0.0198007", \
            "0.0194297, 0.0194689, 0.0195647, 0.0197037, 0.0198438", \
            "0.020399, 0.0203198, 0.0203261, 0.020408, 0.0205539" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0215113, 0.0215409, 0.0216645, 0.0218352, 0.0219889", \
            "0.0214372, 0.0214666, 0.0215905, 0.0217622, 0.021916", \
            "0.0212615, 0.021289, 0.0214069, 0.0215765, 0.0217343", \
            "0.0211734, 0.0211617, 0.0212399, 0.0213928, 0.0215702", \
            "0.0220788, 0.021948, 0.0219308, 0.0220134, 0.0221831" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0213847, 0.0213083, 0.0213684, 0.0215227, 0.0217723", \
            "0.0212699, 0.0211903, 0.0212464, 0.0213961, 0.021636", \
            "0.02107, 0.0209894, 0.021041, 0.0211867, 0.021426", \
            "0.020771, 0.0206803, 0.0207052, 0.0208233, 0.0210802", \
            "0.0213091, 0.0210161, 0.0208812, 0.020867, 0.0210779" \
          );
        }
      }
    }
    pin (ERR) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.06;
      timing () {
        related_pin : "D";
        when : "CLK&!CTL&RESET_B";
        sdf_cond : "CLK&!CTL&RESET_B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.508673, 0.546221, 0.594824, 0.660947, 0.726003", \
            "0.516696, 0.554116, 0.602573, 0.668654, 0.733713", \
            "0.538756, 0.576078, 0.624425, 0.690475, 0.755537", \
            "0.600394, 0.637628, 0.685879, 0.751901, 0.816963", \
            "0.869261, 0.914643, 0.972078, 1.04214, 1.10708" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.060824, 0.0848382, 0.126882, 0.209857, 0.30096", \
            "0.0605754, 0.0845083, 0.126587, 0.209698, 0.300869", \
            "0.0603764, 0.0842719, 0.126371, 0.209584, 0.300803", \
            "0.0602255, 0.0840542, 0.12618, 0.209477, 0.300743", \
            "0.0778272, 0.105322, 0.146715, 0.221622, 0.307569" \
          );
        }
      }
      timing () {
        related_pin : "CTL";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.451499, 0.509261, 0.588244, 0.688948, 0.776319", \
            "0.458411, 0.516103, 0.594992, 0.695549, 0.782811", \
            "0.476402, 0.533992, 0.612796, 0.71327, 0.800476", \
            "0.517956, 0.575512, 0.654287, 0.754753, 0.841973", \
            "0.583782, 0.641328, 0.72007, 0.820489, 0.907695" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.103771, 0.142571, 0.204114, 0.298187, 0.391447", \
            "0.103766, 0.142572, 0.204114, 0.29819, 0.391448", \
            "0.103774, 0.142573, 0.204118, 0.298193, 0.391455", \
            "0.103775, 0.142581, 0.20413, 0.298216, 0.391471", \
            "0.103984, 0.142806, 0.204364, 0.298412, 0.391614" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.0227872, 0.0228595, 0.0230676, 0.02337, 0.0236307", \
            "0.0227717, 0.0228412, 0.0230395, 0.0233243, 0.0235661", \
            "0.0227545, 0.0228218, 0.0230142, 0.0232873, 0.0235165", \
            "0.0227719, 0.0228369, 0.0230232, 0.0232853, 0.0235034", \
            "0.0150166, 0.0160303, 0.0181366, 0.0213821, 0.0243124" \
          );
        }
      }
      internal_power () {
        related_pin : "CTL";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.0125022, 0.0113755, 0.00972924, 0.00755471, 0.00578931", \
            "0.0127744, 0.0116561, 0.0100222, 0.00785928, 0.00610123", \
            "0.0125545, 0.0114477, 0.0098326, 0.00769123, 0.00594704", \
            "0.011382, 0.0103088, 0.00875241, 0.00668709, 0.00499986", \
            "0.0102346, 0.00925592, 0.00786435, 0.00602138, 0.00451132" \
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
