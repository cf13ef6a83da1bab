/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
    comment : "characterised from dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 7e3ad0450a59c951, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 3680 nm x 2720 nm";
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
            value : 0.2537911;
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
            capacitance : 0.004220971;
            rise_capacitance : 0.004267436;
            fall_capacitance : 0.004174505;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003520329;
            rise_capacitance : 0.003578539;
            fall_capacitance : 0.003462118;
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
                    values ("0.1912815, 0.2542219, 0.4314845", \
                    "0.2064844, 0.2694097, 0.4470291", \
                    "0.2633113, 0.3256742, 0.5038682");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.284871, 0.3421738, 0.4679998", \
                    "0.2941323, 0.3514132, 0.4772248", \
                    "0.3402383, 0.3972172, 0.5232505");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0838228, 0.1534262, 0.3994559", \
                    "0.08370643, 0.1532825, 0.3993042", \
                    "0.08443095, 0.1536391, 0.3990716");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08221211, 0.1244128, 0.2404722", \
                    "0.08207993, 0.1242343, 0.2402105", \
                    "0.08224423, 0.1244732, 0.2401445");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009513689, 0.01551445, 0.03476323", \
                    "0.009409826, 0.01541778, 0.0347243", \
                    "0.00892901, 0.01486204, 0.03426309");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01903045, 0.01347589, -0.005686026", \
                    "0.01871082, 0.01316665, -0.005977976", \
                    "0.0182089, 0.01262496, -0.006468374");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1832659, 0.2461612, 0.4245392", \
                    "0.1986601, 0.261455, 0.4397644", \
                    "0.2479887, 0.3105588, 0.4891158");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2716367, 0.3287616, 0.4550819", \
                    "0.286408, 0.3435716, 0.4698932", \
                    "0.3306481, 0.3877021, 0.5141459");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08334122, 0.1531398, 0.3992686", \
                    "0.08319442, 0.1529288, 0.3989713", \
                    "0.08395511, 0.1533205, 0.3989327");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08169847, 0.1237777, 0.2396067", \
                    "0.08166674, 0.1237191, 0.2395171", \
                    "0.08177729, 0.1238673, 0.2395538");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.008883834, 0.01489676, 0.03429778", \
                    "0.00870215, 0.0147159, 0.03413516", \
                    "0.008425775, 0.0143958, 0.03384936");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01772228, 0.01219958, -0.006783572", \
                    "0.017597, 0.01207991, -0.006897611", \
                    "0.01736129, 0.01182406, -0.007136704");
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
