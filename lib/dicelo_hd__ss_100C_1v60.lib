/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
    comment : "characterised from dicelo_hd__c2s_1: cells/c2s/dicelo_hd__c2s_1.spice sha256 90ec15ec3f15ffd1, area from width_nm argument: 3680 nm x 2720 nm";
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
    cell ("dicelo_hd__c2s_1") {
        area : 10.0096;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 1.160406;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.36096;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.365086;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 1.103784;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.363894;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.524714;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.243998;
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
            capacitance : 0.00260305;
            rise_capacitance : 0.002637256;
            fall_capacitance : 0.002568843;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002490473;
            rise_capacitance : 0.002550473;
            fall_capacitance : 0.002430474;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state (see dicelo/liberty.py). */
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1060403, 0.1675661, 0.3423635", \
                    "0.1206325, 0.1819786, 0.3569826", \
                    "0.1716083, 0.2338628, 0.4091791");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1568772, 0.2131031, 0.330891", \
                    "0.1647565, 0.2207084, 0.3382473", \
                    "0.2138344, 0.2697392, 0.3875506");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.04493662, 0.1158135, 0.3662095", \
                    "0.04482806, 0.1157223, 0.3661388", \
                    "0.04930577, 0.1169161, 0.3659155");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.04313731, 0.08593237, 0.2064683", \
                    "0.04291082, 0.08566886, 0.2061045", \
                    "0.043624, 0.08619628, 0.2060328");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1034236, 0.1646713, 0.3393642", \
                    "0.1177483, 0.1787719, 0.3534465", \
                    "0.1608169, 0.2235173, 0.3986672");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1538255, 0.2096552, 0.3271657", \
                    "0.166902, 0.2226837, 0.3400911", \
                    "0.2101036, 0.266165, 0.3839469");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.04485484, 0.1157584, 0.3661636", \
                    "0.04470075, 0.1155537, 0.3659475", \
                    "0.04900622, 0.1171297, 0.3659122");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.04292492, 0.08573487, 0.206138", \
                    "0.04285824, 0.08563629, 0.2059149", \
                    "0.0438836, 0.08628534, 0.2060791");
                }
            }
        }
    }
}
