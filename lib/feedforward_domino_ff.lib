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
            "0.0671486, 0.0736094, 0.0884284, 0.129, 0.242678", \
            "0.0813733, 0.0878322, 0.102651, 0.143222, 0.25692", \
            "0.101296, 0.107752, 0.122568, 0.163139, 0.276847", \
            "0.134119, 0.14058, 0.155394, 0.195985, 0.309675", \
            "0.179939, 0.186438, 0.201267, 0.241872, 0.355604" \
          );
        }
        rise_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.011006, 0.017931, 0.037573, 0.096176, 0.262845", \
            "0.011009, 0.017936, 0.037579, 0.096143, 0.262731", \
            "0.011038, 0.017946, 0.037566, 0.096178, 0.26282", \
            "0.01116, 0.018034, 0.037595, 0.096146, 0.262725", \
            "0.01149, 0.01826, 0.0377, 0.09613, 0.26267" \
          );
        }
        cell_fall (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0688189, 0.0749288, 0.0880106, 0.122252, 0.217499", \
            "0.0827219, 0.0888306, 0.101911, 0.136158, 0.23139", \
            "0.101127, 0.107233, 0.120317, 0.154561, 0.249817", \
            "0.128874, 0.134985, 0.148085, 0.182342, 0.277597", \
            "0.162866, 0.169005, 0.182144, 0.216428, 0.311698" \
          );
        }
        fall_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01048, 0.016197, 0.03159, 0.077615, 0.209825", \
            "0.010484, 0.0162, 0.031587, 0.077597, 0.209778", \
            "0.010513, 0.016226, 0.031586, 0.077611, 0.209777", \
            "0.010606, 0.016295, 0.031635, 0.077614, 0.20977", \
            "0.01084, 0.01648, 0.03173, 0.07765, 0.20984" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0101418, 0.0103018, 0.0104922, 0.0106036, 0.0106048", \
            "0.0100615, 0.0102198, 0.0104093, 0.0105215, 0.0105256", \
            "0.0103722, 0.010526, 0.0107111, 0.0108285, 0.0108358", \
            "0.0118089, 0.0119506, 0.0121345, 0.0122638, 0.0122639", \
            "0.0159378, 0.0160592, 0.0162337, 0.0163706, 0.0164098" \
          );
        }
        fall_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.013569, 0.0137508, 0.0139377, 0.014047, 0.0140902", \
            "0.0135193, 0.0136993, 0.0138861, 0.0139967, 0.0140408", \
            "0.0138654, 0.0140404, 0.0142273, 0.0143424, 0.0143887", \
            "0.0153429, 0.0155076, 0.0156946, 0.0158197, 0.0158723", \
            "0.0194936, 0.0196414, 0.0198283, 0.0199681, 0.0200332" \
          );
        }
      }
    }
  }
}
