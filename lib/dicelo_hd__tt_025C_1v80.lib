/* dicelo_hd__tt_025C_1v80: written by dicelo.char.liberty from ngspice runs of dicelo.char.charlib. */
library ("dicelo_hd__tt_025C_1v80") {
    comment : "characterised from dicelo_hd__c2bp_1: build/dicelo_hd__c2bp_1/pex/dicelo_hd__c2bp_1.spice sha256 073987fc145696b4, area from LEF cells/c2bp/dicelo_hd__c2bp_1.lef: 3220 nm x 2720 nm; dicelo_hd__c2r_1: build/dicelo_hd__c2r_1/pex/dicelo_hd__c2r_1.spice sha256 ab8052ce3d2848e3, area from LEF cells/c2r/dicelo_hd__c2r_1.lef: 4600 nm x 2720 nm; dicelo_hd__c2s_1: build/dicelo_hd__c2s_1/pex/dicelo_hd__c2s_1.spice sha256 68f1051f2996f053, area from LEF cells/c2s/dicelo_hd__c2s_1.lef: 3680 nm x 2720 nm; dicelo_hd__c2v_1: build/dicelo_hd__c2v_1/pex/dicelo_hd__c2v_1.spice sha256 b4c1c3e68a8fcd28, area from LEF cells/c2v/dicelo_hd__c2v_1.lef: 3680 nm x 2720 nm; dicelo_hd__c2w_1: build/dicelo_hd__c2w_1/pex/dicelo_hd__c2w_1.spice sha256 a84ab6ca7a4aabe8, area from LEF cells/c2w/dicelo_hd__c2w_1.lef: 3680 nm x 2720 nm";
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
        cell_leakage_power : 0.1411962;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846404;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1847586;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847755;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.1217064;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.03009999;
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
            capacitance : 0.001930496;
            rise_capacitance : 0.001930493;
            fall_capacitance : 0.0019305;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002138729;
            rise_capacitance : 0.002232538;
            fall_capacitance : 0.00204492;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state; the statetable below gives it
               (see dicelo/char/liberty.py). */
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
                    values ("0.0901581, 0.1315925, 0.2612173", \
                    "0.1035722, 0.1448482, 0.2746599", \
                    "0.1428314, 0.1845115, 0.3145289");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1131821, 0.142922, 0.2136808", \
                    "0.1275087, 0.1572682, 0.2280725", \
                    "0.1888271, 0.2188815, 0.2901325");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05043824, 0.1059059, 0.2962867", \
                    "0.05049553, 0.1059327, 0.2962873", \
                    "0.05306366, 0.107372, 0.2963872");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03953957, 0.06407477, 0.1370003", \
                    "0.03958028, 0.06409778, 0.1370006", \
                    "0.04122301, 0.06510079, 0.1373466");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01136712, 0.0189354, 0.04343943", \
                    "0.0111294, 0.0186655, 0.04321542", \
                    "0.01075931, 0.01821887, 0.0428245");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01600626, 0.009003814, -0.01512093", \
                    "0.01557932, 0.008580652, -0.01552858", \
                    "0.01524511, 0.008215136, -0.01581251");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09909077, 0.1409008, 0.270969", \
                    "0.1120753, 0.153763, 0.2840675", \
                    "0.1485372, 0.1902989, 0.3207164");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05042117, 0.1058767, 0.2962844", \
                    "0.05043919, 0.1058901, 0.2962848", \
                    "0.05239229, 0.1068258, 0.2963345");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01092271, 0.01857545, 0.04317173", \
                    "0.0107002, 0.01832542, 0.04297421", \
                    "0.01019655, 0.01771494, 0.04240218");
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
        cell_leakage_power : 0.1695837;
        leakage_power () {
            when : "!A&!B&!RESET_B&!Y";
            value : 0.1846427;
        }
        leakage_power () {
            when : "!A&!B&RESET_B&!Y";
            value : 0.1846487;
        }
        leakage_power () {
            when : "!A&B&!RESET_B&!Y";
            value : 0.1846605;
        }
        leakage_power () {
            when : "!A&B&RESET_B&!Y";
            value : 0.1848155;
        }
        leakage_power () {
            when : "!A&B&RESET_B&Y";
            value : 0.1399465;
        }
        leakage_power () {
            when : "A&!B&!RESET_B&!Y";
            value : 0.1846653;
        }
        leakage_power () {
            when : "A&!B&RESET_B&!Y";
            value : 0.1847891;
        }
        leakage_power () {
            when : "A&!B&RESET_B&Y";
            value : 0.2257197;
        }
        leakage_power () {
            when : "A&B&!RESET_B&!Y";
            value : 0.1848061;
        }
        leakage_power () {
            when : "A&B&RESET_B&Y";
            value : 0.03714301;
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
            capacitance : 0.003873756;
            rise_capacitance : 0.00392554;
            fall_capacitance : 0.003821972;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004109583;
            rise_capacitance : 0.004171586;
            fall_capacitance : 0.004047581;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.002050533;
            rise_capacitance : 0.002050629;
            fall_capacitance : 0.002050436;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state; the statetable below gives it
               (see dicelo/char/liberty.py). */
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
                    values ("0.1527665, 0.2013494, 0.335883", \
                    "0.1661498, 0.2146189, 0.3490782", \
                    "0.2150832, 0.2634246, 0.3977359");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2023834, 0.2430807, 0.3319194", \
                    "0.2119216, 0.2525949, 0.3413981", \
                    "0.2599317, 0.3004342, 0.3893164");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06535703, 0.1180991, 0.301313", \
                    "0.065244, 0.1179552, 0.3011094", \
                    "0.06674227, 0.1187314, 0.3011791");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05576109, 0.08567071, 0.1619935", \
                    "0.05570323, 0.08558767, 0.1618616", \
                    "0.05580882, 0.08578238, 0.1619373");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01305059, 0.02058426, 0.0452064", \
                    "0.01290538, 0.02043301, 0.04507154", \
                    "0.01242315, 0.01986449, 0.04446241");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02366617, 0.01659825, -0.007458628", \
                    "0.02315698, 0.01609405, -0.007952188", \
                    "0.02259243, 0.01547947, -0.008553518");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1561244, 0.2046237, 0.3387591", \
                    "0.1685929, 0.2169931, 0.3510708", \
                    "0.2099294, 0.2583797, 0.3925864");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2063805, 0.24708, 0.335684", \
                    "0.2184252, 0.259202, 0.3478708", \
                    "0.2593394, 0.2999632, 0.3888031");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0652009, 0.1179827, 0.3012421", \
                    "0.06512756, 0.117877, 0.3010262", \
                    "0.06714701, 0.1188872, 0.3012185");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05596558, 0.08601645, 0.162322", \
                    "0.05594493, 0.08597242, 0.162246", \
                    "0.05611415, 0.08620487, 0.1623005");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01177057, 0.01929984, 0.04385197", \
                    "0.0114598, 0.01898175, 0.04355256", \
                    "0.01096943, 0.01841195, 0.04297959");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02472465, 0.01762013, -0.006565648", \
                    "0.02436823, 0.01727733, -0.006887172", \
                    "0.02376185, 0.01662352, -0.007498289");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.155494, 0.2039635, 0.3384862", \
                    "0.1685854, 0.2170291, 0.3516066", \
                    "0.1999707, 0.2484516, 0.3830513");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.06509367, 0.1178389, 0.3009897", \
                    "0.06509016, 0.1178379, 0.3009621", \
                    "0.06620145, 0.1183953, 0.3010733");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.215742, 0.2484485, 0.3239129", \
                    "0.2303949, 0.2631284, 0.3384825", \
                    "0.292665, 0.3252538, 0.4004177");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05013018, 0.0785645, 0.1534457", \
                    "0.05012835, 0.07854795, 0.1534237", \
                    "0.05015744, 0.07866115, 0.1534325");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01418801, 0.02172492, 0.04639243", \
                    "0.01402969, 0.02156239, 0.0462437", \
                    "0.01371912, 0.02120828, 0.04587603");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02974838, 0.02283574, -0.001041662", \
                    "0.02938947, 0.02248329, -0.001378701", \
                    "0.02903776, 0.02208265, -0.001766836");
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
        cell_leakage_power : 0.1481481;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846491;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.184816;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.1172214;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1847894;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2029949;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.01441784;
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
            capacitance : 0.004012066;
            rise_capacitance : 0.004039447;
            fall_capacitance : 0.003984684;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003800261;
            rise_capacitance : 0.003841453;
            fall_capacitance : 0.003759069;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state; the statetable below gives it
               (see dicelo/char/liberty.py). */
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
                    values ("0.1173751, 0.161998, 0.2929757", \
                    "0.1313298, 0.1757574, 0.3068962", \
                    "0.1778687, 0.2225276, 0.353847");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1818298, 0.2208215, 0.3055841", \
                    "0.1897815, 0.2286669, 0.3133662", \
                    "0.2386469, 0.2773498, 0.3622603");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05503996, 0.1081643, 0.2955988", \
                    "0.05495005, 0.1080574, 0.2954513", \
                    "0.05868033, 0.1097263, 0.2955149");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0527228, 0.08169534, 0.1569952", \
                    "0.0526222, 0.08156597, 0.1567935", \
                    "0.05294864, 0.08194775, 0.1568907");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01148934, 0.01915677, 0.04371429", \
                    "0.01128295, 0.01892456, 0.04354466", \
                    "0.01060776, 0.01812063, 0.04278663");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02244693, 0.01543322, -0.008704575", \
                    "0.02175065, 0.01473604, -0.009385793", \
                    "0.02120261, 0.0141228, -0.009934289");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1155916, 0.160185, 0.2914888", \
                    "0.1283232, 0.1727607, 0.3040563", \
                    "0.1663991, 0.211437, 0.3429115");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1777848, 0.217104, 0.3022414", \
                    "0.1897502, 0.2290786, 0.3142455", \
                    "0.2325451, 0.2718036, 0.3571338");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05497413, 0.1080778, 0.2955114", \
                    "0.05492526, 0.1079959, 0.2953398", \
                    "0.05825889, 0.1097426, 0.2955142");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05315878, 0.08217273, 0.1569859", \
                    "0.05315613, 0.08216672, 0.1569638", \
                    "0.05347317, 0.082501, 0.1570934");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009969858, 0.01764154, 0.04228452", \
                    "0.009678851, 0.01732823, 0.04199824", \
                    "0.009256846, 0.01680081, 0.0414879");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02223872, 0.01523964, -0.0087886", \
                    "0.02192075, 0.01492249, -0.009097865", \
                    "0.02153867, 0.01449687, -0.009493934");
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
        cell_leakage_power : 0.1940184;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.1846516;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1849118;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.2975099;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 0.1849119;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 0.2975102;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.0146152;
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
            capacitance : 0.004123701;
            rise_capacitance : 0.004185;
            fall_capacitance : 0.004062402;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003950254;
            rise_capacitance : 0.003970216;
            fall_capacitance : 0.003930292;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state; the statetable below gives it
               (see dicelo/char/liberty.py). */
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
                    values ("0.08207244, 0.122403, 0.2503562", \
                    "0.09541965, 0.1359397, 0.264821", \
                    "0.1263289, 0.1670436, 0.2973274");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1048029, 0.1296955, 0.1947554", \
                    "0.1182937, 0.143402, 0.2085978", \
                    "0.1628284, 0.1893359, 0.2556769");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0519691, 0.1086673, 0.2998653", \
                    "0.05193502, 0.1085563, 0.2997138", \
                    "0.053128, 0.1092035, 0.2996523");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03374059, 0.05757686, 0.1319224", \
                    "0.03372109, 0.05748523, 0.1318432", \
                    "0.03648448, 0.05962208, 0.132527");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0120108, 0.01956275, 0.04377099", \
                    "0.01147368, 0.0190753, 0.04349303", \
                    "0.01054807, 0.01813825, 0.04281317");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02316116, 0.01596194, -0.00848027", \
                    "0.02239556, 0.01526781, -0.009116742", \
                    "0.02139919, 0.01435418, -0.009800413");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08126174, 0.1216186, 0.2496026", \
                    "0.09460941, 0.1352156, 0.2641906", \
                    "0.1252347, 0.165819, 0.2961984");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1049384, 0.1297325, 0.1947099", \
                    "0.1186898, 0.1436987, 0.2088022", \
                    "0.1640309, 0.1904688, 0.2567029");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05202048, 0.1087321, 0.2999633", \
                    "0.05197997, 0.108604, 0.2997704", \
                    "0.05293741, 0.1090427, 0.2997091");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03378408, 0.05765933, 0.1319645", \
                    "0.03376589, 0.05756579, 0.1318933", \
                    "0.03649091, 0.05964808, 0.1325531");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.011742, 0.01929943, 0.04351179", \
                    "0.01116616, 0.0187855, 0.04321954", \
                    "0.01022493, 0.0178231, 0.0425173");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02335607, 0.01610768, -0.00838271", \
                    "0.02268649, 0.01551148, -0.008924084", \
                    "0.02179659, 0.01472455, -0.009475648");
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
            value : 0.1848036;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 0.1849265;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.09972016;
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
            value : 0.008113835;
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
            capacitance : 0.002175331;
            rise_capacitance : 0.002181976;
            fall_capacitance : 0.002168685;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001989385;
            rise_capacitance : 0.002022596;
            fall_capacitance : 0.001956174;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            /* No function: the output holds state; the statetable below gives it
               (see dicelo/char/liberty.py). */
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
                    values ("0.1452837, 0.1894561, 0.3269017", \
                    "0.1595384, 0.2036073, 0.3412761", \
                    "0.2119723, 0.2553321, 0.3932023");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3979609, 0.4390424, 0.5460088", \
                    "0.4108389, 0.452008, 0.5588078", \
                    "0.4693035, 0.510898, 0.6196894");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1196005, 0.1768706, 0.3692293", \
                    "0.1194469, 0.1766888, 0.3690315", \
                    "0.1204911, 0.1769693, 0.3689509");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1119198, 0.1388376, 0.2238068", \
                    "0.1118068, 0.1387209, 0.2236662", \
                    "0.1118037, 0.1387229, 0.2236683");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02870687, 0.03715449, 0.06394541", \
                    "0.02852584, 0.03696833, 0.06384725", \
                    "0.02902128, 0.03734707, 0.06436087");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03993111, 0.03481111, 0.01553876", \
                    "0.03977452, 0.03467586, 0.01541328", \
                    "0.04024003, 0.03512237, 0.01600979");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.143952, 0.1879985, 0.3255549", \
                    "0.1568679, 0.2007966, 0.3383379", \
                    "0.2003084, 0.2438318, 0.3816399");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3935227, 0.4347074, 0.5421671", \
                    "0.4084785, 0.449696, 0.5571594", \
                    "0.461185, 0.5027089, 0.6114656");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1195456, 0.1768146, 0.3691821", \
                    "0.1194279, 0.1766564, 0.3689775", \
                    "0.1203744, 0.1769859, 0.3689561");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1118157, 0.1387349, 0.2236872", \
                    "0.1118013, 0.1387159, 0.2236578", \
                    "0.1118038, 0.138724, 0.2236666");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0273386, 0.03576113, 0.0625894", \
                    "0.02712243, 0.0355311, 0.06238759", \
                    "0.02762379, 0.03597141, 0.06294871");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.03992113, 0.03480917, 0.01559805", \
                    "0.03990104, 0.03479127, 0.01558154", \
                    "0.04045923, 0.0353341, 0.01621158");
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
