library ("accrue_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_9_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("pwr_1_7_7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("pwr_1_9_7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("accrue_bitcap_buf") {
        area : 10.7584;
        cell_leakage_power : 0.004291978491;
        leakage_power () {
            when : "!A";
            value : 0.005531222355;
        }
        leakage_power () {
            when : "A";
            value : 0.003052734628;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001330608005;
            rise_capacitance : 0.001330102075;
            fall_capacitance : 0.001331113934;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.3;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001452096, 0.004217163, 0.01224745, 0.03556893, 0.103299, 0.3");
                    values ("0.1304732, 0.1340466, 0.1443437, 0.1741391, 0.260655, 0.5105239, 1.23385", \
                        "0.135163, 0.1387214, 0.1490928, 0.1790089, 0.2654872, 0.5153898, 1.238649", \
                        "0.1460835, 0.1496741, 0.1600929, 0.190161, 0.2764869, 0.5264969, 1.249682", \
                        "0.1690701, 0.1726064, 0.1829045, 0.2128196, 0.2996014, 0.5494187, 1.2732", \
                        "0.2025023, 0.2060655, 0.2164063, 0.2462915, 0.3328549, 0.5830499, 1.306945", \
                        "0.2430097, 0.2465385, 0.2568055, 0.2865785, 0.3728986, 0.6228432, 1.347135", \
                        "0.2783101, 0.2818685, 0.2921375, 0.3217009, 0.4074358, 0.6575648, 1.381134");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001452096, 0.004217163, 0.01224745, 0.03556893, 0.103299, 0.3");
                    values ("0.1297592, 0.1315208, 0.1365415, 0.1505957, 0.1893663, 0.2986649, 0.6146356", \
                        "0.1350784, 0.1368412, 0.1418609, 0.1559168, 0.1946906, 0.3040257, 0.6203041", \
                        "0.14824, 0.1500007, 0.1550259, 0.1690848, 0.2078684, 0.317187, 0.6333194", \
                        "0.1800366, 0.181803, 0.1868321, 0.2009088, 0.239727, 0.3490612, 0.6653127", \
                        "0.2504382, 0.2522355, 0.2573372, 0.2715438, 0.3104771, 0.419852, 0.7361716", \
                        "0.3717143, 0.3737052, 0.3792648, 0.3945321, 0.4348994, 0.5450513, 0.8607822", \
                        "0.5670649, 0.5694669, 0.5761852, 0.5939397, 0.6377952, 0.7494328, 1.065277");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001452096, 0.004217163, 0.01224745, 0.03556893, 0.103299, 0.3");
                    values ("0.1154701, 0.1204595, 0.1349561, 0.1772186, 0.2996562, 0.6554456, 1.687015", \
                        "0.115482, 0.1205182, 0.1349589, 0.1770726, 0.2997243, 0.6554495, 1.686916", \
                        "0.1154906, 0.1204417, 0.1350278, 0.1771827, 0.2995951, 0.6554548, 1.687133", \
                        "0.1155324, 0.1204293, 0.1350358, 0.1771582, 0.2996729, 0.6550397, 1.68698", \
                        "0.1165125, 0.1213803, 0.1358023, 0.1776252, 0.299707, 0.6554641, 1.686589", \
                        "0.1188466, 0.1235906, 0.1376184, 0.1788169, 0.3004676, 0.6556917, 1.687148", \
                        "0.1271592, 0.1314839, 0.1442601, 0.1831568, 0.3020487, 0.6569786, 1.687809");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001452096, 0.004217163, 0.01224745, 0.03556893, 0.103299, 0.3");
                    values ("0.05687126, 0.05871624, 0.06408167, 0.07986709, 0.1267223, 0.2677099, 0.6831279", \
                        "0.05686029, 0.05871923, 0.06408417, 0.07985821, 0.1267632, 0.2677468, 0.6834219", \
                        "0.0568795, 0.05872592, 0.06409703, 0.07988979, 0.1267044, 0.2675483, 0.6830926", \
                        "0.05691977, 0.05878885, 0.06417215, 0.07992033, 0.1267254, 0.2677832, 0.6836521", \
                        "0.05892593, 0.06073686, 0.06592555, 0.08119469, 0.1273545, 0.2678564, 0.6838117", \
                        "0.0690312, 0.07056761, 0.0753946, 0.08953114, 0.1332291, 0.2702033, 0.683256", \
                        "0.09034579, 0.091735, 0.09587199, 0.1085077, 0.1471252, 0.2762057, 0.6853627");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001452096, 0.004217163, 0.01224745, 0.03556893, 0.103299, 0.3");
                    values ("0.07442774758, 0.0744481702, 0.07448839532, 0.0746063387, 0.07475061053, 0.07487124096, 0.07492272179", \
                        "0.07432890735, 0.07435024045, 0.07440211892, 0.07451637959, 0.07468173155, 0.07480973794, 0.07483589186", \
                        "0.07406921499, 0.07407383143, 0.07415290608, 0.07426467075, 0.07446990531, 0.07466397527, 0.07470496728", \
                        "0.07365985617, 0.07364939352, 0.07371786851, 0.07388695421, 0.07414068371, 0.0743929273, 0.07452118295", \
                        "0.07332384355, 0.07335128898, 0.07340990852, 0.07355259024, 0.07383088355, 0.07414554986, 0.07439020546", \
                        "0.07333047312, 0.07334729635, 0.07339200954, 0.07351849491, 0.07376551238, 0.07414309716, 0.07446701463", \
                        "0.07409089947, 0.07410151319, 0.074130678, 0.07421471746, 0.07441475733, 0.07477159669, 0.07516507093");
                }
                fall_power ("pwr_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001452096, 0.004217163, 0.01224745, 0.03556893, 0.103299, 0.3");
                    values ("0.01368551897, 0.0137184419, 0.01375214172, 0.01384756019, 0.01397730086, 0.01408250507, 0.01413192742", \
                        "0.01358849082, 0.01358261298, 0.01362991053, 0.01372587858, 0.0138553243, 0.01395944909, 0.0140103249", \
                        "0.01338448144, 0.01340536934, 0.01345403387, 0.01355602995, 0.01369513734, 0.01379449954, 0.01387097899", \
                        "0.01313013651, 0.01315229607, 0.01320907256, 0.01333052235, 0.01351021204, 0.01365394642, 0.01374776987", \
                        "0.01287809198, 0.01290225856, 0.01296530211, 0.01310556574, 0.01334089457, 0.01358189441, 0.0137209551", \
                        "0.01286559355, 0.01288504584, 0.01294677518, 0.01309285759, 0.01336257484, 0.01367449879, 0.01388648945", \
                        "0.01353950157, 0.01355541029, 0.01359985913, 0.01371729344, 0.013967091, 0.01432417608, 0.01461347192");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0048;
        cell_leakage_power : 0.004292022987;
        leakage_power () {
            when : "!A";
            value : 0.005531319153;
        }
        leakage_power () {
            when : "A";
            value : 0.003052726821;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001331488424;
            rise_capacitance : 0.001331912574;
            fall_capacitance : 0.001331064274;
            max_transition : 1.5;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.32;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.001467799, 0.004308869, 0.01264911, 0.03713271, 0.1090067, 0.32");
                    values ("0.05033512, 0.05556671, 0.06828046, 0.1009213, 0.1925329, 0.4574043, 1.233959", \
                        "0.05508591, 0.06031545, 0.0730118, 0.1056289, 0.1970387, 0.4621493, 1.238688", \
                        "0.06630127, 0.07150479, 0.08409822, 0.1165711, 0.2083657, 0.4736361, 1.249948", \
                        "0.08900754, 0.09441795, 0.1071928, 0.1395519, 0.2313419, 0.4966652, 1.273201", \
                        "0.1196799, 0.1261664, 0.1401159, 0.173001, 0.2644149, 0.5306268, 1.306792", \
                        "0.1399111, 0.147606, 0.1632659, 0.1969997, 0.2882871, 0.5543743, 1.330861", \
                        "0.152535, 0.1612722, 0.1786627, 0.21357, 0.3046544, 0.5701655, 1.347122", \
                        "0.1668826, 0.1773902, 0.1982511, 0.236704, 0.3278651, 0.5937354, 1.370143", \
                        "0.1698841, 0.1817364, 0.2053918, 0.247718, 0.339625, 0.6043576, 1.381148");
                }
                cell_fall ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.001467799, 0.004308869, 0.01264911, 0.03713271, 0.1090067, 0.32");
                    values ("0.07850646, 0.08346084, 0.0938434, 0.114344, 0.1588887, 0.2756919, 0.6149631", \
                        "0.08383933, 0.088798, 0.09915782, 0.1196668, 0.1642159, 0.2810282, 0.6202787", \
                        "0.09707022, 0.1020102, 0.1123443, 0.1328264, 0.1773855, 0.294205, 0.6334481", \
                        "0.1289608, 0.1338807, 0.1441595, 0.1646073, 0.2092199, 0.3260707, 0.6652527", \
                        "0.1957745, 0.2014611, 0.2129551, 0.2346063, 0.2798957, 0.3968571, 0.7361641", \
                        "0.2550095, 0.2616899, 0.2751257, 0.2993706, 0.3468913, 0.4646245, 0.8035629", \
                        "0.3044592, 0.3118986, 0.3270004, 0.3537688, 0.4033357, 0.5219855, 0.8610325", \
                        "0.399111, 0.407865, 0.4257588, 0.4574158, 0.5120683, 0.6324805, 0.9715957", \
                        "0.4790974, 0.4887836, 0.5087535, 0.5443406, 0.6037945, 0.7264072, 1.065303");
                }
                rise_transition ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.001467799, 0.004308869, 0.01264911, 0.03713271, 0.1090067, 0.32");
                    values ("0.01305581, 0.0178912, 0.03185808, 0.07445709, 0.2027733, 0.5801974, 1.686668", \
                        "0.013049, 0.01787832, 0.03186222, 0.07446051, 0.2028925, 0.5801936, 1.686785", \
                        "0.01307286, 0.01793336, 0.03189547, 0.07448843, 0.2029163, 0.5803402, 1.686404", \
                        "0.01471797, 0.01934195, 0.03278898, 0.07471078, 0.2028691, 0.580285, 1.68698", \
                        "0.01973559, 0.02402552, 0.03624805, 0.07633923, 0.2031771, 0.580547, 1.687058", \
                        "0.02456674, 0.02912615, 0.04054418, 0.0783114, 0.2037004, 0.580604, 1.68643", \
                        "0.02867203, 0.03360056, 0.04501796, 0.08061413, 0.2041005, 0.5807873, 1.687174", \
                        "0.03635035, 0.04221274, 0.05451958, 0.0868461, 0.2056426, 0.5811966, 1.686699", \
                        "0.04261375, 0.04926167, 0.06285276, 0.09400768, 0.2075426, 0.5816489, 1.687801");
                }
                fall_transition ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.001467799, 0.004308869, 0.01264911, 0.03713271, 0.1090067, 0.32");
                    values ("0.01494626, 0.0178733, 0.0246098, 0.04154147, 0.08954214, 0.2377304, 0.6840336", \
                        "0.01494625, 0.01788452, 0.0245808, 0.04155057, 0.08956727, 0.2377126, 0.6831608", \
                        "0.01495347, 0.01786969, 0.02459073, 0.04157134, 0.08956981, 0.2377117, 0.6830409", \
                        "0.01497573, 0.01791088, 0.02469305, 0.04163773, 0.08958749, 0.2377078, 0.6834668", \
                        "0.01934403, 0.02230084, 0.02868569, 0.04442261, 0.09064167, 0.2378619, 0.6833777", \
                        "0.02474862, 0.02812012, 0.03505507, 0.05019589, 0.09464649, 0.2389738, 0.6835297", \
                        "0.02937699, 0.03309409, 0.04060246, 0.05585078, 0.09841982, 0.2406132, 0.6837863", \
                        "0.03821534, 0.04245706, 0.05126493, 0.06760496, 0.1074175, 0.2440115, 0.6851261", \
                        "0.0454377, 0.05006033, 0.05978562, 0.07749801, 0.1161757, 0.2476642, 0.6854674");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.001467799, 0.004308869, 0.01264911, 0.03713271, 0.1090067, 0.32");
                    values ("0.008186885374, 0.008366757808, 0.008764903642, 0.009378580475, 0.009850512265, 0.01005272471, 0.01012803642", \
                        "0.008111007679, 0.008229773468, 0.008695588574, 0.009274954898, 0.00976347772, 0.009976781041, 0.01004052812", \
                        "0.0079431474, 0.008138050212, 0.008461510194, 0.009011567712, 0.009495742255, 0.009807645527, 0.009908574949", \
                        "0.007804026265, 0.007911382243, 0.008158048213, 0.008596766132, 0.009147318241, 0.009550105893, 0.009735493825", \
                        "0.00777039014, 0.007820034104, 0.00797775914, 0.00831724067, 0.008819930638, 0.00931402261, 0.009590174789", \
                        "0.007899966654, 0.007924097346, 0.00802869468, 0.008289199212, 0.008742782598, 0.009254873775, 0.009593273256", \
                        "0.008094567911, 0.008093733359, 0.008157264359, 0.008365018649, 0.008774652299, 0.009287101768, 0.009670639251", \
                        "0.008636739692, 0.008603933162, 0.008605324976, 0.008726672606, 0.00904917742, 0.009534734926, 0.009970272321", \
                        "0.009265808518, 0.009178677916, 0.009146941198, 0.009205109818, 0.009461765572, 0.009915275446, 0.01036975271");
                }
                fall_power ("pwr_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.001467799, 0.004308869, 0.01264911, 0.03713271, 0.1090067, 0.32");
                    values ("0.01224167249, 0.01240501534, 0.0128292185, 0.01345635851, 0.01388650114, 0.01406965541, 0.01413339335", \
                        "0.0121217797, 0.01228154933, 0.01270224105, 0.01333000293, 0.01376549123, 0.01394869846, 0.01401056988", \
                        "0.011986558, 0.01214262615, 0.01254147978, 0.01312409912, 0.01359817222, 0.01379609443, 0.01388280155", \
                        "0.01181896248, 0.01196788858, 0.01237724242, 0.01287696055, 0.0133834162, 0.01365435171, 0.01374487209", \
                        "0.0118905456, 0.01194755532, 0.01215807067, 0.01261354746, 0.01317081468, 0.0135379729, 0.01370451727", \
                        "0.01209104996, 0.01209462564, 0.01221066583, 0.0125770008, 0.01311883578, 0.01356076825, 0.01377759567", \
                        "0.01234847963, 0.01230142923, 0.01235014913, 0.01264471693, 0.01316448515, 0.01363487096, 0.01388489436", \
                        "0.01302975951, 0.01288754408, 0.01280830297, 0.01296688317, 0.01341466079, 0.01391108459, 0.01421801987", \
                        "0.01375432806, 0.01354149462, 0.01334795626, 0.01340595487, 0.01378154143, 0.01427484798, 0.01461345489");
                }
            }
        }
    }
}
