/* dicelo_hd__tt_025C_1v80: written by dicelo.liberty from ngspice runs of dicelo.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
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
    cell ("dicelo_hd__c2bp_1") {
        area : 8.7584;
        cell_footprint : "dicelo_c2bp";
        cell_leakage_power : 0.1411963;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846404;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1847588;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847757;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.1217064;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.03009995;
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
            capacitance : 0.0018387;
            rise_capacitance : 0.001838715;
            fall_capacitance : 0.001838685;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002590199;
            rise_capacitance : 0.002596331;
            fall_capacitance : 0.002584066;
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
                    values ("0.09537296, 0.1360158, 0.2650446", \
                    "0.108808, 0.1494064, 0.2787185", \
                    "0.1479586, 0.1889346, 0.3186496");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1092363, 0.13371, 0.1984136", \
                    "0.1237622, 0.1482685, 0.2130066", \
                    "0.1855909, 0.210435, 0.2755439");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05817469, 0.1139157, 0.3043852", \
                    "0.05825344, 0.1139403, 0.3043866", \
                    "0.06045019, 0.1151326, 0.3044744");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03708587, 0.05976843, 0.1331532", \
                    "0.03711396, 0.05977384, 0.1331505", \
                    "0.03870809, 0.06064772, 0.1334083");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01270375, 0.02018609, 0.04458045", \
                    "0.01246045, 0.0199369, 0.04439866", \
                    "0.0120542, 0.01949429, 0.04405601");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01540842, 0.008304729, -0.01589415", \
                    "0.01500336, 0.007913458, -0.01627243", \
                    "0.01473734, 0.007667123, -0.01642295");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1072338, 0.1480751, 0.2761746", \
                    "0.1198498, 0.1605981, 0.2893476", \
                    "0.1547703, 0.1957774, 0.3255751");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0581422, 0.1138947, 0.3043877", \
                    "0.05817868, 0.1139136, 0.3043866", \
                    "0.05960843, 0.1146369, 0.304445");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01232791, 0.01985446, 0.0440465", \
                    "0.01198726, 0.01949429, 0.04382872", \
                    "0.0110855, 0.01855363, 0.04312007");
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
        cell_leakage_power : 0.1695836;
        leakage_power () {
            when : "!A&!B&!RESET_B&!Y";
            value : 0.1846429;
        }
        leakage_power () {
            when : "!A&!B&RESET_B&!Y";
            value : 0.1846491;
        }
        leakage_power () {
            when : "!A&B&!RESET_B&!Y";
            value : 0.18466;
        }
        leakage_power () {
            when : "!A&B&RESET_B&!Y";
            value : 0.1848158;
        }
        leakage_power () {
            when : "!A&B&RESET_B&Y";
            value : 0.1399465;
        }
        leakage_power () {
            when : "A&!B&!RESET_B&!Y";
            value : 0.1846648;
        }
        leakage_power () {
            when : "A&!B&RESET_B&!Y";
            value : 0.1847894;
        }
        leakage_power () {
            when : "A&!B&RESET_B&Y";
            value : 0.2257197;
        }
        leakage_power () {
            when : "A&B&!RESET_B&!Y";
            value : 0.184805;
        }
        leakage_power () {
            when : "A&B&RESET_B&Y";
            value : 0.03714298;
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
            capacitance : 0.004114089;
            rise_capacitance : 0.004143985;
            fall_capacitance : 0.004084192;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004136166;
            rise_capacitance : 0.004200437;
            fall_capacitance : 0.004071896;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.002032255;
            rise_capacitance : 0.002032488;
            fall_capacitance : 0.002032022;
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
                    values ("0.1487464, 0.1972627, 0.3314619", \
                    "0.1618642, 0.2102423, 0.3444439", \
                    "0.2096984, 0.2579643, 0.3921526");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1951886, 0.2351809, 0.3222791", \
                    "0.2040109, 0.2439491, 0.3310094", \
                    "0.2521208, 0.2918592, 0.3791004");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06443817, 0.1172518, 0.3008953", \
                    "0.06432641, 0.1171071, 0.3006958", \
                    "0.06642257, 0.118136, 0.3007765");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05501834, 0.08461962, 0.1606484", \
                    "0.05493502, 0.08450148, 0.1604669", \
                    "0.05515423, 0.08480631, 0.1605392");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01244959, 0.02002507, 0.04461985", \
                    "0.01225899, 0.01982511, 0.04445306", \
                    "0.01165551, 0.01911535, 0.04373004");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0234152, 0.01636578, -0.007782949", \
                    "0.02281675, 0.0157731, -0.008357396", \
                    "0.02221748, 0.01511077, -0.008966954");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1486504, 0.1971296, 0.3315671", \
                    "0.161209, 0.2095811, 0.3439012", \
                    "0.2024576, 0.2509296, 0.3852685");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1909478, 0.2309053, 0.318158", \
                    "0.2039327, 0.2439135, 0.3311781", \
                    "0.2455975, 0.2854396, 0.3728112");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06438218, 0.1171571, 0.3007631", \
                    "0.06430601, 0.117049, 0.3005483", \
                    "0.06666426, 0.1181581, 0.3007642");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05492281, 0.08443157, 0.1603316", \
                    "0.05489257, 0.08438331, 0.160242", \
                    "0.05505841, 0.08461767, 0.1603307");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01127342, 0.01885215, 0.04351782", \
                    "0.01099053, 0.0185601, 0.04323195", \
                    "0.01061851, 0.01810567, 0.04274856");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02293145, 0.01590581, -0.008128405", \
                    "0.02264928, 0.0156301, -0.008391828", \
                    "0.02214261, 0.01507602, -0.00892641");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1507987, 0.1992457, 0.3341622", \
                    "0.1638795, 0.2123065, 0.3472088", \
                    "0.1959927, 0.244389, 0.3791291");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06424265, 0.1169936, 0.3004996", \
                    "0.06424764, 0.1169891, 0.3004798", \
                    "0.06508119, 0.1174282, 0.3005741");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.210049, 0.2423442, 0.3165375", \
                    "0.2251697, 0.2574644, 0.3316704", \
                    "0.2879064, 0.3200899, 0.394277");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.04305208, 0.06703413, 0.1399938", \
                    "0.04305241, 0.06703519, 0.1399911", \
                    "0.04309421, 0.06713258, 0.140048");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01379037, 0.02137799, 0.04618015", \
                    "0.01366289, 0.02124729, 0.04604821", \
                    "0.01347195, 0.02101299, 0.04576557");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0290236, 0.02216885, -0.001544783", \
                    "0.02872598, 0.02187002, -0.001841226", \
                    "0.02844358, 0.0215413, -0.002187069");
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
        cell_leakage_power : 0.1481482;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846491;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1848161;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.1172215;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847896;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2029949;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01441787;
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
            capacitance : 0.003973571;
            rise_capacitance : 0.003973338;
            fall_capacitance : 0.003973803;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003652148;
            rise_capacitance : 0.003709991;
            fall_capacitance : 0.003594305;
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
                    values ("0.1183865, 0.1630582, 0.2939502", \
                    "0.1324805, 0.1769528, 0.3080633", \
                    "0.179083, 0.2237304, 0.3551099");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1832389, 0.2229201, 0.3082036", \
                    "0.1914641, 0.2310537, 0.3162997", \
                    "0.2404125, 0.2798147, 0.3653075");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05559008, 0.1087279, 0.2961564", \
                    "0.05548832, 0.1086222, 0.2960064", \
                    "0.05916761, 0.1102644, 0.2960675");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05450819, 0.08364486, 0.1585442", \
                    "0.05441147, 0.08352654, 0.1583478", \
                    "0.05476543, 0.08394032, 0.1584374");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0118115, 0.01948707, 0.04401572", \
                    "0.01163182, 0.0192811, 0.04388529", \
                    "0.01093889, 0.01845561, 0.04312736");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02266135, 0.01563451, -0.008551693", \
                    "0.02199627, 0.01497189, -0.009193841", \
                    "0.02145696, 0.01436788, -0.009716583");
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
                    "0.1297364, 0.1742467, 0.3056922", \
                    "0.1680842, 0.213085, 0.3446836");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1791535, 0.2179883, 0.3029565", \
                    "0.1911628, 0.2300051, 0.3150035", \
                    "0.2340189, 0.2727819, 0.3579392");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05550928, 0.1086314, 0.2960588", \
                    "0.05546165, 0.1085492, 0.2958894", \
                    "0.05867478, 0.110215, 0.296056");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05329917, 0.08207347, 0.1573839", \
                    "0.05329327, 0.08207199, 0.1573671", \
                    "0.0536013, 0.08239977, 0.1574948");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01117495, 0.01886028, 0.04352646", \
                    "0.01087598, 0.01854012, 0.04323295", \
                    "0.01046229, 0.01802158, 0.04272968");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0215093, 0.01452526, -0.009484817", \
                    "0.02119355, 0.01420984, -0.009792566", \
                    "0.02081597, 0.0137874, -0.01018633");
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
        cell_leakage_power : 0.1940186;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846516;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1849119;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.2975101;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.184912;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2975104;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01461545;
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
            capacitance : 0.003923662;
            rise_capacitance : 0.003973798;
            fall_capacitance : 0.003873527;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004132037;
            rise_capacitance : 0.004168068;
            fall_capacitance : 0.004096006;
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
                    values ("0.08028888, 0.120271, 0.2478361", \
                    "0.09360565, 0.1339038, 0.2624647", \
                    "0.1242301, 0.1646748, 0.2947821");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1057018, 0.1308696, 0.1962812", \
                    "0.1193403, 0.1447063, 0.2102386", \
                    "0.1640749, 0.1907617, 0.2573936");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05158864, 0.1083557, 0.2997383", \
                    "0.05156291, 0.1082098, 0.2994532", \
                    "0.05259147, 0.1086737, 0.2993588");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03457332, 0.05847891, 0.1328848", \
                    "0.03452249, 0.05838576, 0.1328122", \
                    "0.03725776, 0.06045476, 0.1334544");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01169944, 0.01919071, 0.04331944", \
                    "0.01111537, 0.01868107, 0.04302993", \
                    "0.01004917, 0.01762129, 0.04224935");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02359885, 0.01641242, -0.008012168", \
                    "0.02303667, 0.01592393, -0.008446825", \
                    "0.02230483, 0.01528107, -0.008852267");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08084681, 0.1212296, 0.2493316", \
                    "0.094198, 0.1347861, 0.2638174", \
                    "0.1245392, 0.1652395, 0.2956207");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1079208, 0.1331308, 0.198564", \
                    "0.1212354, 0.1465956, 0.2121495", \
                    "0.1662506, 0.1929113, 0.2595106");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0516169, 0.1084186, 0.2998633", \
                    "0.05156365, 0.1082483, 0.2995378", \
                    "0.05276746, 0.108896, 0.2994008");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03456857, 0.0584669, 0.1328721", \
                    "0.03453654, 0.0583945, 0.1328094", \
                    "0.03735983, 0.06049109, 0.1334432");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01147393, 0.01905291, 0.04329101", \
                    "0.01088199, 0.018509, 0.04295219", \
                    "0.009788063, 0.01738141, 0.04206142");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02400909, 0.01683448, -0.007583528", \
                    "0.02341366, 0.01629777, -0.008064937", \
                    "0.02265027, 0.01561404, -0.008523671");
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
        cell_leakage_power : 0.1413263;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1848038;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1849264;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.09972036;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1849;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.1854934;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.008113735;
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
            capacitance : 0.002115942;
            rise_capacitance : 0.002122557;
            fall_capacitance : 0.002109327;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001926136;
            rise_capacitance : 0.001961107;
            fall_capacitance : 0.001891165;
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
                    values ("0.156364, 0.2006644, 0.3383564", \
                    "0.1706711, 0.2149102, 0.3528633", \
                    "0.2234953, 0.2670277, 0.4052986");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.4229653, 0.4641035, 0.5719408", \
                    "0.4360932, 0.4773279, 0.5849582", \
                    "0.4942485, 0.5359549, 0.6455458");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1271784, 0.1843621, 0.3765732", \
                    "0.1270276, 0.184187, 0.376382", \
                    "0.1278014, 0.1843987, 0.3763129");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1214133, 0.1482871, 0.2332091", \
                    "0.1213059, 0.1481735, 0.2330781", \
                    "0.1213007, 0.148177, 0.2330771");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03135895, 0.03982505, 0.06663804", \
                    "0.03118579, 0.03965581, 0.06656479", \
                    "0.03160811, 0.0399636, 0.0670367");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.04240094, 0.03727571, 0.01805009", \
                    "0.04226929, 0.03716717, 0.01794832", \
                    "0.04271117, 0.03759895, 0.01853281");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1551862, 0.199407, 0.3372957", \
                    "0.168127, 0.2122489, 0.3501487", \
                    "0.2118404, 0.2555434, 0.3937723");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.4189484, 0.460289, 0.5687052", \
                    "0.4339852, 0.4753472, 0.5837696", \
                    "0.4863403, 0.5280364, 0.6377248");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1271142, 0.1843084, 0.3765261", \
                    "0.1270052, 0.1841608, 0.3763316", \
                    "0.1277615, 0.1844049, 0.376314");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.121315, 0.1481884, 0.2330971", \
                    "0.1213006, 0.1481685, 0.2330695", \
                    "0.121301, 0.148176, 0.2330757");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03005401, 0.03850685, 0.06537793", \
                    "0.02983822, 0.03828008, 0.06518333", \
                    "0.03028596, 0.03866656, 0.06570682");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0423046, 0.03720017, 0.01805656", \
                    "0.04229215, 0.03718991, 0.01804893", \
                    "0.04282473, 0.03771239, 0.01865732");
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
