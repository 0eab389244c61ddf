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
            value : 0.0003139837;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0574308180;
            when : "!A&B";
        }
        leakage_power () {
            value : -0.0102850596;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0251702388;
            when : "A&B";
        }
        area : 13.7632000000;
        cell_footprint : "af_xnx2";
        cell_leakage_power : 0.0181574952;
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
            capacitance : 0.0099989444;
            direction : "input";
            fall_capacitance : 0.0099989444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0083716111;
        }
        pin ("B") {
            capacitance : 0.0104097222;
            direction : "input";
            fall_capacitance : 0.0104097222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0096356667;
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
                    values("0.1297584000, 0.1544123000, 0.2535330000", \
                           "0.1630596000, 0.1893426000, 0.2864623000", \
                           "0.4968581000, 0.5388550000, 0.6499269000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0413958200, 0.0711664100, 0.2294925000", \
                           "0.0972959000, 0.1259994000, 0.2798933000", \
                           "0.5351847000, 0.6732720000, 1.0013840000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1608717000, 0.1902808000, 0.3023413000", \
                           "0.2359639000, 0.2472827000, 0.3229350000", \
                           "1.2890490000, 1.3054760000, 1.2825470000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0547516000, 0.1155050000, 0.4338979000", \
                           "0.0581107300, 0.1176575000, 0.4335695000", \
                           "0.4055868000, 0.4713789000, 0.7464015000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0457905800, 0.0897591100, 0.2788176000", \
                           "0.0738255400, 0.1212923000, 0.3094329000", \
                           "0.0560577600, 0.2015240000, 0.5892271000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0518977900, 0.1047176000, 0.3474680000", \
                           "0.1116935000, 0.1599330000, 0.3983514000", \
                           "0.5976259000, 0.7095207000, 1.0646860000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0400368300, 0.0945178800, 0.3204602000", \
                           "0.0533379900, 0.0967484800, 0.3193203000", \
                           "0.1984364000, 0.2897607000, 0.5411991000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0478912500, 0.1177218000, 0.4592001000", \
                           "0.0502520700, 0.1179422000, 0.4592001000", \
                           "0.1258016000, 0.2498004000, 0.5816330000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1558109000, 0.1788427000, 0.2744444000", \
                           "0.1954937000, 0.2191072000, 0.3116577000", \
                           "0.5494323000, 0.5773535000, 0.6673523000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0547445600, 0.1029933000, 0.3400875000", \
                           "0.1097122000, 0.1595466000, 0.3986939000", \
                           "0.5735087000, 0.7308310000, 1.1200010000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1851986000, 0.2130534000, 0.3218353000", \
                           "0.2670727000, 0.2776974000, 0.3498116000", \
                           "1.3232700000, 1.3321150000, 1.3100880000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0486527900, 0.1180600000, 0.4592006000", \
                           "0.0495455600, 0.1177042000, 0.4592000000", \
                           "0.3230594000, 0.3624733000, 0.5833741000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0595497100, 0.1027016000, 0.2910089000", \
                           "0.0878622100, 0.1335888000, 0.3231373000", \
                           "0.1164991000, 0.2397629000, 0.5813351000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0461590300, 0.0813768200, 0.2477086000", \
                           "0.1034084000, 0.1368764000, 0.3007141000", \
                           "0.5453454000, 0.6242099000, 0.8990736000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0395502600, 0.0940722600, 0.3201675000", \
                           "0.0443374300, 0.0951942400, 0.3201759000", \
                           "0.1682763000, 0.2475289000, 0.4770903000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0486753200, 0.1140326000, 0.4338963000", \
                           "0.0532991000, 0.1157496000, 0.4339050000", \
                           "0.1399875000, 0.2623847000, 0.6124569000");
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
                    values("0.0228687000, 0.0478192200, 0.1575402000", \
                           "0.0791837300, 0.1063000000, 0.2138851000", \
                           "0.5208850000, 0.6042486000, 0.8459245000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0683586400, 0.0915215800, 0.2234791000", \
                           "0.0979491600, 0.1230447000, 0.2436971000", \
                           "0.1078220000, 0.1555075000, 0.3037040000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0304323700, 0.0638595500, 0.2215529000", \
                           "0.0499652000, 0.0738299000, 0.2220112000", \
                           "0.4303930000, 0.4036780000, 0.4978622000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1353539000, 0.2227838000, 0.6924087000", \
                           "0.2189589000, 0.3000964000, 0.7258364000", \
                           "0.9423277000, 1.0384950000, 1.4641350000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0301458600, 0.0580425200, 0.1841335000", \
                           "0.0712939800, 0.1039007000, 0.2282904000", \
                           "0.3303810000, 0.4244246000, 0.7003856000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1083529000, 0.2302044000, 0.7792559000", \
                           "0.1440371000, 0.2661775000, 0.8194855000", \
                           "0.4948184000, 0.7457824000, 1.3909300000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0253713800, 0.0604262600, 0.2234306000", \
                           "0.0464453400, 0.0704539600, 0.2236038000", \
                           "0.2713868000, 0.3310141000, 0.4973590000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1137810000, 0.2394274000, 0.7750514000", \
                           "0.1124897000, 0.2384151000, 0.7742057000", \
                           "0.2769496000, 0.4136914000, 0.8269526000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0263609400, 0.0541246300, 0.1765110000", \
                           "0.0803361600, 0.1095589000, 0.2316044000", \
                           "0.4918305000, 0.5759907000, 0.8289648000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0813296700, 0.1027051000, 0.2293662000", \
                           "0.1119501000, 0.1339179000, 0.2498482000", \
                           "0.1648519000, 0.2082312000, 0.3483884000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0287891000, 0.0624701300, 0.2236018000", \
                           "0.0455310000, 0.0689717400, 0.2237776000", \
                           "0.4310278000, 0.3943420000, 0.4656678000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1475425000, 0.2334957000, 0.6976287000", \
                           "0.2311395000, 0.3104367000, 0.7308471000", \
                           "1.0013170000, 1.0939460000, 1.5102470000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0288944500, 0.0543150200, 0.1659853000", \
                           "0.0694610800, 0.0987088700, 0.2070994000", \
                           "0.3430846000, 0.4117947000, 0.6443382000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1352294000, 0.2557635000, 0.8039272000", \
                           "0.1759366000, 0.2974100000, 0.8492726000", \
                           "0.5338307000, 0.7264653000, 1.3419970000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0283511500, 0.0628866800, 0.2214333000", \
                           "0.0534635800, 0.0779478800, 0.2223981000", \
                           "0.3928227000, 0.4375688000, 0.5888230000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1132589000, 0.2390810000, 0.7748061000", \
                           "0.1127459000, 0.2386537000, 0.7744257000", \
                           "0.2012660000, 0.3294134000, 0.8098787000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
