/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
    comment : "characterised from dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 56bb7b0249c914b2, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 5520 nm x 2720 nm";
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
            value : 0.1846507;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1848174;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.1172231;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847912;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2029964;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.0144193;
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
            capacitance : 0.005060718;
            rise_capacitance : 0.005087428;
            fall_capacitance : 0.005034009;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004170556;
            rise_capacitance : 0.004232071;
            fall_capacitance : 0.004109041;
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
                    values ("0.1391935, 0.1850269, 0.3170533", \
                    "0.1529807, 0.1987056, 0.3307695", \
                    "0.2032489, 0.2488261, 0.3807809");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2298108, 0.2727646, 0.3644636", \
                    "0.2362619, 0.2791509, 0.3708045", \
                    "0.2822441, 0.3249082, 0.4166243");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05857032, 0.1110063, 0.2965905", \
                    "0.05850232, 0.1109128, 0.2964613", \
                    "0.06053331, 0.1118129, 0.2965024");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05854497, 0.08946842, 0.1663548", \
                    "0.05846721, 0.08937596, 0.1662097", \
                    "0.05855286, 0.08958488, 0.166279");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1355666, 0.1812402, 0.3124998", \
                    "0.1483004, 0.1938758, 0.3252561", \
                    "0.1883029, 0.2341843, 0.3660007");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2204472, 0.2629308, 0.3539823", \
                    "0.2311941, 0.2737626, 0.3649136", \
                    "0.2724976, 0.3148794, 0.4062367");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05850775, 0.1109518, 0.2965343", \
                    "0.05847461, 0.1108997, 0.2963905", \
                    "0.06127021, 0.112188, 0.2965652");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05823679, 0.08921699, 0.1663799", \
                    "0.05823306, 0.0891982, 0.1663415", \
                    "0.05840768, 0.08945708, 0.1663817");
                }
            }
        }
    }
}
