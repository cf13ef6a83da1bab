/* Made-up test input for dicelo.char.liberty.parse_liberty: one cell, 2 x 2 tables,
   a table taking its indices from the template, a comment, continuation lines,
   internal_power tables (one taking its indices from a power template), an internal
   pin and a statetable written over continuation lines. */
library ("small_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    leakage_power_unit : "1nW";
    lu_table_template ("t2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    power_lut_template ("p2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("toy_c2_1") {
        area : 5.0048;
        cell_footprint : "toy_c2";
        cell_leakage_power : 0.5;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.25;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.75;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003;
            rise_capacitance : 0.0031;
            fall_capacitance : 0.0029;
        }
        pin ("Y") {
            direction : "output";
            state_function : "Q";
            internal_power () {
                related_pin : "A";
                rise_power ("p2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.002, 0.004", "0.006, 0.008");
                }
                fall_power ("p2x2") {
                    values ("-0.001, -0.003", "-0.005, -0.007");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("t2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                cell_fall ("t2x2") {
                    values ("0.5, 0.6", "0.7, 0.8");
                }
                rise_transition ("t2x2") {
                    values ("0.01, 0.02", "0.03, 0.04");
                }
                fall_transition ("t2x2") {
                    values ("0.05, 0.06", "0.07, 0.08");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("t2x2") { values ("1.1, 1.2", "1.3, 1.4"); }
                cell_fall ("t2x2") { values ("1.5, 1.6", "1.7, 1.8"); }
                rise_transition ("t2x2") { values ("1.01, 1.02", "1.03, 1.04"); }
                fall_transition ("t2x2") { values ("1.05, 1.06", "1.07, 1.08"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("p2x2") { values ("0.012, 0.014", "0.016, 0.018"); }
                fall_power ("p2x2") { values ("-0.011, -0.013", "-0.015, -0.017"); }
            }
        }
        pin ("Q") {
            direction : "internal";
            internal_node : "Q";
        }
        statetable ("A B", "Q") {
            table : "L L : - : L, \
                     L H : - : N, \
                     H L : - : N, \
                     H H : - : H";
        }
    }
}
