/* Hand-written test input for dicelo.liberty.parse_liberty: one cell, 2 x 2 tables,
   a table taking its indices from the template, a comment, continuation lines. */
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
        }
    }
}
