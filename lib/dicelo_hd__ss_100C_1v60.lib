/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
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
            capacitance : 0.003896004;
            rise_capacitance : 0.003894129;
            fall_capacitance : 0.003897879;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00357704;
            rise_capacitance : 0.003628788;
            fall_capacitance : 0.003525292;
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
                    values ("0.1843795, 0.2476385, 0.4254573", \
                    "0.1999411, 0.2631645, 0.441261", \
                    "0.2570991, 0.3197547, 0.4982887");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2755478, 0.3340497, 0.460511", \
                    "0.285606, 0.3440899, 0.4705271", \
                    "0.332612, 0.3908066, 0.5174372");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08140322, 0.1512951, 0.3975231", \
                    "0.08128663, 0.1511386, 0.3973596", \
                    "0.08197474, 0.1514861, 0.3971425");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08132497, 0.1235788, 0.2387931", \
                    "0.08121588, 0.1234098, 0.2385519", \
                    "0.08134976, 0.1236425, 0.2385164");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009579976, 0.01561699, 0.03494416", \
                    "0.00951155, 0.01555446, 0.03493127", \
                    "0.009083943, 0.01505031, 0.03450346");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0179866, 0.01245699, -0.006634477", \
                    "0.01771203, 0.01219294, -0.006883452", \
                    "0.01727311, 0.0117158, -0.007318033");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1817732, 0.2450567, 0.4237182", \
                    "0.1970904, 0.260265, 0.4388502", \
                    "0.2462687, 0.3091764, 0.4879715");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2700943, 0.327598, 0.453894", \
                    "0.2844714, 0.342008, 0.4683071", \
                    "0.3282967, 0.3856956, 0.5121036");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08128914, 0.1511638, 0.3973839", \
                    "0.08113966, 0.1509518, 0.3970873", \
                    "0.0818859, 0.1513492, 0.39705");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07941149, 0.1216284, 0.2374383", \
                    "0.07938385, 0.1215735, 0.2373544", \
                    "0.07947049, 0.1217381, 0.2373967");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009133425, 0.01518131, 0.03462408", \
                    "0.008942007, 0.01499013, 0.03445019", \
                    "0.00864463, 0.01464328, 0.03413278");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01715138, 0.01165435, -0.007298506", \
                    "0.01700363, 0.01151127, -0.007436078", \
                    "0.0167413, 0.01122502, -0.007708475");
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
