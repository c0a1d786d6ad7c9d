library (feedforward_domino_ff_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (feedforward_domino_ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : feedforward_domino_ff_1p32V_m40C;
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
    cell_leakage_power : 272.606;
    leakage_power () {
      value : 295.159;
      when : "!A";
    }
    leakage_power () {
      value : 250.054;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00203745;
      rise_capacitance : 0.0020374;
      fall_capacitance : 0.00203745;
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
            "0.0671864, 0.0736434, 0.0884618, 0.129034, 0.242717", \
            "0.0814111, 0.0878661, 0.102684, 0.14325, 0.256948", \
            "0.101334, 0.107786, 0.122601, 0.16317, 0.27686", \
            "0.134157, 0.140614, 0.155428, 0.196018, 0.30971", \
            "0.179977, 0.186473, 0.2013, 0.241908, 0.355641" \
          );
        }
        rise_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.011035, 0.017962, 0.037607, 0.096207, 0.262874", \
            "0.011039, 0.017967, 0.037599, 0.096188, 0.262669", \
            "0.011068, 0.017976, 0.037599, 0.096216, 0.262878", \
            "0.011189, 0.018065, 0.037628, 0.096198, 0.262843", \
            "0.01153, 0.01829, 0.03773, 0.09621, 0.26283" \
          );
        }
        cell_fall (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0688565, 0.0749618, 0.0880421, 0.122284, 0.217531", \
            "0.0827595, 0.0888635, 0.101942, 0.136189, 0.231423", \
            "0.101164, 0.107266, 0.120349, 0.154594, 0.249849", \
            "0.128912, 0.135018, 0.148116, 0.182374, 0.277629", \
            "0.162904, 0.169039, 0.182175, 0.216459, 0.31173" \
          );
        }
        fall_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.010507, 0.016223, 0.031618, 0.077643, 0.209856", \
            "0.010511, 0.016227, 0.031615, 0.077652, 0.209805", \
            "0.01054, 0.016253, 0.031616, 0.077642, 0.209786", \
            "0.010632, 0.016321, 0.031663, 0.077644, 0.209799", \
            "0.01087, 0.01651, 0.03175, 0.07768, 0.20987" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0101561, 0.0103162, 0.0105067, 0.0106184, 0.0106193", \
            "0.0100759, 0.0102342, 0.0104238, 0.0105343, 0.0105401", \
            "0.0103866, 0.0105404, 0.0107256, 0.010843, 0.010849", \
            "0.0118231, 0.011965, 0.0121491, 0.0122789, 0.0122784", \
            "0.0159518, 0.0160734, 0.0162481, 0.0163861, 0.0164244" \
          );
        }
        fall_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0135823, 0.0137643, 0.0139512, 0.0140606, 0.0141039", \
            "0.0135328, 0.0137128, 0.0138996, 0.0140104, 0.0140546", \
            "0.0138789, 0.0140538, 0.0142407, 0.014356, 0.0144025", \
            "0.0153561, 0.0155209, 0.0157081, 0.0158333, 0.015886", \
            "0.0195067, 0.0196547, 0.0198416, 0.0199816, 0.0200469" \
          );
        }
      }
    }
  }
  cell (npg_or8_1) {
    area : 52.6176;
    cell_leakage_power : 890.126;
    leakage_power () {
      value : 730.072;
      when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!CLK";
    }
    leakage_power () {
      value : 835.988;
      when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK";
    }
    leakage_power () {
      value : 1104.32;
      when : "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00108619;
      rise_capacitance : 0.000896655;
      fall_capacitance : 0.00108619;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.048", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00112119;
      rise_capacitance : 0.000930268;
      fall_capacitance : 0.00112119;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.049", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00109803;
      rise_capacitance : 0.000906813;
      fall_capacitance : 0.00109803;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.049", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00108835;
      rise_capacitance : 0.000897064;
      fall_capacitance : 0.00108835;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.049", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A4) {
      direction : input;
      capacitance : 0.00108841;
      rise_capacitance : 0.000897125;
      fall_capacitance : 0.00108841;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.049", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A5) {
      direction : input;
      capacitance : 0.00109823;
      rise_capacitance : 0.000907017;
      fall_capacitance : 0.00109823;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.049", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A6) {
      direction : input;
      capacitance : 0.00112167;
      rise_capacitance : 0.000930761;
      fall_capacitance : 0.00112167;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.048", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (A7) {
      direction : input;
      capacitance : 0.00108645;
      rise_capacitance : 0.000896358;
      fall_capacitance : 0.00108645;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.006, -0.017, -0.069", \
            "0.033, 0.006, -0.048", \
            "0.089, 0.047, -0.021", \
            "0.193, 0.119, 0.009" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.001, -0.011, -0.003", \
            "-0.007, -0.017, -0.011", \
            "-0.015, -0.025, -0.02", \
            "-0.025, -0.028, -0.012" \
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
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
        fall_constraint (constraint_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.02, 0.08, 0.4");
          values ( \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689", \
            "0.471, 0.481, 0.689" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00745021;
      rise_capacitance : 0.00745021;
      fall_capacitance : 0.00736878;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.4");
          values ("0.471, 0.481, 0.689");
        }
        fall_constraint (width_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.4");
          values ("0.162, 0.218, 0.689");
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
            "0.0877603, 0.0951443, 0.111346, 0.152534, 0.245188", \
            "0.10452, 0.111875, 0.127555, 0.165342, 0.255198", \
            "0.122104, 0.129535, 0.145231, 0.181119, 0.267162", \
            "0.135198, 0.14268, 0.158482, 0.194594, 0.277173" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009421, 0.017428, 0.040638, 0.100656, 0.227613", \
            "0.009469, 0.01719, 0.038122, 0.094523, 0.224846", \
            "0.009669, 0.017396, 0.037295, 0.089216, 0.219523", \
            "0.009823, 0.01755, 0.037613, 0.086543, 0.213968" \
          );
        }
        cell_fall (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.116214, 0.132552, 0.156655, 0.191437, 0.262668", \
            "0.14493, 0.161277, 0.185317, 0.220102, 0.291355", \
            "0.21171, 0.227719, 0.25152, 0.286221, 0.357469", \
            "0.331069, 0.346356, 0.369198, 0.403381, 0.474315" \
          );
        }
        fall_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.03632, 0.04406, 0.05351, 0.08079, 0.17311", \
            "0.03621, 0.04401, 0.05338, 0.08089, 0.17298", \
            "0.03604, 0.04371, 0.05329, 0.08085, 0.17296", \
            "0.03803, 0.04481, 0.05322, 0.0807, 0.17305" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0367648, 0.0369236, 0.0370257, 0.0365189, 0.036846", \
            "0.0367763, 0.0369488, 0.0371055, 0.036686, 0.0365771", \
            "0.0377474, 0.0379347, 0.0381279, 0.0376678, 0.0371852", \
            "0.0403163, 0.0404752, 0.0406841, 0.0405387, 0.0391482" \
          );
        }
        fall_power (energy_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0635175, 0.0625763, 0.062155, 0.0621181, 0.0622665", \
            "0.0635999, 0.0626657, 0.0622355, 0.0621889, 0.06235", \
            "0.0669855, 0.0660503, 0.0655761, 0.0654821, 0.0656332", \
            "0.0755834, 0.0745666, 0.0738995, 0.0736165, 0.0736441" \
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
            "0.0853308, 0.092712, 0.108325, 0.145408, 0.234461", \
            "0.110928, 0.118282, 0.133972, 0.171938, 0.262094", \
            "0.157529, 0.164936, 0.181197, 0.222653, 0.315433", \
            "0.234058, 0.24186, 0.260051, 0.307583, 0.40269" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009511, 0.01718, 0.037684, 0.093169, 0.221726", \
            "0.009444, 0.017153, 0.038231, 0.094856, 0.223326", \
            "0.009427, 0.017446, 0.040861, 0.10108, 0.227808", \
            "0.009792, 0.018792, 0.047415, 0.110833, 0.231897" \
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
            "0.0852321, 0.092616, 0.108232, 0.145287, 0.234292", \
            "0.110868, 0.118217, 0.133904, 0.171854, 0.261966", \
            "0.157487, 0.164892, 0.18115, 0.222561, 0.31531", \
            "0.23403, 0.241831, 0.259995, 0.307463, 0.40257" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009479, 0.017187, 0.03766, 0.093058, 0.221722", \
            "0.009468, 0.017169, 0.038212, 0.094943, 0.223307", \
            "0.009433, 0.017473, 0.040836, 0.100978, 0.227776", \
            "0.00979, 0.018807, 0.047346, 0.11075, 0.231899" \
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
            "0.0852202, 0.0926014, 0.10822, 0.145271, 0.234252", \
            "0.110861, 0.118209, 0.133895, 0.171838, 0.261951", \
            "0.157481, 0.164887, 0.181143, 0.22255, 0.315287", \
            "0.234027, 0.241817, 0.259988, 0.30745, 0.402555" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009481, 0.017201, 0.037664, 0.093049, 0.221814", \
            "0.009468, 0.017169, 0.03821, 0.094711, 0.223304", \
            "0.009433, 0.017446, 0.040832, 0.100964, 0.227849", \
            "0.00979, 0.018836, 0.047339, 0.11074, 0.231901" \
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
            "0.0852127, 0.0925942, 0.108213, 0.145254, 0.234239", \
            "0.110856, 0.118204, 0.13389, 0.171831, 0.261941", \
            "0.157478, 0.164884, 0.18114, 0.222543, 0.315162", \
            "0.234025, 0.241815, 0.259984, 0.307442, 0.402555" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009481, 0.0172, 0.037664, 0.093091, 0.221813", \
            "0.009469, 0.01717, 0.038209, 0.094704, 0.223302", \
            "0.009433, 0.017451, 0.04083, 0.100955, 0.227724", \
            "0.00979, 0.018835, 0.047333, 0.110735, 0.231949" \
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
            "0.0852129, 0.0925944, 0.108213, 0.145255, 0.23424", \
            "0.110856, 0.118204, 0.13389, 0.171831, 0.261941", \
            "0.157478, 0.164884, 0.18114, 0.222543, 0.315278", \
            "0.234025, 0.241815, 0.259984, 0.307442, 0.402556" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.00948, 0.0172, 0.037664, 0.093091, 0.221813", \
            "0.009469, 0.01717, 0.038209, 0.094705, 0.223302", \
            "0.009433, 0.017452, 0.04083, 0.100955, 0.227678", \
            "0.00979, 0.018835, 0.047334, 0.110735, 0.23195" \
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
            "0.085221, 0.0926021, 0.108221, 0.145272, 0.234254", \
            "0.110861, 0.118209, 0.133896, 0.171839, 0.261952", \
            "0.157482, 0.164887, 0.181144, 0.222551, 0.315298", \
            "0.234027, 0.241817, 0.259988, 0.30745, 0.402555" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009481, 0.017202, 0.037664, 0.093049, 0.221814", \
            "0.009468, 0.017169, 0.03821, 0.09471, 0.223304", \
            "0.009433, 0.017448, 0.040833, 0.100964, 0.227764", \
            "0.00979, 0.018835, 0.047338, 0.110741, 0.231901" \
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
            "0.0852339, 0.0926176, 0.108231, 0.145289, 0.234296", \
            "0.110869, 0.118218, 0.133905, 0.171856, 0.261969", \
            "0.157487, 0.164893, 0.181151, 0.222563, 0.315331", \
            "0.234031, 0.241831, 0.259996, 0.307465, 0.402572" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.00948, 0.017187, 0.037664, 0.093059, 0.221716", \
            "0.009468, 0.017169, 0.038212, 0.094937, 0.223308", \
            "0.009433, 0.017475, 0.040837, 0.10098, 0.22783", \
            "0.00979, 0.018806, 0.047348, 0.110751, 0.2319" \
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
            "0.0853227, 0.0927038, 0.108316, 0.145402, 0.234438", \
            "0.110923, 0.118276, 0.133966, 0.171921, 0.262077", \
            "0.157525, 0.164932, 0.181193, 0.222656, 0.315392", \
            "0.234056, 0.241857, 0.260044, 0.307569, 0.402675" \
          );
        }
        rise_transition (delay_npg_or8_1) {
          index_1 ("0.02, 0.08, 0.2, 0.4");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.009513, 0.017181, 0.037682, 0.093124, 0.221611", \
            "0.00945, 0.017149, 0.038228, 0.095054, 0.223324", \
            "0.009428, 0.017466, 0.040857, 0.10111, 0.227905", \
            "0.009792, 0.018789, 0.047405, 0.110823, 0.231898" \
          );
        }
      }
    }
  }
}
