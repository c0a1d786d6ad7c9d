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
  lu_table_template (delay_npg_or8_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.2, 0.4");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template (energy_npg_or8_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.2, 0.4");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  lu_table_template (constraint_npg_or8_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.2, 0.4");
    index_2 ("0.02, 0.08, 0.4");
  }
  lu_table_template (width_npg_or8_1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.08, 0.4");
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
  cell (npg_or8_1) {
    area : 52.6176;
    cell_leakage_power : 465.593;
    leakage_power () {
      value : 463.975;
      when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!CLK";
    }
    leakage_power () {
      value : 474.411;
      when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK";
    }
    leakage_power () {
      value : 458.394;
      when : "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00107783;
      rise_capacitance : 0.000909634;
      fall_capacitance : 0.00107783;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.027, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.198, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00111114;
      rise_capacitance : 0.000942929;
      fall_capacitance : 0.00111114;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.026, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.197, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00108753;
      rise_capacitance : 0.000919459;
      fall_capacitance : 0.00108753;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.026, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.197, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00107774;
      rise_capacitance : 0.00090971;
      fall_capacitance : 0.00107774;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.026, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.197, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A4) {
      direction : input;
      capacitance : 0.0010778;
      rise_capacitance : 0.000909776;
      fall_capacitance : 0.0010778;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.026, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.197, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A5) {
      direction : input;
      capacitance : 0.00108774;
      rise_capacitance : 0.000919667;
      fall_capacitance : 0.00108774;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.026, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.197, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A6) {
      direction : input;
      capacitance : 0.00111164;
      rise_capacitance : 0.000943413;
      fall_capacitance : 0.00111164;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.026, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.197, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (A7) {
      direction : input;
      capacitance : 0.00107738;
      rise_capacitance : 0.000909181;
      fall_capacitance : 0.00107738;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.002, -0.029, -0.109", \
            "0.027, -0.002, -0.085", \
            "0.088, 0.051, -0.044", \
            "0.198, 0.14, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.008, -0.028, -0.052", \
            "-0.019, -0.038, -0.064", \
            "-0.036, -0.054, -0.08", \
            "-0.056, -0.072, -0.093" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78", \
            "0.718, 0.734, 0.78" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00720623;
      rise_capacitance : 0.00720623;
      fall_capacitance : 0.00711086;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.4");
          values ("0.718, 0.734, 0.78");
        }
        fall_constraint (width_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.4");
          values ("0.253, 0.31, 0.689");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.132307, 0.143764, 0.169337, 0.235318, 0.381847", \
            "0.154586, 0.165928, 0.190756, 0.253541, 0.398258", \
            "0.185415, 0.196714, 0.221013, 0.279182, 0.419671", \
            "0.217014, 0.228492, 0.252899, 0.309205, 0.445096" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014312, 0.027058, 0.064413, 0.159997, 0.356614", \
            "0.014263, 0.026652, 0.061536, 0.15496, 0.354314", \
            "0.014394, 0.026422, 0.058512, 0.145748, 0.348496", \
            "0.014782, 0.026808, 0.057946, 0.139253, 0.341055" \
          );
        }
        cell_fall (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.188788, 0.216588, 0.256349, 0.310063, 0.416292", \
            "0.217865, 0.245538, 0.285297, 0.339037, 0.445234", \
            "0.283255, 0.310743, 0.350353, 0.404069, 0.510325", \
            "0.404316, 0.43147, 0.470308, 0.52374, 0.629963" \
          );
        }
        fall_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.06048, 0.07269, 0.0855, 0.12115, 0.25302", \
            "0.06039, 0.07272, 0.08539, 0.1213, 0.25311", \
            "0.0604, 0.0726, 0.08538, 0.12122, 0.25256", \
            "0.05921, 0.07144, 0.08531, 0.12152, 0.25277" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0304758, 0.0306191, 0.0307181, 0.030729, 0.0309444", \
            "0.03016, 0.0303017, 0.0304021, 0.0303464, 0.0305898", \
            "0.0303749, 0.0305278, 0.0306638, 0.0304374, 0.0307055", \
            "0.0308697, 0.0310323, 0.0311892, 0.0308254, 0.0310044" \
          );
        }
        fall_power (energy_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0519673, 0.0513649, 0.0511665, 0.0512479, 0.0514476", \
            "0.0514866, 0.0508818, 0.0506801, 0.0507587, 0.0509681", \
            "0.0521979, 0.0515958, 0.0513928, 0.0514607, 0.0516819", \
            "0.0548741, 0.0542649, 0.0540255, 0.0540515, 0.0542685" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.125017, 0.136336, 0.161118, 0.223464, 0.36774", \
            "0.153518, 0.164867, 0.189852, 0.253313, 0.398293", \
            "0.211613, 0.223202, 0.249448, 0.317959, 0.465386", \
            "0.306252, 0.318639, 0.348837, 0.42724, 0.577518" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.01424, 0.026606, 0.061238, 0.153446, 0.352517", \
            "0.014264, 0.026741, 0.062145, 0.15558, 0.353707", \
            "0.014472, 0.027567, 0.066959, 0.16367, 0.358122", \
            "0.015255, 0.030469, 0.079321, 0.17878, 0.3642" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.124878, 0.136194, 0.160962, 0.223214, 0.36742", \
            "0.153423, 0.164755, 0.189698, 0.253102, 0.398052", \
            "0.211542, 0.223122, 0.249346, 0.317757, 0.465142", \
            "0.306201, 0.318573, 0.348712, 0.426964, 0.577372" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014243, 0.026601, 0.06117, 0.153407, 0.3525", \
            "0.01426, 0.026701, 0.062067, 0.155442, 0.353777", \
            "0.014462, 0.027546, 0.066842, 0.163467, 0.358072", \
            "0.015246, 0.030415, 0.079153, 0.178503, 0.364147" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.124862, 0.136177, 0.160947, 0.223184, 0.367383", \
            "0.153416, 0.164737, 0.189682, 0.253085, 0.397981", \
            "0.211533, 0.223112, 0.249332, 0.317731, 0.46511", \
            "0.306198, 0.318565, 0.348696, 0.426915, 0.577267" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014243, 0.026599, 0.061164, 0.153385, 0.352493", \
            "0.014221, 0.026732, 0.06206, 0.155423, 0.353757", \
            "0.014461, 0.027543, 0.066829, 0.16344, 0.358066", \
            "0.015274, 0.030407, 0.079132, 0.178405, 0.364144" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.124851, 0.136166, 0.160931, 0.223165, 0.367359", \
            "0.153408, 0.164729, 0.189673, 0.253069, 0.397956", \
            "0.211528, 0.223107, 0.249324, 0.317716, 0.465092", \
            "0.306195, 0.31856, 0.348687, 0.426897, 0.577247" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014243, 0.026599, 0.061155, 0.153314, 0.35249", \
            "0.014216, 0.02673, 0.062055, 0.155406, 0.353763", \
            "0.01446, 0.027542, 0.066823, 0.163424, 0.358062", \
            "0.015272, 0.030404, 0.079119, 0.178393, 0.36414" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.124851, 0.136166, 0.160932, 0.223165, 0.36736", \
            "0.153408, 0.164729, 0.189673, 0.25307, 0.397957", \
            "0.211528, 0.223107, 0.249325, 0.317716, 0.465093", \
            "0.306195, 0.31856, 0.348687, 0.426897, 0.577248" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014243, 0.026599, 0.061155, 0.153315, 0.352489", \
            "0.014217, 0.02673, 0.062055, 0.155407, 0.353762", \
            "0.01446, 0.027542, 0.066823, 0.163423, 0.358062", \
            "0.015273, 0.030403, 0.079119, 0.178394, 0.36414" \
          );
        }
      }
      timing () {
        related_pin : "A5";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.124863, 0.136178, 0.160948, 0.223186, 0.367385", \
            "0.153417, 0.164738, 0.189683, 0.253086, 0.397984", \
            "0.211533, 0.223113, 0.249333, 0.317732, 0.465112", \
            "0.306199, 0.318565, 0.348697, 0.426917, 0.577269" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014243, 0.026599, 0.061165, 0.153387, 0.352494", \
            "0.014221, 0.026732, 0.06206, 0.155424, 0.353757", \
            "0.01446, 0.027544, 0.066831, 0.163441, 0.358066", \
            "0.015274, 0.030408, 0.079132, 0.178406, 0.364143" \
          );
        }
      }
      timing () {
        related_pin : "A6";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.124881, 0.136196, 0.160964, 0.223219, 0.367426", \
            "0.153425, 0.164757, 0.1897, 0.253105, 0.398056", \
            "0.211543, 0.223124, 0.249348, 0.31776, 0.465146", \
            "0.306202, 0.318575, 0.348714, 0.426968, 0.577378" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014242, 0.0266, 0.061171, 0.15341, 0.352501", \
            "0.014261, 0.026702, 0.062068, 0.155445, 0.353778", \
            "0.014462, 0.027546, 0.066844, 0.163471, 0.358073", \
            "0.015246, 0.030416, 0.079156, 0.178506, 0.364143" \
          );
        }
      }
      timing () {
        related_pin : "A7";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.125005, 0.136323, 0.161102, 0.223432, 0.367689", \
            "0.153508, 0.164857, 0.18984, 0.253288, 0.398262", \
            "0.211607, 0.223195, 0.24944, 0.317934, 0.465356", \
            "0.306247, 0.318632, 0.348822, 0.427208, 0.577489" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.014241, 0.026605, 0.061225, 0.153411, 0.35254", \
            "0.01426, 0.026737, 0.062129, 0.155556, 0.353836", \
            "0.01447, 0.027565, 0.066946, 0.163654, 0.35811", \
            "0.015254, 0.030462, 0.079298, 0.178756, 0.364193" \
          );
        }
      }
    }
  }
}
