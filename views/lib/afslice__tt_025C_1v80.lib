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
            value : 0.0003141308;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0593938980;
            when : "!A&B";
        }
        leakage_power () {
            value : -0.0093193686;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0265229910;
            when : "A&B";
        }
        area : 13.7632000000;
        cell_footprint : "af_xnx2";
        cell_leakage_power : 0.0192279128;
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
            capacitance : 0.0100526667;
            direction : "input";
            fall_capacitance : 0.0100526667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0084379444;
        }
        pin ("B") {
            capacitance : 0.0104320556;
            direction : "input";
            fall_capacitance : 0.0104320556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0096802222;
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
                    values("0.1301543000, 0.1547764000, 0.2538639000", \
                           "0.1634423000, 0.1896745000, 0.2867785000", \
                           "0.4976229000, 0.5394391000, 0.6504231000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0416245100, 0.0713989600, 0.2297228000", \
                           "0.0975146900, 0.1262092000, 0.2801197000", \
                           "0.5363896000, 0.6739986000, 1.0016800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1613927000, 0.1907247000, 0.3027267000", \
                           "0.2362985000, 0.2475981000, 0.3233228000", \
                           "1.2897250000, 1.3059510000, 1.2829770000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0551383700, 0.1159143000, 0.4342906000", \
                           "0.0584608300, 0.1180271000, 0.4339643000", \
                           "0.4055006000, 0.4717232000, 0.7466182000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0461172500, 0.0900716100, 0.2791536000", \
                           "0.0742333700, 0.1215976000, 0.3097717000", \
                           "0.0572881000, 0.2023889000, 0.5898310000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0522742900, 0.1050930000, 0.3478481000", \
                           "0.1120358000, 0.1602871000, 0.3987224000", \
                           "0.5985188000, 0.7102316000, 1.0651200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0403819700, 0.0948594900, 0.3208626000", \
                           "0.0536183300, 0.0970554500, 0.3197292000", \
                           "0.1992442000, 0.2903869000, 0.5416903000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0483113700, 0.1181443000, 0.4596215000", \
                           "0.0506358900, 0.1183617000, 0.4596215000", \
                           "0.1266787000, 0.2503865000, 0.5819349000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1561927000, 0.1791946000, 0.2747715000", \
                           "0.1958509000, 0.2194400000, 0.3119791000", \
                           "0.5499848000, 0.5778220000, 0.6677708000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0550962000, 0.1033491000, 0.3404447000", \
                           "0.1100531000, 0.1598967000, 0.3990498000", \
                           "0.5748548000, 0.7316699000, 1.1203970000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1857057000, 0.2134816000, 0.3222147000", \
                           "0.2674005000, 0.2780084000, 0.3502046000", \
                           "1.3237620000, 1.3324850000, 1.3104390000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0490775700, 0.1184809000, 0.4596228000", \
                           "0.0499092200, 0.1181278000, 0.4596218000", \
                           "0.3226242000, 0.3627081000, 0.5836123000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0598616500, 0.1030075000, 0.2913407000", \
                           "0.0882047400, 0.1338953000, 0.3234726000", \
                           "0.1175007000, 0.2405122000, 0.5818568000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0464126000, 0.0816220200, 0.2479527000", \
                           "0.1036492000, 0.1371167000, 0.3009556000", \
                           "0.5459823000, 0.6247373000, 0.8994218000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0398985400, 0.0944173900, 0.3205719000", \
                           "0.0446406700, 0.0955258300, 0.3205806000", \
                           "0.1688130000, 0.2480633000, 0.4775192000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0490712300, 0.1144298000, 0.4342888000", \
                           "0.0536605400, 0.1161314000, 0.4342976000", \
                           "0.1408295000, 0.2629819000, 0.6127619000");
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
                    values("0.0228908000, 0.0478595700, 0.1576025000", \
                           "0.0792215800, 0.1063351000, 0.2139483000", \
                           "0.5210840000, 0.6044266000, 0.8460773000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0687802700, 0.0919302900, 0.2237251000", \
                           "0.0983581200, 0.1234719000, 0.2439887000", \
                           "0.1091491000, 0.1568778000, 0.3051966000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0304989600, 0.0639417600, 0.2216418000", \
                           "0.0500147700, 0.0738966100, 0.2221019000", \
                           "0.4304399000, 0.4038451000, 0.4979907000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1359812000, 0.2233544000, 0.6927284000", \
                           "0.2196115000, 0.3006793000, 0.7261974000", \
                           "0.9439895000, 1.0401510000, 1.4657020000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0301872500, 0.0580922900, 0.1841955000", \
                           "0.0713505900, 0.1039488000, 0.2283534000", \
                           "0.3305468000, 0.4245592000, 0.7004979000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1085451000, 0.2304164000, 0.7796234000", \
                           "0.1441912000, 0.2663671000, 0.8198651000", \
                           "0.4952019000, 0.7461243000, 1.3913860000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0254182000, 0.0604798600, 0.2234900000", \
                           "0.0464937500, 0.0705013700, 0.2236664000", \
                           "0.2716244000, 0.3312337000, 0.4974816000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1140664000, 0.2398468000, 0.7757662000", \
                           "0.1127663000, 0.2388405000, 0.7749301000", \
                           "0.2775148000, 0.4142459000, 0.8276578000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0263938400, 0.0541726400, 0.1765680000", \
                           "0.0803845000, 0.1096048000, 0.2316631000", \
                           "0.4920561000, 0.5761896000, 0.8290917000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0817487700, 0.1031213000, 0.2296335000", \
                           "0.1123572000, 0.1343340000, 0.2501517000", \
                           "0.1660294000, 0.2093935000, 0.3495699000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0288506800, 0.0625353500, 0.2236649000", \
                           "0.0455736300, 0.0690273200, 0.2238422000", \
                           "0.4310038000, 0.3943996000, 0.4657502000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1481564000, 0.2340723000, 0.6979644000", \
                           "0.2317386000, 0.3110079000, 0.7312148000", \
                           "1.0026910000, 1.0952930000, 1.5115100000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0289223800, 0.0543575200, 0.1660489000", \
                           "0.0694998800, 0.0987477900, 0.2071686000", \
                           "0.3432040000, 0.4119055000, 0.6444764000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1354108000, 0.2559621000, 0.8042809000", \
                           "0.1760911000, 0.2975914000, 0.8496256000", \
                           "0.5341019000, 0.7267018000, 1.3423470000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.0284116600, 0.0629590400, 0.2215191000", \
                           "0.0535241500, 0.0780151200, 0.2224902000", \
                           "0.3931729000, 0.4379298000, 0.5890417000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0062013820, 0.0332277400");
                    values("0.1135403000, 0.2394997000, 0.7755208000", \
                           "0.1130255000, 0.2390716000, 0.7751419000", \
                           "0.2016854000, 0.3298775000, 0.8105747000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
