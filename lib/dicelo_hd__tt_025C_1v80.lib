/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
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
        area : 10.0096;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 0.1482763;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1847708;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1849371;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.1173583;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1849452;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.203099;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01454731;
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
            capacitance : 0.002679368;
            rise_capacitance : 0.00271499;
            fall_capacitance : 0.002643746;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002563519;
            rise_capacitance : 0.002628793;
            fall_capacitance : 0.002498245;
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
                    values ("0.06986205, 0.1136905, 0.2431559", \
                    "0.08350897, 0.1269679, 0.2566673", \
                    "0.1175507, 0.1630402, 0.2935492");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1046538, 0.1421411, 0.220064", \
                    "0.1126443, 0.1498683, 0.2276309", \
                    "0.1592405, 0.1987566, 0.2777088");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03126358, 0.08525812, 0.2749073", \
                    "0.03118831, 0.08516728, 0.2748112", \
                    "0.03603779, 0.08812624, 0.2750206");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02897208, 0.05787301, 0.1350631", \
                    "0.02884306, 0.05771234, 0.1348169", \
                    "0.03197178, 0.06083474, 0.1358189");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06857808, 0.1122047, 0.2415723", \
                    "0.08051737, 0.1238869, 0.2533587", \
                    "0.1096436, 0.1549794, 0.2853933");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1027056, 0.1399415, 0.2176887", \
                    "0.1143019, 0.1514716, 0.229216", \
                    "0.1520507, 0.1917496, 0.2708485");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03117366, 0.08519566, 0.2748622", \
                    "0.03119403, 0.08509509, 0.2747146", \
                    "0.03538718, 0.08768889, 0.2750708");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02883715, 0.05774533, 0.1348604", \
                    "0.02884332, 0.05772834, 0.1347906", \
                    "0.03121203, 0.06096643, 0.1359555");
                }
            }
        }
    }
}
