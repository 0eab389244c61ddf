/* netlist: build/af_xnx2_1/pex/af_xnx2_1.pex.spice */
library ("afslice__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("af_xnx2_1") {
        leakage_power () {
            value : 0.0007954018;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.1192596516;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0437768100;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0023128416;
            when : "A&B";
        }
        area : 16.2656000000;
        cell_footprint : "af_xnx2";
        cell_leakage_power : 0.0415361762;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0143952222;
            direction : "input";
            fall_capacitance : 0.0143952222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0106328333;
        }
        pin ("B") {
            capacitance : 0.0149400000;
            direction : "input";
            fall_capacitance : 0.0149400000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0127706667;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.0332277400;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1406625000, 0.1620696000, 0.2410363000", \
                           "0.1698140000, 0.1936523000, 0.2718812000", \
                           "0.5012104000, 0.5476703000, 0.6503888000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0421748300, 0.0668172500, 0.2058508000", \
                           "0.0992270400, 0.1229862000, 0.2558757000", \
                           "0.5817780000, 0.6919192000, 0.9788379000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1708138000, 0.1908568000, 0.2540900000", \
                           "0.2397782000, 0.2439893000, 0.2740387000", \
                           "1.2895020000, 1.3039490000, 1.2585660000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0573024800, 0.1141462000, 0.4089062000", \
                           "0.0619880800, 0.1171849000, 0.4081949000", \
                           "0.3565630000, 0.4461844000, 0.7293541000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0366610500, 0.0650976300, 0.1876103000", \
                           "0.0628481200, 0.0973117800, 0.2178120000", \
                           "0.0101490900, 0.1206437000, 0.4212388000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0619300700, 0.1142002000, 0.3581797000", \
                           "0.1238434000, 0.1718367000, 0.4088971000", \
                           "0.6946896000, 0.7894773000, 1.1121950000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0324575200, 0.0672266800, 0.2121765000", \
                           "0.0472854500, 0.0735391900, 0.2100977000", \
                           "0.1797942000, 0.2409641000, 0.4238750000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0588880100, 0.1298805000, 0.4715063000", \
                           "0.0594923400, 0.1299649000, 0.4715063000", \
                           "0.1269124000, 0.2364598000, 0.5649817000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1859779000, 0.2057585000, 0.2806172000", \
                           "0.2236295000, 0.2439979000, 0.3173513000", \
                           "0.6251959000, 0.6519079000, 0.7308795000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0670145400, 0.1151973000, 0.3513365000", \
                           "0.1207251000, 0.1705030000, 0.4096126000", \
                           "0.6521744000, 0.7814178000, 1.1406500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.2153819000, 0.2328234000, 0.2912246000", \
                           "0.2913713000, 0.2932502000, 0.3165737000", \
                           "1.3920860000, 1.3923540000, 1.3335110000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0588302200, 0.1299211000, 0.4715063000", \
                           "0.0592324800, 0.1298764000, 0.4715060000", \
                           "0.2628195000, 0.3390337000, 0.5816286000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0533590800, 0.0812699900, 0.2032247000", \
                           "0.0834423400, 0.1139780000, 0.2368202000", \
                           "0.0883534300, 0.1784999000, 0.4421075000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0561611000, 0.0881529300, 0.2374722000", \
                           "0.1152130000, 0.1452814000, 0.2909605000", \
                           "0.6380930000, 0.7005011000, 0.9302096000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0320236400, 0.0667140600, 0.2118065000", \
                           "0.0377594400, 0.0687972700, 0.2117924000", \
                           "0.1755832000, 0.2051943000, 0.3720911000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0552068500, 0.1160711000, 0.4087481000", \
                           "0.0573736500, 0.1167437000, 0.4087659000", \
                           "0.1331029000, 0.2351140000, 0.5557379000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
        pin ("XN") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            max_capacitance : 0.0332277400;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0249712800, 0.0441685600, 0.1305660000", \
                           "0.0845987600, 0.1045719000, 0.1866336000", \
                           "0.6123399000, 0.6695560000, 0.8504356000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0520921600, 0.0684427700, 0.1479983000", \
                           "0.0785369600, 0.0985901800, 0.1721724000", \
                           "0.0492253200, 0.0834860600, 0.1913675000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0327133500, 0.0573149600, 0.1749576000", \
                           "0.0511414600, 0.0688438000, 0.1754260000", \
                           "0.3655157000, 0.3633192000, 0.4608736000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1010758000, 0.1460745000, 0.3877721000", \
                           "0.1828397000, 0.2253665000, 0.4357400000", \
                           "0.8637475000, 0.9186058000, 1.1409280000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0291969700, 0.0499833200, 0.1438026000", \
                           "0.0744218200, 0.0983329200, 0.1893389000", \
                           "0.4174510000, 0.4820171000, 0.6869539000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1246112000, 0.2304045000, 0.7000421000", \
                           "0.1568404000, 0.2618264000, 0.7336101000", \
                           "0.5142419000, 0.7178801000, 1.2795670000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0253579100, 0.0511533800, 0.1706292000", \
                           "0.0469811400, 0.0635562200, 0.1710531000", \
                           "0.2666688000, 0.3143109000, 0.4471991000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1184649000, 0.2159737000, 0.6229767000", \
                           "0.1157467000, 0.2142959000, 0.6213248000", \
                           "0.2641321000, 0.3709094000, 0.6868106000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0271056200, 0.0484834600, 0.1416191000", \
                           "0.0847571500, 0.1061436000, 0.1964814000", \
                           "0.5755140000, 0.6326813000, 0.8166147000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0673951100, 0.0819082400, 0.1565087000", \
                           "0.0997757500, 0.1147748000, 0.1820573000", \
                           "0.1229959000, 0.1542408000, 0.2565065000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0323194300, 0.0568299600, 0.1727554000", \
                           "0.0474828100, 0.0646968500, 0.1735118000", \
                           "0.3662765000, 0.3519493000, 0.4240535000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1174347000, 0.1605748000, 0.3951644000", \
                           "0.2027348000, 0.2417369000, 0.4456545000", \
                           "0.9449692000, 0.9966120000, 1.2084920000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0291821700, 0.0494684300, 0.1371717000", \
                           "0.0739992300, 0.0965151100, 0.1787926000", \
                           "0.4672667000, 0.5116644000, 0.6721288000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1713336000, 0.2767814000, 0.7455560000", \
                           "0.2096247000, 0.3151374000, 0.7877408000", \
                           "0.6179576000, 0.7794488000, 1.3115960000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0298902800, 0.0562268800, 0.1750004000", \
                           "0.0569415500, 0.0739485300, 0.1765696000", \
                           "0.4515164000, 0.4853104000, 0.5891924000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1177054000, 0.2152222000, 0.6222839000", \
                           "0.1175266000, 0.2149131000, 0.6218905000", \
                           "0.1941592000, 0.2969026000, 0.6608651000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
