/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
    comment : "characterised from dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 1cb830bd169ec558, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 3680 nm x 2720 nm";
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
            value : 0.1848159;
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
            value : 0.0144182;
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
            capacitance : 0.003973572;
            rise_capacitance : 0.003973341;
            fall_capacitance : 0.003973803;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003652146;
            rise_capacitance : 0.00370999;
            fall_capacitance : 0.003594302;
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
                    values ("0.1183866, 0.1630583, 0.2939504", \
                    "0.1324805, 0.1769529, 0.3080634", \
                    "0.179083, 0.2237305, 0.3551099");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1832389, 0.2229201, 0.3082036", \
                    "0.1914641, 0.2310537, 0.3162997", \
                    "0.2404124, 0.2798147, 0.3653074");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05559009, 0.1087279, 0.2961564", \
                    "0.05548831, 0.1086222, 0.2960064", \
                    "0.05916761, 0.1102644, 0.2960675");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05450819, 0.08364485, 0.1585442", \
                    "0.05441147, 0.08352653, 0.1583478", \
                    "0.05476542, 0.08394029, 0.1584374");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0118115, 0.01948708, 0.04401573", \
                    "0.01163183, 0.01928111, 0.0438853", \
                    "0.01093889, 0.01845561, 0.04312736");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02266136, 0.01563451, -0.008551691", \
                    "0.02199627, 0.01497189, -0.009193842", \
                    "0.02145696, 0.01436787, -0.009716756");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1169991, 0.1616579, 0.2931117", \
                    "0.1297363, 0.1742466, 0.3056921", \
                    "0.1680842, 0.213085, 0.3446836");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1791509, 0.2179856, 0.3029538", \
                    "0.1911626, 0.2300049, 0.3150033", \
                    "0.2340188, 0.2727817, 0.3579391");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05550928, 0.1086314, 0.2960588", \
                    "0.05546162, 0.1085492, 0.2958894", \
                    "0.05867478, 0.110215, 0.296056");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05329913, 0.08207342, 0.157384", \
                    "0.05329326, 0.08207198, 0.1573671", \
                    "0.05360126, 0.08239972, 0.1574947");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01117495, 0.01886028, 0.04352646", \
                    "0.01087598, 0.01854012, 0.04323295", \
                    "0.01046229, 0.01802158, 0.04272967");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.021509, 0.01452496, -0.009485122", \
                    "0.02119354, 0.01420982, -0.009792584", \
                    "0.02081596, 0.01378739, -0.01018651");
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
