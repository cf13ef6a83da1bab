/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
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
        area : 15.0144;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 1.171936;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.36926;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.375264;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 1.117426;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.375472;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.537443;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.2567495;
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
            capacitance : 0.004982424;
            rise_capacitance : 0.00500682;
            fall_capacitance : 0.004958027;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004094793;
            rise_capacitance : 0.004149666;
            fall_capacitance : 0.00403992;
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
                    values ("0.2199023, 0.2858599, 0.4664356", \
                    "0.2349493, 0.3008558, 0.4815502", \
                    "0.2922628, 0.3576924, 0.5382866");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.345538, 0.4090357, 0.5447509", \
                    "0.3541766, 0.4176446, 0.5533363", \
                    "0.3981532, 0.4613963, 0.5971116");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08705243, 0.1561052, 0.3990456", \
                    "0.08696509, 0.1560057, 0.3989177", \
                    "0.0870438, 0.156101, 0.3987221");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08752621, 0.1322092, 0.2495554", \
                    "0.0874539, 0.1321093, 0.2493969", \
                    "0.08744936, 0.1322024, 0.2493789");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2134152, 0.2791328, 0.4586525", \
                    "0.2287014, 0.2943678, 0.4739998", \
                    "0.2781255, 0.3434467, 0.5235207");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.333062, 0.3959567, 0.5307951", \
                    "0.346567, 0.409573, 0.5445007", \
                    "0.3885566, 0.4513949, 0.5865341");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08698884, 0.1560967, 0.3990579", \
                    "0.08687409, 0.1559154, 0.398771", \
                    "0.08736391, 0.1562887, 0.3987431");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08707221, 0.131937, 0.2496714", \
                    "0.08705097, 0.1318769, 0.2495851", \
                    "0.08710327, 0.1320225, 0.2495697");
                }
            }
        }
    }
}
