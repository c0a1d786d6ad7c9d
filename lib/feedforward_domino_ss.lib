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
            "0.158576, 0.173847, 0.209908, 0.309887, 0.590608", \
            "0.176527, 0.191796, 0.227858, 0.327841, 0.608552", \
            "0.215039, 0.230309, 0.26637, 0.366342, 0.647064", \
            "0.28792, 0.303178, 0.33922, 0.439205, 0.719952", \
            "0.395282, 0.410539, 0.446578, 0.546619, 0.827364" \
          );
        }
        rise_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.026225, 0.043016, 0.09077, 0.232385, 0.634236", \
            "0.026225, 0.043004, 0.090786, 0.232427, 0.634185", \
            "0.026227, 0.043015, 0.090813, 0.232386, 0.634218", \
            "0.026282, 0.043046, 0.090811, 0.232332, 0.634238", \
            "0.02653, 0.04319, 0.09085, 0.23246, 0.63421" \
          );
        }
        cell_fall (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.162575, 0.177227, 0.209316, 0.294795, 0.533435", \
            "0.180089, 0.194739, 0.226831, 0.312304, 0.550979", \
            "0.217538, 0.232184, 0.264266, 0.34975, 0.588408", \
            "0.285122, 0.299762, 0.331855, 0.417334, 0.656048", \
            "0.375879, 0.390524, 0.422651, 0.508167, 0.746857" \
          );
        }
        fall_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.025411, 0.039202, 0.076677, 0.188479, 0.508589", \
            "0.025416, 0.039211, 0.076672, 0.188489, 0.508504", \
            "0.025419, 0.03921, 0.07665, 0.188513, 0.508561", \
            "0.025476, 0.039255, 0.076682, 0.188514, 0.50845", \
            "0.02567, 0.03939, 0.07676, 0.18852, 0.50847" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0068181, 0.00692061, 0.00703431, 0.00709713, 0.00710012", \
            "0.0066992, 0.00680165, 0.00691535, 0.00697839, 0.00698235", \
            "0.00661362, 0.00671547, 0.00682841, 0.00689156, 0.00689584", \
            "0.00664644, 0.00674573, 0.00685651, 0.00692311, 0.00692794", \
            "0.00699653, 0.00708952, 0.00719933, 0.00727695, 0.00728037" \
          );
        }
        fall_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00896339, 0.00907868, 0.00918698, 0.00924491, 0.00926571", \
            "0.00885275, 0.00896797, 0.00907616, 0.00913407, 0.00915495", \
            "0.00877112, 0.00888561, 0.00899356, 0.00905211, 0.00907333", \
            "0.0088009, 0.00891224, 0.00902097, 0.00908279, 0.00910582", \
            "0.00913712, 0.00924278, 0.00935364, 0.00942309, 0.00945012" \
          );
        }
      }
    }
  }
}
