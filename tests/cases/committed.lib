library (committed) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;

  lu_table_template (del_1_3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (del_1_2) {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }

  cell (buf) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_1_3_3) {
          index_1 ("0.01, 0.86305725, 1.5");
          index_2 ("0, 0.00188941125, 0.18");
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.05, 0.06", \
                  "0.07, 0.08, 0.09");
        }
      }
    }
  }

  cell (sw) {
    area : 10;
    pin (EN) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      capacitance : 1.5;
      function : "A";
      three_state : "!EN";
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (del_1_2) {
          index_1 ("0.01, 1.5");
          values ("0.03, 0.05");
        }
      }
    }
  }
}
