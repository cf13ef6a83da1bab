/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
    comment : "characterised from dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 f19a8f99fa24b75d, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 3680 nm x 2720 nm";
    delay_model : "table_lookup";
    technology (cmos);
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("dicelo_delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.0005, 0.005, 0.02");
    }
    power_lut_template ("dicelo_power_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.0005, 0.005, 0.02");
    }
    cell ("dicelo_hd__c2s_1") {
        area : 10.0096;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 1.169071;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.366699;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.37259;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 1.11434;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.372358;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.534646;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.253791;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003834637;
            rise_capacitance : 0.003839204;
            fall_capacitance : 0.00383007;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003628954;
            rise_capacitance : 0.003686764;
            fall_capacitance : 0.003571144;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state; the statetable below gives it
               (see dicelo/liberty.py). */
            state_function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1883795, 0.2515456, 0.4296532", \
                    "0.203974, 0.2671025, 0.4454778", \
                    "0.2612039, 0.3237193, 0.5024692");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2809297, 0.3395069, 0.4664052", \
                    "0.2910402, 0.3495977, 0.4764741", \
                    "0.337944, 0.3961983, 0.5232358");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08322241, 0.1531516, 0.3995591", \
                    "0.08310351, 0.153001, 0.3993953", \
                    "0.08371336, 0.1533247, 0.3991825");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08397321, 0.1259324, 0.2410262", \
                    "0.08385998, 0.1257629, 0.240787", \
                    "0.08397811, 0.1259927, 0.2407609");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.00939416, 0.01545589, 0.03482392", \
                    "0.009330124, 0.01539736, 0.03481356", \
                    "0.00890619, 0.01489318, 0.03437865");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01879504, 0.01328957, -0.005758266", \
                    "0.01852466, 0.01302935, -0.006003707", \
                    "0.0180823, 0.01254728, -0.006448502");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1855872, 0.2487272, 0.4275624", \
                    "0.2009024, 0.263939, 0.4427026", \
                    "0.250121, 0.3128535, 0.491814");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2753522, 0.3327215, 0.4592733", \
                    "0.2897034, 0.3471073, 0.4736651", \
                    "0.3334343, 0.3906899, 0.5173492");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08300205, 0.1529904, 0.3994224", \
                    "0.08285375, 0.1527796, 0.3991282", \
                    "0.0835464, 0.1531546, 0.3990909");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08168286, 0.1236762, 0.2395635", \
                    "0.08165737, 0.1236234, 0.2394831", \
                    "0.08173895, 0.1237877, 0.2395297");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.008807378, 0.01487642, 0.03434613", \
                    "0.008614987, 0.01468437, 0.03417152", \
                    "0.008314423, 0.01433186, 0.0338476");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01815331, 0.01267524, -0.006250625", \
                    "0.01800557, 0.01253204, -0.00638827", \
                    "0.01773752, 0.01223897, -0.006668888");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
        }
    }
}
