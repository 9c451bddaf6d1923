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
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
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
      capacitance : 0.00585887;
      rise_capacitance : 0.00585854;
      fall_capacitance : 0.00585921;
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
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0279924, 0.0443334, 0.0757008, 0.152852, 0.332076", \
            "0.0451445, 0.0618875, 0.0933378, 0.170817, 0.350303", \
            "0.0696079, 0.0981725, 0.1342, 0.211626, 0.391333", \
            "0.100739, 0.148842, 0.209841, 0.303465, 0.483027", \
            "0.140083, 0.216045, 0.31659, 0.472874, 0.690611" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0185697, 0.0404826, 0.0844035, 0.194222, 0.450486", \
            "0.0245288, 0.0417626, 0.0844048, 0.194223, 0.450485", \
            "0.0453555, 0.0615263, 0.092402, 0.194224, 0.450485", \
            "0.0789026, 0.106107, 0.140346, 0.215899, 0.450586", \
            "0.133152, 0.179761, 0.237286, 0.324742, 0.501177" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.023508, 0.0351784, 0.057546, 0.112732, 0.241085", \
            "0.0397605, 0.0534516, 0.0759393, 0.131328, 0.259814", \
            "0.0619764, 0.0866953, 0.117521, 0.173358, 0.301929", \
            "0.0905804, 0.1327, 0.185587, 0.26587, 0.395953", \
            "0.126124, 0.194189, 0.28257, 0.418202, 0.604843" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0125774, 0.0272768, 0.0567993, 0.130626, 0.302928", \
            "0.0202287, 0.0300381, 0.0568015, 0.130629, 0.302929", \
            "0.0387698, 0.051071, 0.0693194, 0.131891, 0.302929", \
            "0.0706023, 0.091922, 0.117951, 0.16348, 0.306913", \
            "0.124445, 0.16235, 0.207427, 0.273961, 0.379688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0055236, 0.00576458, 0.00592624, 0.00602626, 0.00607326", \
            "0.0053421, 0.005518, 0.00571822, 0.00590917, 0.00602357", \
            "0.00537354, 0.00542325, 0.00553793, 0.00573288, 0.00591337", \
            "0.00571938, 0.00562285, 0.00558363, 0.00563516, 0.00578368", \
            "0.00681534, 0.00648428, 0.00619482, 0.00594492, 0.0058418" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "-0.000938225, -0.000711167, -0.000584452, -0.000513385, -0.000481618", \
            "-0.00116187, -0.000956187, -0.000759384, -0.000606326, -0.000525168", \
            "-0.0011621, -0.00108696, -0.000940232, -0.000746251, -0.000603589", \
            "-0.000799752, -0.000894134, -0.000917098, -0.000834545, -0.000692078", \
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
