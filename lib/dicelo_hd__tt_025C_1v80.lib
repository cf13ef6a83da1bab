/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
    comment : "characterised from dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 c323b3f065cc2be1, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 5520 nm x 2720 nm";
    delay_model : "table_lookup";
    technology (cmos);
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
        area : 15.0144;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 0.1481497;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846508;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1848174;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.1172228;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847913;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2029963;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01441955;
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
            capacitance : 0.003758441;
            rise_capacitance : 0.003788338;
            fall_capacitance : 0.003728544;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004692148;
            rise_capacitance : 0.004729147;
            fall_capacitance : 0.004655149;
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
                    values ("0.1410451, 0.1857248, 0.3170814", \
                    "0.1552873, 0.1998565, 0.3314", \
                    "0.2048555, 0.2492365, 0.3810034");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2195639, 0.259328, 0.3481035", \
                    "0.2283771, 0.2681449, 0.3569469", \
                    "0.2763126, 0.3158971, 0.4048768");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06642162, 0.1193395, 0.3057029", \
                    "0.06634231, 0.1192404, 0.3055483", \
                    "0.06869975, 0.1203009, 0.3056326");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06419013, 0.09345926, 0.1700714", \
                    "0.06413734, 0.09337836, 0.1699374", \
                    "0.06436811, 0.0936564, 0.1699934");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01544915, 0.02306066, 0.04758795", \
                    "0.01529942, 0.02289948, 0.0474929", \
                    "0.01468343, 0.02217204, 0.04681708");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0260985, 0.0190169, -0.005179312", \
                    "0.02550629, 0.01843557, -0.005737714", \
                    "0.02491053, 0.01778834, -0.006323833");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.146308, 0.1909716, 0.3220018", \
                    "0.1588798, 0.2034349, 0.3346666", \
                    "0.1983836, 0.2429778, 0.3747103");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2325725, 0.27275, 0.3615511", \
                    "0.2418669, 0.2821519, 0.3711027", \
                    "0.2821699, 0.3222166, 0.4114052");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06635959, 0.1192673, 0.3056416", \
                    "0.06632266, 0.1192117, 0.3054941", \
                    "0.06920551, 0.1204677, 0.3056584");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06497769, 0.09435722, 0.1706841", \
                    "0.06497809, 0.09434996, 0.1706403", \
                    "0.06523631, 0.0946861, 0.1707056");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0138407, 0.02145703, 0.04592663", \
                    "0.01346231, 0.021062, 0.0455968", \
                    "0.01268474, 0.02018927, 0.04481841");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02826029, 0.02116869, -0.003137999", \
                    "0.02766513, 0.02058645, -0.003690244", \
                    "0.02694779, 0.01980365, -0.004397196");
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
