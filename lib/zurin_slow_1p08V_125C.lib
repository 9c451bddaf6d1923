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
