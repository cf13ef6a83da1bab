/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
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
        area : 10.0096;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 0.1481482;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846491;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1848161;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.1172216;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847896;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.202995;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01441801;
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
            capacitance : 0.003913232;
            rise_capacitance : 0.003920071;
            fall_capacitance : 0.003906393;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003704625;
            rise_capacitance : 0.003768829;
            fall_capacitance : 0.003640422;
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
                    values ("0.1209515, 0.1656179, 0.2967645", \
                    "0.1350632, 0.1795339, 0.3108807", \
                    "0.1819827, 0.2264664, 0.3580022");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1868705, 0.2266425, 0.3122542", \
                    "0.1950577, 0.2347356, 0.3203087", \
                    "0.2439032, 0.2833675, 0.3691556");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05688389, 0.1100927, 0.2976126", \
                    "0.05679718, 0.1099876, 0.297463", \
                    "0.06032906, 0.1115219, 0.2975175");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05633749, 0.08531852, 0.1601092", \
                    "0.05624562, 0.0851962, 0.159924", \
                    "0.05656776, 0.08560039, 0.1600217");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.011571, 0.01927821, 0.04386031", \
                    "0.01139704, 0.01907768, 0.04373186", \
                    "0.0107086, 0.01824737, 0.04295758");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02369695, 0.01669998, -0.007432209", \
                    "0.02303075, 0.01603525, -0.008077517", \
                    "0.02248361, 0.01541918, -0.008621742");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1194255, 0.1640594, 0.2956871", \
                    "0.1321624, 0.1766493, 0.3082717", \
                    "0.1707182, 0.2155554, 0.3472935");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.182715, 0.2214659, 0.3066168", \
                    "0.1946626, 0.2334192, 0.3185998", \
                    "0.2374617, 0.2761264, 0.3614531");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05677828, 0.1099845, 0.2975143", \
                    "0.05673148, 0.1099037, 0.2973493", \
                    "0.05985856, 0.1115034, 0.2975077");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05490181, 0.0835029, 0.1588476", \
                    "0.05489586, 0.08349493, 0.1588309", \
                    "0.05518519, 0.08381293, 0.1589579");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01075451, 0.01846747, 0.04317009", \
                    "0.01045478, 0.0181463, 0.04287543", \
                    "0.01003479, 0.01761571, 0.04235731");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02278418, 0.01582284, -0.00815462", \
                    "0.02246382, 0.01550243, -0.008467445", \
                    "0.02207618, 0.01506787, -0.008875465");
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
