library ("disable_cases") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("del_1_4") {
        variable_1 : input_net_transition;
        index_1 ("1, 2, 3, 4");
    }
    lu_table_template ("del_1_3") {
        variable_1 : input_net_transition;
        index_1 ("1, 2, 3");
    }
    cell ("switch_case") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "!EN";
            capacitance : 1.5;
            max_capacitance : 2.0;
            timing () {
                related_pin : "EN";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    values ("0.008, 0.015, 0.048, 0.133");
                }
                cell_fall ("del_1_4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    values ("0.065, 0.105, 0.236, 0.420");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
    cell ("buffer_case") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.003;
            max_capacitance : 0.128;
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3") {
                    index_1 ("0.01, 0.2, 1.5");
                    values ("0.032, 0.075, 0.061");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
