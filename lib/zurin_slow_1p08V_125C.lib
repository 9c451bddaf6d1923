/* Written by zurin.liberty from the zurin.characterise results in build/characterise/slow_1p08V_125C.json; do not edit. */
library (zurin_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 530.98;
    leakage_power () {
      when : "!A";
      value : 261.748;
    }
    leakage_power () {
      when : "A";
      value : 800.212;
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
      capacitance : 0.00585873;
      rise_capacitance : 0.00585769;
      fall_capacitance : 0.00585976;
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
            "0.0232644, 0.039477, 0.0705888, 0.147526, 0.326638", \
            "0.032334, 0.0485981, 0.0800635, 0.15734, 0.336644", \
            "0.0576502, 0.079775, 0.111371, 0.188887, 0.368518", \
            "0.0944276, 0.138313, 0.19371, 0.280435, 0.460048", \
            "0.140083, 0.216045, 0.31659, 0.472874, 0.690611" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.018572, 0.0404935, 0.0844032, 0.194223, 0.450485", \
            "0.0187153, 0.0404942, 0.0844037, 0.194221, 0.450485", \
            "0.0347015, 0.0488043, 0.08574, 0.194223, 0.450486", \
            "0.07146, 0.096045, 0.127466, 0.207555, 0.450486", \
            "0.133152, 0.179761, 0.237286, 0.324742, 0.501177" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0184605, 0.0299094, 0.0521104, 0.107183, 0.235489", \
            "0.0280102, 0.039678, 0.0621294, 0.117388, 0.245781", \
            "0.0510804, 0.070138, 0.0945539, 0.149963, 0.278518", \
            "0.0847815, 0.123098, 0.171035, 0.243906, 0.372393", \
            "0.126124, 0.194189, 0.28257, 0.418202, 0.604843" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0125479, 0.0272903, 0.0567956, 0.13063, 0.302928", \
            "0.0134565, 0.0272814, 0.056791, 0.13063, 0.302929", \
            "0.0289912, 0.0387142, 0.0603657, 0.13063, 0.302929", \
            "0.0634089, 0.0825784, 0.106313, 0.152975, 0.304015", \
            "0.124445, 0.16235, 0.207427, 0.273961, 0.379688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0057515, 0.0059484, 0.0060377, 0.00608394, 0.00610243", \
            "0.0054387, 0.00567451, 0.00586435, 0.00599828, 0.00606354", \
            "0.00533515, 0.00543882, 0.00560534, 0.00581541, 0.00597063", \
            "0.00561795, 0.00555278, 0.00554682, 0.00563583, 0.00580314", \
            "0.00681534, 0.00648428, 0.00619482, 0.00594492, 0.0058418" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "-0.000728329, -0.000575783, -0.000511229, -0.00047986, -0.000466639", \
            "-0.00103298, -0.000794441, -0.000635818, -0.000538142, -0.000492451", \
            "-0.0011953, -0.00105456, -0.000866805, -0.000679279, -0.000563591", \
            "-0.00090733, -0.000966926, -0.00095138, -0.00083295, -0.000679292", \
            "0.000357336, 2.2579e-05, -0.000277169, -0.000522783, -0.000606258" \
          );
        }
      }
    }
  }
  cell (zr_idff_1) {
    area : 82.2528;
    cell_leakage_power : 2048.17;
    leakage_power () {
      when : "!D&!CLK&CTL&!RESET_B";
      value : 1977.42;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&!Q";
      value : 2082.08;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&Q";
      value : 2038.48;
    }
    leakage_power () {
      when : "!D&CLK&CTL&!RESET_B";
      value : 2052.97;
    }
    leakage_power () {
      when : "!D&CLK&CTL&RESET_B";
      value : 1994.51;
    }
    leakage_power () {
      when : "D&!CLK&CTL&!RESET_B";
      value : 2123.29;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&!Q";
      value : 2227.98;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&Q";
      value : 1846.13;
    }
    leakage_power () {
      when : "D&CLK&CTL&!RESET_B";
      value : 2198.84;
    }
    leakage_power () {
      when : "D&CLK&CTL&RESET_B";
      value : 1940;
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
      capacitance : 0.00315255;
      rise_capacitance : 0.00318864;
      fall_capacitance : 0.00311645;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0625, -0.0996094, -0.402344", \
            "-0.0292969, -0.0664062, -0.369141", \
            "0.154297, 0.115234, -0.205078" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.173828, 0.142578, 0.0957031", \
            "0.208984, 0.175781, 0.123047", \
            "0.416016, 0.382812, 0.242188" \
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
            "0.113281, 0.150391, 0.458984", \
            "0.078125, 0.115234, 0.425781", \
            "-0.0898438, -0.0507812, 0.269531" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.105469, -0.0742188, 0.101562", \
            "-0.140625, -0.109375, 0.0644531", \
            "-0.341797, -0.306641, -0.107422" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00243233;
      rise_capacitance : 0.00243204;
      fall_capacitance : 0.00243262;
      max_transition : 0.8;
    }
    pin (CTL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00158776;
      rise_capacitance : 0.0015873;
      fall_capacitance : 0.00158823;
      max_transition : 0.8;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0066675;
      rise_capacitance : 0.00666689;
      fall_capacitance : 0.00666811;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.152344, 0.164062, 0.560547", \
            "0.189453, 0.203125, 0.583984", \
            "0.394531, 0.398438, 0.664062" \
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
            "-0.136719, -0.152344, -0.341797", \
            "-0.175781, -0.191406, -0.375", \
            "-0.380859, -0.386719, -0.521484" \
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
            "0.32815, 0.365106, 0.420198, 0.534884, 0.872142", \
            "0.336758, 0.373715, 0.428806, 0.543492, 0.880751", \
            "0.364962, 0.401918, 0.45701, 0.571697, 0.908956", \
            "0.442595, 0.479553, 0.534651, 0.649339, 0.986592", \
            "0.569255, 0.606223, 0.661345, 0.776041, 1.11329" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0482543, 0.0790865, 0.136424, 0.274511, 0.738924", \
            "0.0482352, 0.0790851, 0.136422, 0.274512, 0.738923", \
            "0.048245, 0.0790817, 0.136424, 0.274512, 0.738923", \
            "0.048243, 0.0790822, 0.13642, 0.27451, 0.738924", \
            "0.0482739, 0.0791164, 0.136428, 0.274505, 0.738933" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.34676, 0.399034, 0.476224, 0.61389, 0.999719", \
            "0.355349, 0.407623, 0.484811, 0.622477, 1.0083", \
            "0.383392, 0.435664, 0.512852, 0.650516, 1.03634", \
            "0.459605, 0.51187, 0.589036, 0.7267, 1.11253", \
            "0.592739, 0.645137, 0.722351, 0.860025, 1.24593" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0704144, 0.111441, 0.174422, 0.309484, 0.797718", \
            "0.0704082, 0.111436, 0.174423, 0.309483, 0.797718", \
            "0.0704083, 0.111437, 0.174422, 0.309484, 0.797718", \
            "0.070432, 0.111456, 0.174439, 0.309494, 0.797718", \
            "0.0711681, 0.112123, 0.174863, 0.30961, 0.797727" \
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
            "0.183089, 0.220081, 0.275244, 0.389949, 0.727143", \
            "0.191657, 0.228647, 0.283813, 0.398523, 0.735717", \
            "0.217169, 0.254146, 0.309299, 0.424024, 0.761232", \
            "0.287137, 0.324157, 0.37935, 0.494211, 0.831552", \
            "0.419794, 0.463249, 0.523059, 0.640897, 0.978939" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0481985, 0.0790127, 0.136349, 0.274436, 0.738905", \
            "0.0482157, 0.0790108, 0.136352, 0.274437, 0.738906", \
            "0.0482104, 0.0790196, 0.136367, 0.274445, 0.738906", \
            "0.0489981, 0.0795626, 0.136705, 0.274601, 0.738928", \
            "0.0628779, 0.0924936, 0.146497, 0.279576, 0.739672" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.275805, 0.328019, 0.405106, 0.542533, 0.928311", \
            "0.285543, 0.337759, 0.414851, 0.552286, 0.938064", \
            "0.310964, 0.363174, 0.440256, 0.577694, 0.96348", \
            "0.378053, 0.430185, 0.507153, 0.64456, 1.03042", \
            "0.528839, 0.585169, 0.665156, 0.803475, 1.18965" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0701665, 0.111312, 0.174133, 0.309211, 0.797695", \
            "0.0701609, 0.111311, 0.174137, 0.309208, 0.797695", \
            "0.0701649, 0.111311, 0.174139, 0.309207, 0.797695", \
            "0.0701783, 0.111376, 0.174197, 0.309225, 0.797694", \
            "0.0801436, 0.121015, 0.18057, 0.311425, 0.798072" \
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
            "0.366773, 0.433292, 0.522316, 0.66271, 1.04803", \
            "0.376413, 0.442938, 0.531969, 0.672375, 1.05769", \
            "0.407568, 0.474096, 0.563125, 0.703544, 1.08887", \
            "0.499265, 0.565793, 0.654747, 0.795105, 1.18048", \
            "0.735423, 0.801785, 0.890242, 1.03027, 1.41566" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0945172, 0.14201, 0.196223, 0.315951, 0.798013", \
            "0.0945191, 0.142019, 0.196222, 0.315946, 0.798014", \
            "0.0945375, 0.14203, 0.196227, 0.31594, 0.798013", \
            "0.0945745, 0.142046, 0.196269, 0.315985, 0.798014", \
            "0.0964709, 0.143121, 0.196659, 0.316078, 0.798019" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0241534, 0.0242072, 0.0242334, 0.0241362, 0.0235867", \
            "0.0241208, 0.0241745, 0.0242007, 0.0241034, 0.0235547", \
            "0.0240257, 0.0240793, 0.0241055, 0.0240083, 0.0234587", \
            "0.0238546, 0.023908, 0.0239349, 0.0238377, 0.0232868", \
            "0.023828, 0.0238801, 0.0239073, 0.0238121, 0.0232588" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0227159, 0.022784, 0.022945, 0.0232478, 0.0237275", \
            "0.0226907, 0.0227588, 0.0229199, 0.0232229, 0.023702", \
            "0.0225995, 0.0226674, 0.0228285, 0.0231328, 0.0236103", \
            "0.022405, 0.0224715, 0.0226303, 0.0229386, 0.0234141", \
            "0.0224304, 0.0224821, 0.0226254, 0.0229397, 0.0234198" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0155841, 0.0156838, 0.0158028, 0.0159115, 0.015992", \
            "0.0155387, 0.0156383, 0.0157576, 0.0158668, 0.0159476", \
            "0.0154874, 0.015585, 0.0157014, 0.0158117, 0.0158945", \
            "0.0154698, 0.0155426, 0.0156426, 0.0157582, 0.0158603", \
            "0.0156908, 0.0157074, 0.0157674, 0.0158695, 0.0159937" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0172952, 0.0173429, 0.0174533, 0.0175969, 0.0177295", \
            "0.0172663, 0.0173139, 0.0174247, 0.0175692, 0.0177016", \
            "0.0171653, 0.0172122, 0.0173216, 0.0174659, 0.0175993", \
            "0.0170224, 0.0170606, 0.0171557, 0.0172948, 0.0174384", \
            "0.0171121, 0.017095, 0.0171429, 0.0172548, 0.0174105" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0173106, 0.0173005, 0.0173974, 0.0176431, 0.018026", \
            "0.0172407, 0.0172282, 0.0173219, 0.0175639, 0.0179383", \
            "0.0171367, 0.017123, 0.0172149, 0.0174566, 0.0178253", \
            "0.0169574, 0.0169427, 0.0170274, 0.017262, 0.017632", \
            "0.0168447, 0.016789, 0.0168292, 0.0170347, 0.0174046" \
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
            "0.88038, 0.949503, 1.04131, 1.1657, 1.27041", \
            "0.888277, 0.957132, 1.05008, 1.17445, 1.27916", \
            "0.912927, 0.981501, 1.07897, 1.20333, 1.30803", \
            "0.980418, 1.06491, 1.17278, 1.29719, 1.4019", \
            "1.25034, 1.33704, 1.44489, 1.56929, 1.67399" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.116644, 0.157752, 0.273462, 0.379676, 0.501189", \
            "0.11611, 0.157076, 0.273422, 0.37964, 0.501159", \
            "0.11556, 0.156375, 0.273401, 0.37961, 0.501135", \
            "0.115259, 0.204845, 0.273584, 0.37976, 0.501238", \
            "0.155991, 0.204837, 0.273582, 0.379766, 0.501247" \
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
            "0.801993, 0.902899, 1.03902, 1.21126, 1.36002", \
            "0.812033, 0.912845, 1.04876, 1.22071, 1.36927", \
            "0.835188, 0.935731, 1.07128, 1.2428, 1.39105", \
            "0.887331, 0.987716, 1.12309, 1.29446, 1.44263", \
            "0.988157, 1.08841, 1.2236, 1.3948, 1.5429" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.186028, 0.250532, 0.352802, 0.509487, 0.665077", \
            "0.186027, 0.250532, 0.352803, 0.509487, 0.665078", \
            "0.186028, 0.250532, 0.352803, 0.50949, 0.66508", \
            "0.186031, 0.250535, 0.352808, 0.509501, 0.665091", \
            "0.186041, 0.250551, 0.352845, 0.509554, 0.665137" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.0180704, 0.0181092, 0.00809203, 0.00980318, 0.0114385", \
            "0.0180711, 0.0181106, 0.00797865, 0.00966336, 0.0112761", \
            "0.0180749, 0.0181147, 0.00787314, 0.00952597, 0.011111", \
            "0.0180656, 0.00700332, 0.00800985, 0.00968492, 0.0112873", \
            "0.00684018, 0.00727374, 0.0082962, 0.00998761, 0.0116002" \
          );
        }
      }
      internal_power () {
        related_pin : "CTL";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.06");
          values ( \
            "0.0157453, 0.0149811, 0.013775, 0.0120626, 0.0105923", \
            "0.0158356, 0.0150807, 0.0138892, 0.0121936, 0.0107339", \
            "0.0158198, 0.0150767, 0.0139061, 0.0122359, 0.0107931", \
            "0.0152788, 0.0145333, 0.0133636, 0.0117035, 0.0102748", \
            "0.0142045, 0.0134621, 0.0123099, 0.0106966, 0.00932371" \
          );
        }
      }
    }
  }
  cell (zr_eclk_1) {
    area : 79.8336;
    cell_leakage_power : 3051.3;
    leakage_power () {
      when : "!CLK";
      value : 2932.74;
    }
    leakage_power () {
      when : "CLK";
      value : 3169.85;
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
      capacitance : 0.0147754;
      rise_capacitance : 0.0147591;
      fall_capacitance : 0.0147918;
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
            "0.0867636, 0.106247, 0.139099, 0.21695, 0.396934", \
            "0.0964376, 0.115907, 0.148784, 0.226665, 0.406662", \
            "0.128611, 0.147905, 0.180736, 0.25874, 0.438917", \
            "0.2117, 0.23246, 0.265527, 0.343281, 0.523721", \
            "0.33874, 0.367024, 0.404251, 0.482341, 0.662938" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0274863, 0.0472512, 0.0892995, 0.197938, 0.45612", \
            "0.0274969, 0.0472616, 0.0893043, 0.197943, 0.456126", \
            "0.0275789, 0.0473692, 0.0893254, 0.197958, 0.456154", \
            "0.0348349, 0.0518146, 0.091008, 0.198255, 0.456272", \
            "0.0575936, 0.0722381, 0.104125, 0.203961, 0.458228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.76639, 0.796194, 0.84005, 0.931333, 1.13059", \
            "0.772243, 0.802047, 0.845904, 0.937187, 1.13644", \
            "0.799593, 0.829396, 0.873253, 0.964536, 1.16379", \
            "0.887383, 0.917187, 0.961044, 1.05233, 1.25158", \
            "1.06483, 1.09463, 1.13849, 1.22977, 1.42903" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0519874, 0.0738186, 0.115393, 0.222342, 0.482919", \
            "0.0519725, 0.0738296, 0.115391, 0.22234, 0.48292", \
            "0.0519796, 0.0738291, 0.115393, 0.222341, 0.48292", \
            "0.051984, 0.0738289, 0.115395, 0.222342, 0.48292", \
            "0.0519853, 0.0738319, 0.115393, 0.222342, 0.482921" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0108196, 0.0109032, 0.010966, 0.0110003, 0.0110131", \
            "0.0107338, 0.0108154, 0.0108802, 0.010917, 0.0109299", \
            "0.0105852, 0.0106505, 0.0107121, 0.0107609, 0.0107847", \
            "0.0104947, 0.0105359, 0.0105875, 0.0106437, 0.010686", \
            "0.010799, 0.0108026, 0.0108244, 0.0108665, 0.0109142" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0152014, 0.0152398, 0.0152985, 0.0153683, 0.0154174", \
            "0.0150373, 0.0150756, 0.0151342, 0.0152039, 0.0152529", \
            "0.0149341, 0.0149724, 0.015031, 0.0151007, 0.0151498", \
            "0.0149667, 0.0150051, 0.0150637, 0.0151334, 0.0151823", \
            "0.015341, 0.0153793, 0.0154378, 0.0155076, 0.0155565" \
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
            "0.0345434, 0.0508655, 0.0823114, 0.159843, 0.339061", \
            "0.0432866, 0.0598801, 0.0916679, 0.169505, 0.348873", \
            "0.0737875, 0.0912118, 0.122942, 0.201068, 0.380748", \
            "0.129014, 0.162446, 0.210158, 0.29285, 0.472422", \
            "0.206782, 0.264765, 0.350278, 0.493954, 0.704547" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0307668, 0.0531788, 0.0976985, 0.208103, 0.46348", \
            "0.0307911, 0.0532479, 0.0977727, 0.208135, 0.462626", \
            "0.0409252, 0.0579174, 0.0982366, 0.208198, 0.46169", \
            "0.0837233, 0.104277, 0.133858, 0.218932, 0.461221", \
            "0.15509, 0.193603, 0.245971, 0.330218, 0.492904" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.735432, 0.7806, 0.847892, 0.965746, 1.16373", \
            "0.743827, 0.788987, 0.856271, 0.974118, 1.1721", \
            "0.770866, 0.816015, 0.883286, 1.0011, 1.19904", \
            "0.837245, 0.882399, 0.949674, 1.06747, 1.26534", \
            "0.924045, 0.969201, 1.03651, 1.15439, 1.35233" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.120649, 0.150521, 0.196508, 0.280987, 0.47032", \
            "0.120645, 0.150521, 0.196509, 0.280988, 0.470326", \
            "0.120646, 0.150524, 0.196511, 0.28099, 0.470344", \
            "0.120647, 0.150525, 0.196512, 0.28099, 0.470358", \
            "0.120658, 0.150526, 0.196472, 0.280862, 0.470259" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0152226, 0.0152702, 0.0153404, 0.0155321, 0.0157444", \
            "0.0150657, 0.0151417, 0.015244, 0.015463, 0.0156853", \
            "0.0149476, 0.0150077, 0.0151178, 0.0153687, 0.0156161", \
            "0.0149643, 0.0149895, 0.0150622, 0.0152879, 0.0155427", \
            "0.0153079, 0.0152686, 0.015282, 0.0154538, 0.015606" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0106992, 0.0105934, 0.0105429, 0.0105544, 0.0106209", \
            "0.0106135, 0.0105082, 0.0104578, 0.0104692, 0.0105347", \
            "0.0104728, 0.0103661, 0.0103152, 0.010326, 0.0103881", \
            "0.0104023, 0.0102955, 0.0102445, 0.0102553, 0.0103142", \
            "0.0107358, 0.0106293, 0.0105806, 0.0106006, 0.0106693" \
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
            "0.0837052, 0.103157, 0.135808, 0.213445, 0.392916", \
            "0.0933949, 0.112826, 0.145498, 0.22316, 0.402633", \
            "0.125552, 0.144824, 0.17747, 0.255249, 0.434829", \
            "0.207597, 0.228634, 0.261719, 0.339367, 0.519009", \
            "0.331534, 0.360537, 0.398127, 0.47655, 0.655963" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0259873, 0.0455908, 0.0874229, 0.196083, 0.452119", \
            "0.0259891, 0.0455924, 0.087426, 0.196086, 0.452119", \
            "0.0260135, 0.0456833, 0.0874502, 0.196092, 0.452119", \
            "0.0331756, 0.0501738, 0.0892656, 0.196382, 0.452163", \
            "0.054367, 0.0695561, 0.101815, 0.20137, 0.453882" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "1.01351, 1.04273, 1.08581, 1.17604, 1.37458", \
            "1.01936, 1.04859, 1.09166, 1.1819, 1.38044", \
            "1.04671, 1.07594, 1.11901, 1.20925, 1.40779", \
            "1.13451, 1.16373, 1.2068, 1.29704, 1.49558", \
            "1.31195, 1.34118, 1.38425, 1.47449, 1.67303" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0449972, 0.0674128, 0.109375, 0.216867, 0.478271", \
            "0.0449953, 0.0674189, 0.109377, 0.216866, 0.478272", \
            "0.0449981, 0.0674144, 0.109373, 0.216865, 0.478271", \
            "0.0449976, 0.0674115, 0.109374, 0.216866, 0.478271", \
            "0.0449956, 0.0674189, 0.109378, 0.216867, 0.478272" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0108124, 0.0108825, 0.0109332, 0.0109619, 0.0109742", \
            "0.0107268, 0.010795, 0.0108474, 0.0108782, 0.0108903", \
            "0.0105793, 0.0106333, 0.0106833, 0.0107246, 0.0107458", \
            "0.0104904, 0.0105228, 0.010564, 0.0106121, 0.010649", \
            "0.0107977, 0.0108005, 0.0108221, 0.0108611, 0.0109034" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0152064, 0.0152504, 0.0153085, 0.015365, 0.015397", \
            "0.0150423, 0.0150864, 0.0151444, 0.0152009, 0.0152329", \
            "0.0149391, 0.0149831, 0.0150412, 0.0150976, 0.0151296", \
            "0.0149718, 0.0150158, 0.0150738, 0.0151303, 0.0151623", \
            "0.015346, 0.01539, 0.0154481, 0.0155045, 0.0155365" \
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
