/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
    comment : "characterised from dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 23be59a2675dfb17, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 5520 nm x 2720 nm";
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
            value : 0.1848176;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.117223;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847911;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2029962;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01441933;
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
            capacitance : 0.003718118;
            rise_capacitance : 0.003743934;
            fall_capacitance : 0.003692302;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00470843;
            rise_capacitance : 0.004708024;
            fall_capacitance : 0.004708837;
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
                    values ("0.1367631, 0.1811832, 0.3121129", \
                    "0.1509758, 0.195283, 0.3264044", \
                    "0.2001357, 0.2443806, 0.3757958");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.212408, 0.2528334, 0.3421633", \
                    "0.221131, 0.2615655, 0.35092", \
                    "0.2691883, 0.3094734, 0.3990401");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0646619, 0.1176317, 0.3041108", \
                    "0.06459567, 0.1175338, 0.3039561", \
                    "0.0672689, 0.1186849, 0.3040432");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0625784, 0.09265456, 0.1690435", \
                    "0.06253263, 0.09257713, 0.1689171", \
                    "0.06277288, 0.09286059, 0.1689608");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1414646, 0.1858784, 0.3165325", \
                    "0.1541173, 0.198416, 0.3292682", \
                    "0.1933029, 0.2377775, 0.3691779");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2247281, 0.2665131, 0.3567327", \
                    "0.2342324, 0.2761218, 0.3664773", \
                    "0.2747709, 0.3164649, 0.4071027");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06459255, 0.1175456, 0.3040428", \
                    "0.06455596, 0.1174919, 0.3038952", \
                    "0.06755721, 0.1188516, 0.3040674");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06442762, 0.09524327, 0.1707363", \
                    "0.06442191, 0.0952294, 0.1706904", \
                    "0.06469256, 0.09557086, 0.1707384");
                }
            }
        }
    }
}
