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
            "0.0998526, 0.109638, 0.1327, 0.196548, 0.375678", \
            "0.117006, 0.126791, 0.149852, 0.213692, 0.392819", \
            "0.146208, 0.155991, 0.179052, 0.2429, 0.422053", \
            "0.19573, 0.205506, 0.228558, 0.292413, 0.471586", \
            "0.265528, 0.275326, 0.298369, 0.362251, 0.541413" \
          );
        }
        rise_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.016506, 0.027372, 0.058291, 0.149929, 0.409866", \
            "0.016505, 0.027373, 0.058271, 0.14994, 0.409684", \
            "0.016527, 0.027381, 0.058309, 0.149939, 0.409972", \
            "0.016603, 0.027421, 0.058322, 0.149883, 0.409908", \
            "0.01691, 0.02762, 0.05837, 0.14994, 0.40977" \
          );
        }
        cell_fall (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.103582, 0.11271, 0.132269, 0.183559, 0.326306", \
            "0.12027, 0.129396, 0.148953, 0.200243, 0.34298", \
            "0.14867, 0.15779, 0.177353, 0.228651, 0.371381", \
            "0.193403, 0.202523, 0.222091, 0.273407, 0.416103", \
            "0.250531, 0.259672, 0.279282, 0.330619, 0.473411" \
          );
        }
        fall_transition (delay_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01576, 0.024138, 0.046633, 0.113834, 0.306727", \
            "0.015761, 0.024139, 0.046633, 0.113819, 0.306759", \
            "0.015784, 0.024152, 0.046639, 0.113837, 0.306754", \
            "0.015848, 0.024202, 0.046662, 0.113794, 0.306723", \
            "0.01606, 0.02437, 0.04673, 0.11385, 0.30671" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0083732, 0.00850565, 0.00865739, 0.00874468, 0.00874823", \
            "0.00821804, 0.00835024, 0.00850174, 0.00858891, 0.00859102", \
            "0.00819071, 0.0083207, 0.00847076, 0.00856009, 0.0085634", \
            "0.00848884, 0.00861333, 0.00876206, 0.00885307, 0.00886334", \
            "0.00961551, 0.00972931, 0.00987276, 0.00998022, 0.0100044" \
          );
        }
        fall_power (energy_npg_dly_1) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0111019, 0.0112529, 0.0113965, 0.011475, 0.0115045", \
            "0.0109667, 0.0111173, 0.0112607, 0.0113394, 0.0113692", \
            "0.0109513, 0.0110994, 0.011243, 0.0113239, 0.0113551", \
            "0.011265, 0.0114074, 0.0115529, 0.0116394, 0.0116739", \
            "0.0124041, 0.0125368, 0.0126844, 0.0127829, 0.0128251" \
          );
        }
      }
    }
  }
}
