/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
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
            capacitance : 0.003640092;
            rise_capacitance : 0.003663693;
            fall_capacitance : 0.00361649;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004633751;
            rise_capacitance : 0.004627702;
            fall_capacitance : 0.004639799;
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
                    values ("0.2140588, 0.2772839, 0.455792", \
                    "0.2298129, 0.2930331, 0.4717752", \
                    "0.2875601, 0.350346, 0.5294974");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3206147, 0.3804396, 0.5128035", \
                    "0.3315366, 0.3914144, 0.5238022", \
                    "0.378221, 0.4379346, 0.570522");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09499654, 0.1645784, 0.4090353", \
                    "0.09488864, 0.1644144, 0.4088414", \
                    "0.09531224, 0.1646886, 0.408672");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09372056, 0.1372571, 0.2539252", \
                    "0.09365885, 0.1371338, 0.2537559", \
                    "0.09375232, 0.1372881, 0.2537092");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2217446, 0.2849686, 0.4630811", \
                    "0.2369525, 0.3001488, 0.4784716", \
                    "0.2856445, 0.3484296, 0.5273575");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3406854, 0.4023606, 0.5356123", \
                    "0.3530045, 0.41483, 0.5482041", \
                    "0.3936425, 0.455256, 0.5889094");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0949165, 0.1644756, 0.4089741", \
                    "0.09478852, 0.1642852, 0.4086781", \
                    "0.0953901, 0.164715, 0.408651");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09696095, 0.1406834, 0.2558223", \
                    "0.09693226, 0.1405998, 0.2557088", \
                    "0.09701973, 0.1407943, 0.2556854");
                }
            }
        }
    }
}
