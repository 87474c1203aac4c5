library ("hidden_three_state") {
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
    lu_table_template ("del_1_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("pwr_1_3_3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("pwr_1_3") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("del_1_3") {
        variable_1 : input_net_transition;
        index_1 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 10.0;
        cell_leakage_power : 0.01;
        leakage_power () {
            when : "!A&!TE_B";
            value : 0.008;
        }
        leakage_power () {
            when : "A&!TE_B";
            value : 0.012;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0018;
            internal_power () {
                when : "TE_B";
                rise_power ("pwr_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("0.0012, 0.0011, 0.0018");
                }
                fall_power ("pwr_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("0.0101, 0.0098, 0.0112");
                }
            }
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.004;
            internal_power () {
                when : "A";
                rise_power ("pwr_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("-0.005, -0.0055, -0.0042");
                }
                fall_power ("pwr_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("0.0131, 0.0126, 0.014");
                }
            }
            internal_power () {
                when : "!A";
                rise_power ("pwr_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("-0.0067, -0.0073, -0.0061");
                }
                fall_power ("pwr_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("0.0147, 0.0144, 0.0159");
                }
            }
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.003;
            max_capacitance : 0.128;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.10, 0.15, 0.40", "0.12, 0.17, 0.43", "0.30, 0.36, 0.65");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.09, 0.13, 0.35", "0.11, 0.15, 0.38", "0.28, 0.33, 0.60");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.03, 0.10, 0.60", "0.04, 0.11, 0.61", "0.08, 0.15, 0.64");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.02, 0.08, 0.45", "0.03, 0.09, 0.46", "0.07, 0.13, 0.50");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!TE_B";
                rise_power ("pwr_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.0030, 0.0031, 0.0033", "0.0032, 0.0033, 0.0035", "0.0060, 0.0058, 0.0050");
                }
                fall_power ("pwr_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.0020, 0.0021, 0.0024", "0.0022, 0.0023, 0.0026", "0.0050, 0.0049, 0.0045");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.07, 0.12, 0.38", "0.09, 0.14, 0.40", "0.20, 0.26, 0.55");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.05, 0.09, 0.30", "0.07, 0.11, 0.32", "0.18, 0.23, 0.47");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.03, 0.10, 0.60", "0.04, 0.11, 0.61", "0.08, 0.15, 0.64");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.02, 0.08, 0.45", "0.03, 0.09, 0.46", "0.07, 0.13, 0.50");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                rise_power ("pwr_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.0040, 0.0042, 0.0045", "0.0041, 0.0043, 0.0046", "0.0070, 0.0068, 0.0062");
                }
                fall_power ("pwr_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.0010, 0.0011, 0.0012", "0.0011, 0.0012, 0.0013", "0.0020, 0.0021, 0.0022");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "!A";
                rise_power ("pwr_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.0009, 0.0010, 0.0011", "0.0010, 0.0011, 0.0012", "0.0019, 0.0020, 0.0021");
                }
                fall_power ("pwr_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0035, 0.02, 0.128");
                    values ("0.0035, 0.0037, 0.0040", "0.0036, 0.0038, 0.0041", "0.0065, 0.0063, 0.0057");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("0.032, 0.064, 0.061");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
