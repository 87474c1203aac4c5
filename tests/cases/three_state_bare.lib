library (three_state_bare) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;

  lu_table_template (del_1_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }

  cell (hold_switch) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      capacitance : 1.5;
      function : "A";
      three_state : "!EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_1_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.5, 1.55, 2.0");
          values ("1.071, 1.102, 1.411", \
                  "1.168, 1.201, 1.512");
        }
        rise_transition (del_1_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.5, 1.55, 2.0");
          values ("1.952, 2.001, 2.523", \
                  "2.034, 2.077, 2.581");
        }
        cell_fall (del_1_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.5, 1.55, 2.0");
          values ("0.969, 0.997, 1.272", \
                  "1.059, 1.089, 1.368");
        }
        fall_transition (del_1_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.5, 1.55, 2.0");
          values ("1.750, 1.795, 2.261", \
                  "1.828, 1.866, 2.327");
        }
      }
    }
  }

  cell (small_load) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
