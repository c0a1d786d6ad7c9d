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
}
