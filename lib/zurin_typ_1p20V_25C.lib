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
      capacitance : 0.00328372;
      rise_capacitance : 0.00331868;
      fall_capacitance : 0.00324877;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0390625, -0.078125, -0.318359", \
            "-0.0117188, -0.046875, -0.292969", \
            "0.128906, 0.0898438, -0.181641" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.107422, 0.0820312, 0.0585938", \
            "0.136719, 0.109375, 0.0742188", \
            "0.300781, 0.269531, 0.146484" \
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
            "-0.0800781, -0.0429688, 0.230469" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0664062, -0.0410156, 0.0976562", \
            "-0.0957031, -0.0683594, 0.0683594", \
            "-0.248047, -0.214844, -0.0566406" \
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
      capacitance : 0.00165849;
      rise_capacitance : 0.00165932;
      fall_capacitance : 0.00165766;
      max_transition : 0.8;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00676823;
      rise_capacitance : 0.00676677;
      fall_capacitance : 0.0067697;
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
            "0.20036, 0.223719, 0.258572, 0.331478, 0.546804", \
            "0.208667, 0.232038, 0.266889, 0.339799, 0.555131", \
            "0.236259, 0.259606, 0.294452, 0.367358, 0.582681", \
            "0.297711, 0.321059, 0.355915, 0.428831, 0.644151", \
            "0.377751, 0.401128, 0.436012, 0.50896, 0.724272" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0305878, 0.0502899, 0.0870147, 0.176503, 0.477047", \
            "0.0305823, 0.0503044, 0.0870147, 0.17649, 0.477047", \
            "0.0306069, 0.0503338, 0.0869913, 0.176491, 0.477048", \
            "0.0306092, 0.0503061, 0.087012, 0.176492, 0.477047", \
            "0.0306835, 0.0503359, 0.0870692, 0.176516, 0.477046" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.212864, 0.245351, 0.293214, 0.37811, 0.609768", \
            "0.221184, 0.253651, 0.301519, 0.386415, 0.618073", \
            "0.248569, 0.281056, 0.328914, 0.413813, 0.645469", \
            "0.310761, 0.343214, 0.391039, 0.47593, 0.707612", \
            "0.400801, 0.433445, 0.48136, 0.56624, 0.798019" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0437015, 0.0689355, 0.108423, 0.189981, 0.48144", \
            "0.0436526, 0.068949, 0.108432, 0.190001, 0.481438", \
            "0.0437167, 0.0689446, 0.108418, 0.18998, 0.481434", \
            "0.0437303, 0.0690278, 0.108476, 0.190008, 0.481438", \
            "0.0447498, 0.0698833, 0.108984, 0.190153, 0.481484" \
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
            "0.111781, 0.135145, 0.170057, 0.242967, 0.458244", \
            "0.119851, 0.143242, 0.178141, 0.25106, 0.466334", \
            "0.143121, 0.166459, 0.201345, 0.274286, 0.489595", \
            "0.202037, 0.226866, 0.262749, 0.336161, 0.551616", \
            "0.29115, 0.322644, 0.363959, 0.441162, 0.657958" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0305677, 0.050238, 0.086971, 0.176466, 0.477034", \
            "0.0306223, 0.0502256, 0.0869806, 0.176451, 0.477034", \
            "0.0305463, 0.050304, 0.0870094, 0.176464, 0.477034", \
            "0.0343842, 0.0534883, 0.0891344, 0.177238, 0.477107", \
            "0.0477042, 0.0676302, 0.100916, 0.183848, 0.478883" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.17325, 0.205669, 0.253493, 0.338223, 0.569858", \
            "0.181675, 0.214105, 0.261922, 0.346665, 0.578299", \
            "0.203389, 0.23579, 0.283589, 0.368321, 0.59997", \
            "0.2637, 0.296351, 0.344183, 0.428881, 0.660608", \
            "0.37482, 0.413219, 0.466796, 0.55518, 0.788587" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.043504, 0.0688711, 0.10828, 0.189807, 0.481415", \
            "0.043577, 0.0689168, 0.108254, 0.189791, 0.481415", \
            "0.043499, 0.0688906, 0.108294, 0.18981, 0.481414", \
            "0.0448433, 0.0698365, 0.108705, 0.189885, 0.48144", \
            "0.0564488, 0.0835167, 0.1208, 0.196978, 0.483485" \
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
            "0.223842, 0.264055, 0.318211, 0.403754, 0.634633", \
            "0.232608, 0.272821, 0.326982, 0.41253, 0.643411", \
            "0.262437, 0.30265, 0.356793, 0.44234, 0.673236", \
            "0.350981, 0.391123, 0.44512, 0.530574, 0.761519", \
            "0.553508, 0.599876, 0.657252, 0.74304, 0.973761" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0566909, 0.0856539, 0.119648, 0.19216, 0.480949", \
            "0.0566765, 0.0856356, 0.119667, 0.192144, 0.480949", \
            "0.0566917, 0.085687, 0.119672, 0.19215, 0.480949", \
            "0.0566689, 0.085654, 0.119729, 0.192204, 0.480949", \
            "0.072974, 0.100872, 0.12851, 0.19446, 0.481135" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0302671, 0.0303809, 0.0304686, 0.0305234, 0.0304019", \
            "0.0302044, 0.0303193, 0.0304091, 0.0304621, 0.0303409", \
            "0.0300477, 0.0301594, 0.0302435, 0.0302988, 0.0301769", \
            "0.0300087, 0.0301202, 0.0302088, 0.0302656, 0.0301418", \
            "0.0305401, 0.0306484, 0.0307299, 0.0307914, 0.0306654" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0278486, 0.0278806, 0.028013, 0.0282155, 0.0285296", \
            "0.0277846, 0.0278152, 0.0279486, 0.0281511, 0.0284657", \
            "0.0275764, 0.0276075, 0.0277393, 0.0279427, 0.0282585", \
            "0.0274246, 0.0274454, 0.0275653, 0.0277673, 0.0280951", \
            "0.027872, 0.0278582, 0.0279423, 0.0281312, 0.0284866" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0194548, 0.019582, 0.0197289, 0.0198608, 0.0199568", \
            "0.0193956, 0.0195204, 0.019661, 0.0197961, 0.0198896", \
            "0.0193202, 0.0194372, 0.0195751, 0.0197138, 0.0198199", \
            "0.0194337, 0.0194731, 0.0195747, 0.019712, 0.0198498", \
            "0.0204042, 0.0203243, 0.0203306, 0.020413, 0.0205575" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0215064, 0.0215323, 0.0216552, 0.0218254, 0.0219785", \
            "0.0214308, 0.0214567, 0.0215781, 0.0217495, 0.0219033", \
            "0.0212563, 0.0212814, 0.0213976, 0.0215663, 0.0217233", \
            "0.0211728, 0.0211589, 0.0212344, 0.021386, 0.0215631", \
            "0.0220793, 0.0219461, 0.0219267, 0.0220083, 0.0221774" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0213785, 0.0212991, 0.0213575, 0.0215119, 0.0217613", \
            "0.0212545, 0.0211721, 0.0212251, 0.0213739, 0.0216127", \
            "0.0210659, 0.0209827, 0.0210323, 0.0211767, 0.0214152", \
            "0.0207689, 0.0206758, 0.0206986, 0.0208156, 0.0210723", \
            "0.0213092, 0.021016, 0.0208784, 0.0208634, 0.0210737" \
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
            "0.499678, 0.508611, 0.516404, 0.526592, 0.535557", \
            "0.507661, 0.516585, 0.524324, 0.534485, 0.543416", \
            "0.529805, 0.538696, 0.54642, 0.556555, 0.565458", \
            "0.591471, 0.600343, 0.608047, 0.618158, 0.62704", \
            "0.858574, 0.869246, 0.878615, 0.890945, 0.901799" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0558108, 0.0610225, 0.0656823, 0.0720439, 0.0778458", \
            "0.0555847, 0.0608249, 0.065495, 0.0717553, 0.0775217", \
            "0.0554118, 0.0606261, 0.0652817, 0.071534, 0.0773135", \
            "0.0552594, 0.06047, 0.0651136, 0.0713397, 0.077117", \
            "0.0718192, 0.0779782, 0.0834641, 0.0908015, 0.0974406" \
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
            "0.438552, 0.451492, 0.463056, 0.478573, 0.492484", \
            "0.445377, 0.458291, 0.469834, 0.485327, 0.499202", \
            "0.463466, 0.476335, 0.487856, 0.503321, 0.517195", \
            "0.505118, 0.517986, 0.529497, 0.544951, 0.558818", \
            "0.570951, 0.583813, 0.595332, 0.610787, 0.624645" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0958243, 0.103848, 0.111283, 0.121513, 0.130947", \
            "0.0958245, 0.103848, 0.111302, 0.121529, 0.130958", \
            "0.0958252, 0.103869, 0.111301, 0.121527, 0.130962", \
            "0.0957923, 0.10385, 0.111305, 0.121532, 0.130965", \
            "0.0960148, 0.104097, 0.111494, 0.121704, 0.131165" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0227986, 0.0227889, 0.0227915, 0.0228068, 0.02283", \
            "0.0227822, 0.0227739, 0.0227762, 0.0227909, 0.0228112", \
            "0.0227684, 0.0227591, 0.0227616, 0.0227756, 0.0227957", \
            "0.0227878, 0.0227783, 0.0227805, 0.0227941, 0.0228133", \
            "0.0148882, 0.0150182, 0.0151704, 0.0154187, 0.0156786" \
          );
        }
      }
      internal_power () {
        related_pin : "CTL";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.012781, 0.0125083, 0.0122763, 0.0119756, 0.0117089", \
            "0.0130512, 0.012776, 0.0125466, 0.0122479, 0.0119815", \
            "0.0128271, 0.0125545, 0.0123262, 0.0120308, 0.0117682", \
            "0.0116523, 0.0113862, 0.0111639, 0.0108772, 0.0106227", \
            "0.0104882, 0.0102378, 0.0100312, 0.00976881, 0.00953823" \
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
