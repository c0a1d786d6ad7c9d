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
}
