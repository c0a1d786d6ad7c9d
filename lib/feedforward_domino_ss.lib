library (feedforward_domino_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (feedforward_domino_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : feedforward_domino_ss_1p08V_125C;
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
    cell_leakage_power : 798.62;
    leakage_power () {
      value : 866.118;
      when : "!A";
    }
    leakage_power () {
      value : 731.122;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00189702;
      rise_capacitance : 0.00189696;
      fall_capacitance : 0.00189702;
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
            "0.158668, 0.173931, 0.209991, 0.309983, 0.590693", \
            "0.176619, 0.191879, 0.227942, 0.327925, 0.608638", \
            "0.215131, 0.230393, 0.266453, 0.366426, 0.647149", \
            "0.288011, 0.303262, 0.339303, 0.43929, 0.720043", \
            "0.395374, 0.410623, 0.446662, 0.546691, 0.827449" \
          );
        }
        rise_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.026296, 0.043092, 0.090847, 0.232515, 0.634316", \
            "0.026297, 0.043074, 0.090866, 0.232506, 0.634296", \
            "0.026299, 0.043091, 0.090892, 0.232465, 0.6343", \
            "0.026354, 0.043123, 0.090886, 0.232412, 0.63433", \
            "0.0266, 0.04326, 0.09095, 0.23252, 0.63428" \
          );
        }
        cell_fall (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.162667, 0.17731, 0.209396, 0.294876, 0.533517", \
            "0.180181, 0.194822, 0.22691, 0.312386, 0.551061", \
            "0.21763, 0.232267, 0.264345, 0.349816, 0.588491", \
            "0.285215, 0.299844, 0.331935, 0.417416, 0.656132", \
            "0.375972, 0.390607, 0.422731, 0.508247, 0.746939" \
          );
        }
        fall_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02548, 0.039268, 0.076747, 0.18855, 0.50866", \
            "0.025478, 0.039277, 0.076742, 0.18856, 0.508575", \
            "0.025485, 0.039277, 0.076721, 0.188585, 0.508632", \
            "0.025542, 0.039322, 0.076751, 0.188586, 0.50852", \
            "0.02573, 0.03946, 0.07682, 0.18859, 0.50857" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00682783, 0.00693033, 0.00704414, 0.00710804, 0.00711092", \
            "0.00670893, 0.00681137, 0.00692518, 0.00698833, 0.00699207", \
            "0.00662334, 0.00672519, 0.00683824, 0.00690149, 0.00690556", \
            "0.00665616, 0.00675534, 0.00686634, 0.00693294, 0.00693874", \
            "0.0070062, 0.00709924, 0.00720905, 0.00728526, 0.00729009" \
          );
        }
        fall_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00897249, 0.00908773, 0.00919607, 0.00925407, 0.00927492", \
            "0.00886184, 0.00897702, 0.00908524, 0.00914325, 0.00916417", \
            "0.0087802, 0.00889462, 0.00900264, 0.00906126, 0.00908255", \
            "0.00880994, 0.00892126, 0.00903004, 0.00909195, 0.00911503", \
            "0.00914611, 0.00925178, 0.0093627, 0.00943224, 0.00945936" \
          );
        }
      }
    }
  }
  cell (npg_or8_1) {
    area : 52.6176;
    cell_leakage_power : 2411.7;
    leakage_power () {
      value : 2619.17;
      when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!CLK";
    }
    leakage_power () {
      value : 2604.3;
      when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK";
    }
    leakage_power () {
      value : 2011.62;
      when : "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00106502;
      rise_capacitance : 0.000919604;
      fall_capacitance : 0.00106502;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.072, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00109844;
      rise_capacitance : 0.000952918;
      fall_capacitance : 0.00109844;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.071, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00107488;
      rise_capacitance : 0.00092944;
      fall_capacitance : 0.00107488;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.071, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00106509;
      rise_capacitance : 0.000919706;
      fall_capacitance : 0.00106509;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.071, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A4) {
      direction : input;
      capacitance : 0.00106515;
      rise_capacitance : 0.000919765;
      fall_capacitance : 0.00106515;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.071, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A5) {
      direction : input;
      capacitance : 0.00107509;
      rise_capacitance : 0.00092965;
      fall_capacitance : 0.00107509;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.071, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A6) {
      direction : input;
      capacitance : 0.00109893;
      rise_capacitance : 0.000953409;
      fall_capacitance : 0.00109893;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.071, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (A7) {
      direction : input;
      capacitance : 0.0010646;
      rise_capacitance : 0.000919151;
      fall_capacitance : 0.0010646;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.018, -0.047, -0.162", \
            "0.01, -0.019, -0.136", \
            "0.072, 0.04, -0.084", \
            "0.182, 0.141, -0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "-0.02, -0.046, -0.105", \
            "-0.034, -0.06, -0.122", \
            "-0.059, -0.082, -0.142", \
            "-0.087, -0.11, -0.165" \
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
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195", \
            "1.108, 1.13, 1.195" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00699052;
      rise_capacitance : 0.00699052;
      fall_capacitance : 0.00687744;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.4");
          values ("1.108, 1.13, 1.195");
        }
        fall_constraint (width_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.4");
          values ("0.379, 0.438, 0.787");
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
            "0.211101, 0.228959, 0.268625, 0.371467, 0.603456", \
            "0.236825, 0.254573, 0.293935, 0.395434, 0.626461", \
            "0.278457, 0.296104, 0.334235, 0.428922, 0.654106", \
            "0.329389, 0.347067, 0.384881, 0.474836, 0.692304" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022407, 0.042234, 0.099645, 0.250542, 0.559101", \
            "0.022376, 0.0421, 0.09846, 0.247871, 0.557212", \
            "0.022399, 0.041291, 0.093076, 0.234725, 0.548391", \
            "0.022579, 0.041359, 0.090463, 0.222478, 0.537884" \
          );
        }
        cell_fall (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.281659, 0.327759, 0.394975, 0.487991, 0.664693", \
            "0.310866, 0.356954, 0.424083, 0.51712, 0.693983", \
            "0.373876, 0.419825, 0.486867, 0.57976, 0.756682", \
            "0.488594, 0.53419, 0.600549, 0.693249, 0.870389" \
          );
        }
        fall_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.09547, 0.11749, 0.14429, 0.20438, 0.41673", \
            "0.09541, 0.11761, 0.14438, 0.20454, 0.41693", \
            "0.09513, 0.11725, 0.14434, 0.20459, 0.41706", \
            "0.09463, 0.11664, 0.14414, 0.20427, 0.41756" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0245036, 0.0246127, 0.0247318, 0.0248546, 0.0234791", \
            "0.0242236, 0.0243309, 0.0244391, 0.0245572, 0.0233242", \
            "0.024216, 0.0243357, 0.024449, 0.0244981, 0.0236247", \
            "0.0243676, 0.0245108, 0.0246359, 0.0245458, 0.0241542" \
          );
        }
        fall_power (energy_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0411143, 0.0407588, 0.0406822, 0.0408173, 0.0411057", \
            "0.0406489, 0.040296, 0.0402161, 0.0403517, 0.0406509", \
            "0.0405407, 0.0401884, 0.0401089, 0.0402555, 0.0405531", \
            "0.0411571, 0.0408024, 0.0407362, 0.0408548, 0.0411512" \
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
            "0.19542, 0.213472, 0.254324, 0.361553, 0.595971", \
            "0.22463, 0.242767, 0.284115, 0.393234, 0.62815", \
            "0.287511, 0.306143, 0.349268, 0.46419, 0.701598", \
            "0.394738, 0.414676, 0.463606, 0.592873, 0.834844" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022723, 0.043024, 0.103882, 0.257449, 0.562424", \
            "0.022827, 0.043523, 0.105586, 0.260522, 0.563849", \
            "0.023254, 0.044925, 0.111936, 0.269985, 0.568589", \
            "0.024722, 0.049985, 0.130161, 0.291993, 0.57787" \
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
            "0.19517, 0.213249, 0.253996, 0.360944, 0.595025", \
            "0.224426, 0.242567, 0.283795, 0.392659, 0.627404", \
            "0.287368, 0.306002, 0.349019, 0.463729, 0.701059", \
            "0.394623, 0.414529, 0.463313, 0.592258, 0.834058" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022711, 0.043011, 0.103595, 0.256963, 0.562126", \
            "0.022768, 0.043504, 0.1053, 0.260072, 0.563582", \
            "0.023233, 0.044969, 0.111629, 0.26969, 0.568432", \
            "0.024694, 0.049841, 0.129766, 0.291542, 0.5777" \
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
            "0.195142, 0.213218, 0.253976, 0.36087, 0.594933", \
            "0.2244, 0.242496, 0.283757, 0.392585, 0.627312", \
            "0.287351, 0.305982, 0.349014, 0.463665, 0.700997", \
            "0.394608, 0.414511, 0.463275, 0.592187, 0.833965" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022709, 0.043009, 0.10359, 0.256903, 0.562089", \
            "0.022765, 0.043478, 0.105266, 0.260013, 0.563546", \
            "0.023231, 0.044961, 0.111651, 0.26964, 0.568374", \
            "0.02469, 0.049822, 0.129702, 0.291616, 0.577671" \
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
            "0.195124, 0.213181, 0.253951, 0.360829, 0.594874", \
            "0.224384, 0.242523, 0.283733, 0.392338, 0.627256", \
            "0.28734, 0.30597, 0.34897, 0.463627, 0.700952", \
            "0.3946, 0.414499, 0.463254, 0.592136, 0.833925" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022708, 0.043059, 0.103566, 0.256879, 0.56206", \
            "0.022763, 0.043491, 0.105245, 0.259768, 0.563526", \
            "0.023229, 0.044956, 0.111567, 0.269608, 0.568366", \
            "0.024689, 0.049811, 0.129668, 0.291478, 0.577669" \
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
            "0.195124, 0.213181, 0.253951, 0.36083, 0.594876", \
            "0.224385, 0.242523, 0.283733, 0.392339, 0.627257", \
            "0.28734, 0.30597, 0.348971, 0.463628, 0.700954", \
            "0.3946, 0.4145, 0.463254, 0.592137, 0.833926" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022708, 0.043059, 0.103566, 0.25688, 0.562069", \
            "0.022764, 0.04349, 0.105246, 0.25977, 0.563534", \
            "0.023229, 0.044957, 0.111568, 0.269609, 0.568365", \
            "0.024688, 0.04981, 0.129669, 0.291477, 0.577667" \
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
            "0.195143, 0.21322, 0.253979, 0.360874, 0.594939", \
            "0.224402, 0.242498, 0.28376, 0.39259, 0.627318", \
            "0.287352, 0.305983, 0.349016, 0.463669, 0.701001", \
            "0.394609, 0.414512, 0.463278, 0.592192, 0.833971" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022709, 0.04301, 0.103592, 0.256908, 0.562095", \
            "0.022765, 0.043478, 0.105269, 0.260017, 0.563552", \
            "0.023231, 0.044961, 0.111654, 0.269643, 0.568381", \
            "0.024691, 0.049823, 0.129706, 0.291614, 0.577676" \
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
            "0.195174, 0.213253, 0.254001, 0.360956, 0.595038", \
            "0.22443, 0.242571, 0.283801, 0.39267, 0.627417", \
            "0.287371, 0.306005, 0.349024, 0.463739, 0.701069", \
            "0.394625, 0.414532, 0.463319, 0.59227, 0.834071" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022711, 0.043011, 0.1036, 0.256972, 0.562136", \
            "0.022768, 0.043506, 0.105305, 0.260081, 0.563592", \
            "0.023233, 0.04497, 0.111635, 0.269698, 0.568435", \
            "0.024694, 0.049844, 0.129775, 0.291557, 0.577699" \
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
            "0.195399, 0.213448, 0.254292, 0.361464, 0.595869", \
            "0.224612, 0.242769, 0.284076, 0.393147, 0.628038", \
            "0.287497, 0.306126, 0.349237, 0.46412, 0.70158", \
            "0.394727, 0.414661, 0.463569, 0.592785, 0.834747" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.022714, 0.043011, 0.103836, 0.257351, 0.562379", \
            "0.022813, 0.043562, 0.105536, 0.26044, 0.563802", \
            "0.02325, 0.044914, 0.111889, 0.269926, 0.568442", \
            "0.024718, 0.049966, 0.130093, 0.292064, 0.577853" \
          );
        }
      }
    }
  }
}
