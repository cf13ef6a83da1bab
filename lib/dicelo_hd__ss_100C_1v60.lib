/* dicelo_hd__ss_100C_1v60: written by dicelo.char.liberty from ngspice runs of dicelo.char.charlib. */
library ("dicelo_hd__ss_100C_1v60") {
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
            value : 1.370379;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.139621;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.379032;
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
            capacitance : 0.001888608;
            rise_capacitance : 0.001888606;
            fall_capacitance : 0.001888609;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002103039;
            rise_capacitance : 0.002193491;
            fall_capacitance : 0.002012586;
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
                    values ("0.1384067, 0.1951235, 0.3697223", \
                    "0.153061, 0.2097355, 0.3844637", \
                    "0.2078876, 0.2643713, 0.4395481");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1726204, 0.2170093, 0.3237324", \
                    "0.1878203, 0.2322714, 0.3390368", \
                    "0.2512204, 0.2956939, 0.4027753");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07097715, 0.1440441, 0.3961135", \
                    "0.07100421, 0.1440573, 0.3961123", \
                    "0.07223529, 0.1444953, 0.3961365");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05971672, 0.09671478, 0.2105128", \
                    "0.05973371, 0.09670863, 0.2105017", \
                    "0.06017537, 0.09705447, 0.2105779");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009228495, 0.01517804, 0.03449757", \
                    "0.009098147, 0.01504385, 0.03438134", \
                    "0.0087766, 0.01468372, 0.03408455");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0127228, 0.007204183, -0.01184453", \
                    "0.01250723, 0.006997049, -0.01204492", \
                    "0.0121697, 0.006639435, -0.01235122");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.15281, 0.2100023, 0.3850779", \
                    "0.1685975, 0.225818, 0.4011565", \
                    "0.2170727, 0.2739539, 0.4496773");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07094569, 0.1439819, 0.3961049", \
                    "0.07095348, 0.1439834, 0.3961043", \
                    "0.07165558, 0.1442572, 0.3961183");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.008854396, 0.01486658, 0.03424438", \
                    "0.008736368, 0.0147521, 0.03416324", \
                    "0.008351493, 0.01431435, 0.033777");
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
        cell_leakage_power : 1.307917;
        leakage_power () {
            when : "!A&!B&!RESET_B&!Y";
            value : 1.366537;
        }
        leakage_power () {
            when : "!A&!B&RESET_B&!Y";
            value : 1.366573;
        }
        leakage_power () {
            when : "!A&B&!RESET_B&!Y";
            value : 1.370439;
        }
        leakage_power () {
            when : "!A&B&RESET_B&!Y";
            value : 1.37237;
        }
        leakage_power () {
            when : "!A&B&RESET_B&Y";
            value : 1.307553;
        }
        leakage_power () {
            when : "A&!B&!RESET_B&!Y";
            value : 1.371026;
        }
        leakage_power () {
            when : "A&!B&RESET_B&!Y";
            value : 1.372323;
        }
        leakage_power () {
            when : "A&!B&RESET_B&Y";
            value : 1.727732;
        }
        leakage_power () {
            when : "A&B&!RESET_B&!Y";
            value : 1.377632;
        }
        leakage_power () {
            when : "A&B&RESET_B&Y";
            value : 0.4469811;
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
            capacitance : 0.003794737;
            rise_capacitance : 0.00384346;
            fall_capacitance : 0.003746013;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004034176;
            rise_capacitance : 0.004090508;
            fall_capacitance : 0.003977844;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.001998993;
            rise_capacitance : 0.001999242;
            fall_capacitance : 0.001998745;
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
                    values ("0.2442499, 0.3154192, 0.5015407", \
                    "0.258825, 0.3299005, 0.515996", \
                    "0.3136472, 0.3843583, 0.570224");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3027765, 0.3630899, 0.4947902", \
                    "0.3145203, 0.374817, 0.5064712", \
                    "0.3617789, 0.4219044, 0.5536108");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09873333, 0.1686273, 0.4080307", \
                    "0.09858215, 0.1684484, 0.4078107", \
                    "0.09855517, 0.1684622, 0.4075771");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08323805, 0.1268421, 0.2435046", \
                    "0.08317074, 0.1267368, 0.2433413", \
                    "0.0831845, 0.1268351, 0.2433385");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01058436, 0.01652741, 0.0359513", \
                    "0.01053446, 0.0164781, 0.03591696", \
                    "0.01022542, 0.01613571, 0.0355661");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01871443, 0.01315009, -0.005841289", \
                    "0.01854757, 0.01298795, -0.005996177", \
                    "0.01815551, 0.01257408, -0.006401463");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.250494, 0.3214903, 0.5070568", \
                    "0.2648083, 0.3356792, 0.5211467", \
                    "0.313697, 0.3842106, 0.5696819");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3095978, 0.3699133, 0.5012468", \
                    "0.3246976, 0.3850927, 0.5164483", \
                    "0.3670289, 0.4272696, 0.5588012");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09828604, 0.1683875, 0.4079662", \
                    "0.09810083, 0.1681387, 0.4075898", \
                    "0.09823713, 0.1683476, 0.4075345");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08360961, 0.1273116, 0.2439517", \
                    "0.08355507, 0.1272069, 0.2437871", \
                    "0.08360141, 0.1273377, 0.2437863");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009624402, 0.01556351, 0.03493044", \
                    "0.009425608, 0.01536559, 0.03475028", \
                    "0.00910972, 0.01500842, 0.03439684");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01964025, 0.01405016, -0.005040517", \
                    "0.01951379, 0.01393496, -0.005141196", \
                    "0.019154, 0.01355314, -0.005499035");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2481203, 0.3189626, 0.5048762", \
                    "0.264176, 0.3350219, 0.5210491", \
                    "0.3089199, 0.3795624, 0.5655923");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.09785819, 0.1679756, 0.4073941", \
                    "0.09784885, 0.1679611, 0.4073539", \
                    "0.09795156, 0.16811, 0.4073695");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.3153117, 0.3634605, 0.4834083", \
                    "0.3305773, 0.378784, 0.498556", \
                    "0.3941044, 0.4422032, 0.5618678");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07591825, 0.1182663, 0.2339079", \
                    "0.07590888, 0.1182306, 0.2338727", \
                    "0.07589897, 0.1182747, 0.2338318");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01147757, 0.01742291, 0.03687365", \
                    "0.0113915, 0.01733795, 0.03680409", \
                    "0.01120016, 0.01712153, 0.03658567");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02349739, 0.01804277, -0.0008274909", \
                    "0.02329131, 0.0178437, -0.001016071", \
                    "0.02299668, 0.01753202, -0.00131502");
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
        cell_leakage_power : 1.168998;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.366543;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.372535;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 1.11429;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.372303;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.534596;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.2537185;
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
            capacitance : 0.003933489;
            rise_capacitance : 0.003958602;
            fall_capacitance : 0.003908376;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003724685;
            rise_capacitance : 0.003759601;
            fall_capacitance : 0.003689768;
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
                    values ("0.1827579, 0.2459842, 0.4239293", \
                    "0.1980557, 0.2612316, 0.4393973", \
                    "0.2551948, 0.3178255, 0.4962995");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2728875, 0.330541, 0.4564145", \
                    "0.2826389, 0.340249, 0.4660691", \
                    "0.3294143, 0.3867449, 0.5127131");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08060154, 0.1504532, 0.3966616", \
                    "0.08049003, 0.1503113, 0.3965108", \
                    "0.0811301, 0.1506293, 0.3962892");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07863589, 0.1210119, 0.2367618", \
                    "0.07852211, 0.1208449, 0.2365159", \
                    "0.07863979, 0.1210598, 0.2364909");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009324668, 0.01535765, 0.03471104", \
                    "0.009231963, 0.01526833, 0.03466351", \
                    "0.008800454, 0.01476372, 0.03421906");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01782283, 0.01230072, -0.006754756", \
                    "0.01752896, 0.0120142, -0.007029098", \
                    "0.01707242, 0.01151964, -0.007490509");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1793419, 0.2425642, 0.4210223", \
                    "0.1946834, 0.2577917, 0.4361771", \
                    "0.2437756, 0.3066287, 0.4852281");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.268123, 0.3262282, 0.4526294", \
                    "0.2824924, 0.3406305, 0.4670352", \
                    "0.3262569, 0.3842511, 0.5107719");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.08056354, 0.1503724, 0.396556", \
                    "0.08041668, 0.1501617, 0.3962587", \
                    "0.08120906, 0.1505742, 0.3962223");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07941995, 0.1216316, 0.2366997", \
                    "0.07938855, 0.1215766, 0.2366181", \
                    "0.07947327, 0.1217314, 0.2366576");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.008168428, 0.01420586, 0.03363206", \
                    "0.007985495, 0.01402271, 0.03346662", \
                    "0.007683396, 0.01367108, 0.0331447");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01772079, 0.01221091, -0.006758115", \
                    "0.0175757, 0.0120706, -0.006892757", \
                    "0.01730871, 0.01178037, -0.007168307");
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
        cell_leakage_power : 1.567568;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.367519;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.374821;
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
            value : 2.459341;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.3695647;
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
            capacitance : 0.004051193;
            rise_capacitance : 0.004109215;
            fall_capacitance : 0.003993171;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003880043;
            rise_capacitance : 0.003897491;
            fall_capacitance : 0.003862595;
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
                    values ("0.1227982, 0.1770898, 0.3491278", \
                    "0.138777, 0.1934695, 0.3661412", \
                    "0.1868951, 0.2420539, 0.4165359");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1544117, 0.1913445, 0.2895023", \
                    "0.1688932, 0.2060955, 0.3043549", \
                    "0.2188204, 0.2565491, 0.3555937");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07136305, 0.14628, 0.4001654", \
                    "0.0712686, 0.1461294, 0.3999598", \
                    "0.07285133, 0.1464433, 0.3996695");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05070615, 0.08726121, 0.2035189", \
                    "0.05062747, 0.08710902, 0.2034163", \
                    "0.05147103, 0.08749092, 0.2034049");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009728184, 0.01563767, 0.03472467", \
                    "0.009482976, 0.01544719, 0.03461855", \
                    "0.008781585, 0.01477592, 0.03418367");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.01812472, 0.01244321, -0.006867015", \
                    "0.01780571, 0.01217837, -0.007104353", \
                    "0.01716069, 0.0115949, -0.007532817");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1213616, 0.1756514, 0.3477321", \
                    "0.1375087, 0.1923009, 0.3650448", \
                    "0.1852183, 0.240479, 0.4151249");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1545237, 0.1912984, 0.2893183", \
                    "0.1691967, 0.2062413, 0.3043574", \
                    "0.2199081, 0.257526, 0.3564165");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.07144298, 0.146388, 0.400344", \
                    "0.07132544, 0.1461984, 0.4000648", \
                    "0.07278513, 0.1465005, 0.3997388");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.05075863, 0.08737148, 0.2035693", \
                    "0.05067553, 0.08721236, 0.2034677", \
                    "0.05155571, 0.08759576, 0.2034588");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.009493715, 0.01540253, 0.03449123", \
                    "0.009236324, 0.01521237, 0.03438983", \
                    "0.008527434, 0.01453221, 0.03395644");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.0183046, 0.01258317, -0.006765952", \
                    "0.01803851, 0.01237188, -0.006950849", \
                    "0.01746673, 0.01187382, -0.007293609");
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
        cell_leakage_power : 1.103975;
        leakage_power () {
            when : "!A&!B&!Y";
            value : 1.369661;
        }
        leakage_power () {
            when : "!A&B&!Y";
            value : 1.373084;
        }
        leakage_power () {
            when : "!A&B&Y";
            value : 0.9494995;
        }
        leakage_power () {
            when : "A&!B&!Y";
            value : 1.372829;
        }
        leakage_power () {
            when : "A&!B&Y";
            value : 1.369799;
        }
        leakage_power () {
            when : "A&B&Y";
            value : 0.1889773;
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
            capacitance : 0.002138366;
            rise_capacitance : 0.002146663;
            fall_capacitance : 0.002130068;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001955305;
            rise_capacitance : 0.001986342;
            fall_capacitance : 0.001924268;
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
                    values ("0.2239765, 0.2849403, 0.4728852", \
                    "0.2394241, 0.3004679, 0.4885303", \
                    "0.3007816, 0.3612822, 0.55009");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.4814481, 0.5336066, 0.6744528", \
                    "0.4951318, 0.5473032, 0.6878775", \
                    "0.5504374, 0.6029486, 0.7445108");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1652825, 0.2414702, 0.497514", \
                    "0.1650679, 0.2412348, 0.4972902", \
                    "0.1651409, 0.2411549, 0.4970292");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.150549, 0.1906302, 0.3193649", \
                    "0.1504041, 0.1904636, 0.3191446", \
                    "0.1503872, 0.1904521, 0.3191044");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02317933, 0.02982267, 0.05093986", \
                    "0.02307389, 0.02973905, 0.05088973", \
                    "0.02307615, 0.02968067, 0.05096226");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02714189, 0.02270747, 0.006434237", \
                    "0.02708906, 0.02266739, 0.006396209", \
                    "0.02713688, 0.02271039, 0.006501721");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.2215506, 0.2823978, 0.4705705", \
                    "0.2368611, 0.2976066, 0.4856119", \
                    "0.2897431, 0.3502932, 0.5387583");
                }
                cell_fall ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.4771801, 0.529396, 0.6705874", \
                    "0.4932436, 0.5454418, 0.6865607", \
                    "0.5444429, 0.5968615, 0.7386419");
                }
                rise_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1652377, 0.2414224, 0.497469", \
                    "0.164988, 0.2411308, 0.4971455", \
                    "0.1651316, 0.2411392, 0.4970127");
                }
                fall_transition ("dicelo_delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.1504381, 0.1905161, 0.3192184", \
                    "0.1503782, 0.1904384, 0.3190953", \
                    "0.1503852, 0.1904555, 0.3191092");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02215037, 0.02878037, 0.04993283", \
                    "0.02197685, 0.02860555, 0.04976088", \
                    "0.02207891, 0.02868883, 0.04992233");
                }
                fall_power ("dicelo_power_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.005, 0.02");
                    values ("0.02725111, 0.02281857, 0.006580095", \
                    "0.02720547, 0.02277345, 0.006534541", \
                    "0.02735028, 0.02291031, 0.006701261");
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
