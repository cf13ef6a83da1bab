/* dicelo_hd__ss_100C_1v60: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
    comment : "characterised from dicelo_hd__c2bp_1: build/dicelo_hd__c2bp_1/pex/dicelo_hd__c2bp_1.spice sha256 d2b96865f97d8759, area from LEF cells/c2bp/dicelo_hd__c2bp_1.lef: 3220 nm x 2720 nm; dicelo_hd__c2r_1: build/dicelo_hd__c2r_1/pex/dicelo_hd__c2r_1.spice sha256 f1e4d320982342a2, area from LEF cells/c2r/dicelo_hd__c2r_1.lef: 4600 nm x 2720 nm; dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 1115678d505002d3, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 3680 nm x 2720 nm; dicelo_hd__c2v_1: build/dicelo_hd__c2v_1/pex/dicelo_hd__c2v_1.spice sha256 0e836c3378619701, area from LEF cells/c2v/dicelo_hd__c2v_1.lef: 3680 nm x 2720 nm; dicelo_hd__c2w_1: build/dicelo_hd__c2w_1/pex/dicelo_hd__c2w_1.spice sha256 78f5d4ba04fc570e, area from LEF cells/c2w/dicelo_hd__c2w_1.lef: 3680 nm x 2720 nm";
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
    cell ("dicelo_hd__c2bp_1") {
        area : 8.7584;
        cell_footprint : "dicelo_c2bp";
        cell_leakage_power : 1.124684;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.365881;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.368505;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.370378;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.139621;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.3790321;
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
            capacitance : 0.001796804;
            rise_capacitance : 0.001796834;
            fall_capacitance : 0.001796773;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002559529;
            rise_capacitance : 0.002567005;
            fall_capacitance : 0.002552054;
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
                    values ("0.1453052, 0.2007226, 0.374482", \
                    "0.1601208, 0.2155927, 0.3895378", \
                    "0.2147788, 0.2702707, 0.4449178");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1639163, 0.2003781, 0.2983825", \
                    "0.178936, 0.2154754, 0.313519", \
                    "0.2431383, 0.2797916, 0.3781158");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08122589, 0.1546297, 0.4068668", \
                    "0.08126055, 0.1546364, 0.4068651", \
                    "0.08240721, 0.1550411, 0.4068867");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05538274, 0.09053861, 0.2057811", \
                    "0.05537976, 0.09052366, 0.2057717", \
                    "0.055759, 0.09072857, 0.2058036");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01027448, 0.01615354, 0.03538998", \
                    "0.01015249, 0.01604064, 0.03530199", \
                    "0.009813063, 0.01569439, 0.03505052");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01226727, 0.006664746, -0.01244825", \
                    "0.01203554, 0.006445608, -0.01266227", \
                    "0.01174498, 0.006166734, -0.01288255");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1646876, 0.2202747, 0.39256", \
                    "0.1800151, 0.2358017, 0.4087443", \
                    "0.2267832, 0.2824105, 0.4568297");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08116596, 0.1545887, 0.4068736", \
                    "0.08118368, 0.1545788, 0.406869", \
                    "0.08216233, 0.1549435, 0.4068819");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009964417, 0.01586676, 0.034918", \
                    "0.009779926, 0.01570808, 0.03484169", \
                    "0.009155138, 0.01505439, 0.03437838");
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
            table : "L L : - : L, L H : - : L, H L : - : N, H H : - : H";
        }
    }
    cell ("dicelo_hd__c2r_1") {
        area : 12.512;
        cell_footprint : "dicelo_c2r";
        cell_leakage_power : 1.307766;
        leakage_power () {
            when : "!A&!B&!RESET_B&!Y";
            value : 1.366553;
        }
        leakage_power () {
            when : "!A&!B&RESET_B&!Y";
            value : 1.366605;
        }
        leakage_power () {
            when : "!A&B&!RESET_B&!Y";
            value : 1.370248;
        }
        leakage_power () {
            when : "!A&B&RESET_B&!Y";
            value : 1.372597;
        }
        leakage_power () {
            when : "!A&B&RESET_B&Y";
            value : 1.30771;
        }
        leakage_power () {
            when : "A&!B&!RESET_B&!Y";
            value : 1.370859;
        }
        leakage_power () {
            when : "A&!B&RESET_B&!Y";
            value : 1.372527;
        }
        leakage_power () {
            when : "A&!B&RESET_B&Y";
            value : 1.727905;
        }
        leakage_power () {
            when : "A&B&!RESET_B&!Y";
            value : 1.375559;
        }
        leakage_power () {
            when : "A&B&RESET_B&Y";
            value : 0.4471017;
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
            capacitance : 0.004036488;
            rise_capacitance : 0.004064406;
            fall_capacitance : 0.004008571;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004061056;
            rise_capacitance : 0.004119935;
            fall_capacitance : 0.004002176;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.001980528;
            rise_capacitance : 0.001980927;
            fall_capacitance : 0.001980129;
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
                    values ("0.2379635, 0.3087844, 0.4941173", \
                    "0.2520881, 0.3228199, 0.5082369", \
                    "0.3062343, 0.3764599, 0.5617517");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2927525, 0.3520399, 0.481314", \
                    "0.3034625, 0.3627247, 0.4919645", \
                    "0.3503904, 0.409416, 0.5387998");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0968692, 0.1670568, 0.4072952", \
                    "0.09672588, 0.166893, 0.4070884", \
                    "0.09677486, 0.1669844, 0.4068308");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08218396, 0.1253969, 0.2418482", \
                    "0.08209663, 0.1252559, 0.2416403", \
                    "0.08216247, 0.1254159, 0.2416059");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01012701, 0.01609972, 0.03549497", \
                    "0.01004357, 0.01601732, 0.03543953", \
                    "0.00967743, 0.01560087, 0.03502977");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01855101, 0.01300332, -0.006058001", \
                    "0.01832046, 0.01278012, -0.006268712", \
                    "0.01788829, 0.01231692, -0.006702876");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2380608, 0.3088813, 0.4946215", \
                    "0.2523558, 0.3230349, 0.5085908", \
                    "0.3015839, 0.371956, 0.5574335");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2869464, 0.3462281, 0.4758143", \
                    "0.3029986, 0.3623012, 0.4918475", \
                    "0.3463799, 0.4055268, 0.5351611");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09689858, 0.1669963, 0.4071376", \
                    "0.09670494, 0.1667485, 0.4067651", \
                    "0.09686261, 0.1669375, 0.406714");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08208713, 0.125205, 0.2415024", \
                    "0.08201656, 0.1250855, 0.2413098", \
                    "0.0820588, 0.1252064, 0.2413351");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009245592, 0.01522142, 0.03467667", \
                    "0.009060915, 0.01503613, 0.03449932", \
                    "0.008798986, 0.01473732, 0.03419433");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01820238, 0.01267199, -0.006300286", \
                    "0.01811278, 0.01258918, -0.006374528", \
                    "0.0178183, 0.01227189, -0.006681157");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2399359, 0.3105842, 0.4967912", \
                    "0.2561148, 0.3267551, 0.5129794", \
                    "0.3008445, 0.3713577, 0.5574525");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09635761, 0.1665231, 0.4065293", \
                    "0.09634104, 0.1665141, 0.4065059", \
                    "0.0963782, 0.1665827, 0.4065157");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3056317, 0.3532728, 0.4649766", \
                    "0.3212825, 0.368937, 0.4806592", \
                    "0.3854688, 0.4330327, 0.5447399");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06226829, 0.09974129, 0.2147908", \
                    "0.0622655, 0.09974852, 0.2147923", \
                    "0.0622818, 0.09979741, 0.214824");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01116863, 0.01715233, 0.03670882", \
                    "0.01110091, 0.01708429, 0.03664412", \
                    "0.01095977, 0.0169279, 0.03647088");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02285683, 0.01744915, -0.001292763", \
                    "0.02267774, 0.0172712, -0.001468514", \
                    "0.02243546, 0.01701091, -0.00173694");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("A B RESET_B", "IQ") {
            table : "L L L : - : L, L L H : - : L, L H L : - : L, L H H : - : N, H L L : - : L, H L H : - : N, H H L : - : L, H H H : - : H";
        }
    }
    cell ("dicelo_hd__c2s_1") {
        area : 10.0096;
        cell_footprint : "dicelo_c2s";
        cell_leakage_power : 1.169071;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.3667;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.372591;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 1.11434;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.372359;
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
            capacitance : 0.003896004;
            rise_capacitance : 0.003894128;
            fall_capacitance : 0.003897879;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003577039;
            rise_capacitance : 0.003628787;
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
                    values ("0.1843778, 0.2476368, 0.4254556", \
                    "0.1999411, 0.2631645, 0.441261", \
                    "0.2570991, 0.3197547, 0.4982887");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2755479, 0.3340497, 0.4605111", \
                    "0.285606, 0.34409, 0.4705272", \
                    "0.332612, 0.3908067, 0.5174373");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08140317, 0.151295, 0.3975231", \
                    "0.08128664, 0.1511386, 0.3973596", \
                    "0.08197478, 0.1514861, 0.3971425");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08132499, 0.1235788, 0.2387931", \
                    "0.0812159, 0.1234098, 0.238552", \
                    "0.0813498, 0.1236426, 0.2385164");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009579933, 0.01561695, 0.03494411", \
                    "0.009511552, 0.01555446, 0.03493128", \
                    "0.00908394, 0.01505031, 0.03450346");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0179866, 0.01245699, -0.006634477", \
                    "0.01771203, 0.01219294, -0.00688345", \
                    "0.01727311, 0.0117158, -0.007317947");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.181774, 0.2450575, 0.423719", \
                    "0.1970904, 0.260265, 0.4388502", \
                    "0.2462686, 0.3091764, 0.4879715");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2700962, 0.3275999, 0.4538959", \
                    "0.2844717, 0.3420083, 0.4683075", \
                    "0.3282968, 0.3856958, 0.5121038");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08128911, 0.1511638, 0.3973838", \
                    "0.08113966, 0.1509518, 0.3970873", \
                    "0.08188595, 0.1513492, 0.39705");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07941151, 0.1216285, 0.2374383", \
                    "0.07938388, 0.1215735, 0.2373544", \
                    "0.07947054, 0.1217382, 0.2373967");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009133429, 0.01518131, 0.03462408", \
                    "0.008942009, 0.01499013, 0.03445019", \
                    "0.008644624, 0.01464328, 0.03413278");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0171515, 0.01165447, -0.007298389", \
                    "0.01700365, 0.01151129, -0.007436063", \
                    "0.01674131, 0.01122502, -0.00770839");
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
    cell ("dicelo_hd__c2v_1") {
        area : 10.0096;
        cell_footprint : "dicelo_c2v";
        cell_leakage_power : 1.567586;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.36753;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.374861;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 2.459341;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.374821;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 2.459372;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.3695893;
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
            capacitance : 0.003852898;
            rise_capacitance : 0.003898654;
            fall_capacitance : 0.003807142;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004061783;
            rise_capacitance : 0.004093898;
            fall_capacitance : 0.004029668;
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
                    values ("0.1200112, 0.1737973, 0.3453704", \
                    "0.1360879, 0.190397, 0.362613", \
                    "0.1838321, 0.2388148, 0.4129912");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.155741, 0.1930617, 0.291711", \
                    "0.1704516, 0.2080361, 0.3067774", \
                    "0.2203826, 0.2584612, 0.3579815");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07084651, 0.1458984, 0.4000971", \
                    "0.07073787, 0.1456851, 0.3997371", \
                    "0.07227765, 0.1460022, 0.3993148");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05182997, 0.08851392, 0.204852", \
                    "0.05172466, 0.0883436, 0.2047447", \
                    "0.05256086, 0.08870876, 0.204717");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009405527, 0.01526333, 0.0342881", \
                    "0.009150433, 0.0150775, 0.03418855", \
                    "0.008405737, 0.01438167, 0.03374356");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0186003, 0.01293332, -0.006356596", \
                    "0.01838792, 0.01277587, -0.006488938", \
                    "0.01786628, 0.01231788, -0.006791044");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1209277, 0.175275, 0.347562", \
                    "0.1369888, 0.1917776, 0.3646791", \
                    "0.1846685, 0.2398539, 0.4144984");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.15907, 0.1964589, 0.2951362", \
                    "0.1732839, 0.2108829, 0.3096654", \
                    "0.2232764, 0.2612828, 0.3607773");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07086852, 0.1459636, 0.400272", \
                    "0.07076241, 0.1457393, 0.3998878", \
                    "0.07229744, 0.1460157, 0.3993989");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05182728, 0.0884827, 0.2048269", \
                    "0.05174897, 0.08834961, 0.2047351", \
                    "0.05249077, 0.08869543, 0.2047049");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.00921626, 0.01514519, 0.03425265", \
                    "0.00894585, 0.01493261, 0.03412327", \
                    "0.008182753, 0.0141856, 0.03360078");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01895116, 0.01329586, -0.005988269", \
                    "0.01870762, 0.01309652, -0.006161234", \
                    "0.01816083, 0.01260271, -0.006508142");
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
    cell ("dicelo_hd__c2w_1") {
        area : 10.0096;
        cell_footprint : "dicelo_c2w";
        cell_leakage_power : 1.103949;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.369632;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.373043;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.9494827;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.372811;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.369767;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.1889572;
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
            capacitance : 0.002078962;
            rise_capacitance : 0.002087207;
            fall_capacitance : 0.002070717;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001891925;
            rise_capacitance : 0.001924675;
            fall_capacitance : 0.001859175;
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
                    values ("0.2410088, 0.3021107, 0.4903686", \
                    "0.2566082, 0.3178371, 0.506243", \
                    "0.3176951, 0.3784328, 0.5677354");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.5114715, 0.563685, 0.7054534", \
                    "0.5253965, 0.5776349, 0.7191208", \
                    "0.5806903, 0.6333073, 0.7757389");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.175987, 0.2520554, 0.5078632", \
                    "0.1757725, 0.2518233, 0.5076356", \
                    "0.1758257, 0.2517493, 0.5073972");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1632385, 0.2032155, 0.3318067", \
                    "0.1630926, 0.2030511, 0.331588", \
                    "0.1630742, 0.2030381, 0.3315512");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0253183, 0.0319714, 0.05309722", \
                    "0.02522735, 0.03190793, 0.05307051", \
                    "0.02518841, 0.03181453, 0.05312794");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02878552, 0.02435017, 0.008104051", \
                    "0.02874668, 0.02432522, 0.008081192", \
                    "0.02879772, 0.02437654, 0.008195506");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2388713, 0.2999267, 0.4885352", \
                    "0.2542342, 0.3152175, 0.5036852", \
                    "0.3070067, 0.3678138, 0.5568324");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.5077293, 0.5600887, 0.702287", \
                    "0.5238711, 0.5762203, 0.7183401", \
                    "0.5749174, 0.6275027, 0.7702679");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1759365, 0.2520048, 0.5078157", \
                    "0.175694, 0.2517237, 0.5074929", \
                    "0.1758061, 0.2517306, 0.5073769");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1631316, 0.2031053, 0.3316629", \
                    "0.1630672, 0.2030276, 0.3315478", \
                    "0.1630731, 0.20304, 0.3315512");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02434166, 0.03099098, 0.05216846", \
                    "0.02417199, 0.03082258, 0.05200481", \
                    "0.02424433, 0.03087875, 0.0521506");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02882498, 0.02440016, 0.008203813", \
                    "0.02878304, 0.02435955, 0.008162804", \
                    "0.02892412, 0.02449515, 0.008328308");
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
