library (feedforward_domino_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (feedforward_domino_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : feedforward_domino_tt_1p20V_25C;
  lu_table_template (delay_npg_dly_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  power_lut_template (energy_npg_dly_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  cell (npg_dly_1) {
    area : 16.3296;
    cell_leakage_power : 154.787;
    leakage_power () {
      value : 161.937;
      when : "!A";
    }
    leakage_power () {
      value : 147.637;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00196519;
      rise_capacitance : 0.00196504;
      fall_capacitance : 0.00196519;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0999099, 0.10969, 0.132753, 0.196603, 0.375733", \
            "0.117063, 0.126844, 0.149905, 0.213745, 0.392868", \
            "0.146266, 0.156042, 0.179103, 0.242952, 0.42209", \
            "0.195787, 0.205558, 0.228609, 0.292478, 0.471637", \
            "0.265586, 0.275378, 0.298425, 0.362312, 0.541465" \
          );
        }
        rise_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.016551, 0.027421, 0.058345, 0.14999, 0.40993", \
            "0.016551, 0.027421, 0.058341, 0.149992, 0.409708", \
            "0.016572, 0.027432, 0.058357, 0.149985, 0.409932", \
            "0.016649, 0.027468, 0.058373, 0.14998, 0.409948", \
            "0.01696, 0.02768, 0.05842, 0.14999, 0.4098" \
          );
        }
        cell_fall (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.103639, 0.11276, 0.132317, 0.183608, 0.326356", \
            "0.120327, 0.129447, 0.149001, 0.200292, 0.343031", \
            "0.148727, 0.157841, 0.177401, 0.2287, 0.371433", \
            "0.193461, 0.202574, 0.222139, 0.273457, 0.416152", \
            "0.250589, 0.259723, 0.27933, 0.330668, 0.473461" \
          );
        }
        fall_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.015802, 0.024179, 0.046675, 0.113877, 0.30677", \
            "0.015803, 0.024179, 0.046676, 0.113863, 0.306818", \
            "0.015825, 0.024192, 0.046682, 0.113892, 0.306799", \
            "0.015889, 0.024242, 0.046704, 0.113837, 0.306764", \
            "0.0161, 0.02441, 0.04678, 0.11389, 0.30675" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00838517, 0.00851765, 0.00866951, 0.00875656, 0.00876023", \
            "0.00823002, 0.00836224, 0.00851374, 0.00860103, 0.00860302", \
            "0.00820268, 0.0083327, 0.00848288, 0.00857233, 0.0085778", \
            "0.00850075, 0.00862521, 0.00877406, 0.00886555, 0.00887654", \
            "0.00962735, 0.00974119, 0.00988488, 0.00999198, 0.0100164" \
          );
        }
        fall_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0111131, 0.0112641, 0.0114077, 0.0114863, 0.0115159", \
            "0.0109779, 0.0111285, 0.0112719, 0.0113507, 0.0113805", \
            "0.0109625, 0.0111105, 0.0112542, 0.0113353, 0.0113665", \
            "0.0112762, 0.0114186, 0.0115641, 0.0116507, 0.0116852", \
            "0.0124151, 0.0125478, 0.0126956, 0.0127942, 0.0128365" \
          );
        }
      }
    }
  }
}
