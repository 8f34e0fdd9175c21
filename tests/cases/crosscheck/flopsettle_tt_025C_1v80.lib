/* Copy of a flopsettle run output (flopsettle 0.1.0, run-20261219T221951Z), used as test input. */
/*
 * flopsettle_tt_025C_1v80
 * Written by flopsettle 0.1.0, run-20261219T221951Z.
 * Corner tt_025C_1v80: 1.8 V, 25.0 C.
 * Timing tables and pin capacitances come from flopsettle's own ngspice
 * runs of the cells below. The library-level attributes are copied from
 * sky130_fd_sc_hd__tt_025C_1v80.lib, except the operating conditions, nominal
 * values and voltage maps, which are those of the corner.
 */
library ("flopsettle_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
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
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 3, 48.4862);
      fanout_length( 4, 64.0974);
      fanout_length( 5, 86.2649);
      fanout_length( 6, 84.2649);
    }
    wire_load("Medium") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 3, 48.4862);
      fanout_length( 4, 64.0974);
      fanout_length( 5, 86.2649);
      fanout_length( 6, 84.2649);
    }
    wire_load("Large") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 3, 48.4862);
      fanout_length( 4, 64.0974);
      fanout_length( 5, 86.2649);
      fanout_length( 6, 84.2649);
    }
    wire_load("Huge") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 3, 48.4862);
      fanout_length( 4, 64.0974);
      fanout_length( 5, 86.2649);
      fanout_length( 6, 84.2649);
    }
    default_wire_load : "Small" ;
    default_wire_load_mode : top;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";

    cell ("fs_tg_dff_1") {
        area : 0.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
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
        pin ("CLK") {
            capacitance : 0.001330366667;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001330456667;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001330276667;
        }
        pin ("D") {
            capacitance : 0.001089541667;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001089578889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001089504444;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.03805541992, 0.1225585938, 0.1491088867", \
                        "0.01123046875, 0.07852172852, 0.09133911133", \
                        "0.04620361328, 0.1086425781, 0.1176147461");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.08712768555, 0.2933959961, 0.5620117187", \
                        "0.0153503418, 0.2184143066, 0.488861084", \
                        "0.000244140625, 0.2012939453, 0.4715576172");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02432250977, -0.09692382812, -0.1053466797", \
                        "-0.008758544922, -0.07138061523, -0.07705688477", \
                        "-0.04949951172, -0.1091918945, -0.1137695312");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04418945312, -0.2381896973, -0.471282959", \
                        "0.02255249023, -0.1735534668, -0.4269714355", \
                        "0.03610229492, -0.1584472656, -0.4153442383");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1723176, 0.1797892, 0.1971396, 0.2396036, 0.3480419, 0.6299656, 1.367677", \
                        "0.1769793, 0.1844516, 0.2018008, 0.2442654, 0.3527033, 0.6346271, 1.372339", \
                        "0.1876228, 0.1950956, 0.2124452, 0.2549088, 0.3633467, 0.6452704, 1.382982", \
                        "0.208371, 0.2158435, 0.2331932, 0.2756561, 0.3840927, 0.666017, 1.403729", \
                        "0.237308, 0.2447821, 0.2621317, 0.3045934, 0.4130286, 0.6949558, 1.43267", \
                        "0.2709931, 0.2784675, 0.2958154, 0.3382709, 0.4467041, 0.7286362, 1.466355", \
                        "0.2957731, 0.3032519, 0.3205955, 0.3630378, 0.4714697, 0.7534185, 1.49115");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.014811, 0.022722, 0.044168, 0.101648, 0.2542, 0.655143, 1.706315", \
                        "0.014804, 0.02272, 0.044171, 0.101649, 0.2542, 0.655143, 1.706315", \
                        "0.014802, 0.022717, 0.044171, 0.10165, 0.254199, 0.655143, 1.706315", \
                        "0.014804, 0.022717, 0.044171, 0.10165, 0.2542, 0.655143, 1.706315", \
                        "0.014809, 0.022723, 0.044176, 0.101652, 0.2542, 0.655143, 1.706316", \
                        "0.014822, 0.02273, 0.044175, 0.101652, 0.254201, 0.655143, 1.706315", \
                        "0.014864, 0.022764, 0.044191, 0.101655, 0.254204, 0.655143, 1.706315");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1555098, 0.1612331, 0.1722214, 0.1934667, 0.2416324, 0.3645844, 0.6864484", \
                        "0.1601384, 0.1658628, 0.176851, 0.1980958, 0.2462615, 0.3692135, 0.6910774", \
                        "0.1709609, 0.1766845, 0.1876725, 0.208917, 0.2570827, 0.3800346, 0.7018986", \
                        "0.1911736, 0.1968972, 0.2078854, 0.2291304, 0.2772959, 0.4002479, 0.7221119", \
                        "0.2183781, 0.2241011, 0.2350891, 0.2563338, 0.3044989, 0.427451, 0.749315", \
                        "0.2487654, 0.2544899, 0.2654775, 0.286722, 0.3348887, 0.4578409, 0.7797049", \
                        "0.2651216, 0.2708472, 0.2818351, 0.30308, 0.3512488, 0.4742015, 0.7960657");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.011127, 0.015201, 0.023962, 0.045475, 0.104428, 0.264877, 0.688183", \
                        "0.011142, 0.0152, 0.02397, 0.045475, 0.10443, 0.264877, 0.688184", \
                        "0.011146, 0.015191, 0.023971, 0.045475, 0.10443, 0.264878, 0.688184", \
                        "0.011131, 0.015201, 0.023965, 0.045475, 0.104428, 0.264877, 0.688183", \
                        "0.011145, 0.01519, 0.023968, 0.045471, 0.104429, 0.264878, 0.688184", \
                        "0.011139, 0.015204, 0.023966, 0.045476, 0.104431, 0.264878, 0.688183", \
                        "0.011141, 0.01521, 0.023966, 0.045476, 0.104432, 0.264878, 0.688183");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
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
        pin ("CLK") {
            capacitance : 0.001330366111;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001330447778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001330284444;
        }
        pin ("D") {
            capacitance : 0.001089506944;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001089498333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001089515556;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.03457641602, 0.1182556152, 0.1432495117", \
                        "0.009033203125, 0.07577514648, 0.08804321289", \
                        "0.04318237305, 0.105255127, 0.1142272949");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.08245849609, 0.2861633301, 0.5464477539", \
                        "0.01498413086, 0.2157592773, 0.4808044434", \
                        "0.004638671875, 0.2032165527, 0.4684448242");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02066040039, -0.08895874023, -0.09051513672", \
                        "-0.003265380859, -0.06378173828, -0.06634521484", \
                        "-0.04299926758, -0.1013183594, -0.1042480469");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04052734375, -0.231048584, -0.4580993652", \
                        "0.02410888672, -0.1687927246, -0.4158935547", \
                        "0.03280639648, -0.1578979492, -0.4082946777");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1680362, 0.1754569, 0.1925192, 0.2347902, 0.3432295, 0.6251535, 1.362867", \
                        "0.1727001, 0.1801215, 0.1971839, 0.2394551, 0.3478939, 0.6298178, 1.367531", \
                        "0.1834143, 0.1908341, 0.207897, 0.2501686, 0.3586068, 0.640531, 1.378245", \
                        "0.2039542, 0.2113746, 0.2284371, 0.2707076, 0.3791448, 0.6610696, 1.398784", \
                        "0.2321477, 0.2395698, 0.2566322, 0.298901, 0.4073365, 0.6892643, 1.426981", \
                        "0.2643959, 0.2718191, 0.2888813, 0.3311447, 0.4395776, 0.7215099, 1.459231", \
                        "0.2865177, 0.2939463, 0.3110055, 0.3532559, 0.4616871, 0.743636, 1.481369");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.014712, 0.022487, 0.043672, 0.101413, 0.254191, 0.655145, 1.706321", \
                        "0.014713, 0.022491, 0.043669, 0.101411, 0.254191, 0.655145, 1.706321", \
                        "0.014723, 0.022492, 0.043673, 0.101413, 0.254192, 0.655146, 1.706321", \
                        "0.014721, 0.022488, 0.043674, 0.101413, 0.254191, 0.655146, 1.706321", \
                        "0.014727, 0.022499, 0.043676, 0.101414, 0.254192, 0.655146, 1.706321", \
                        "0.014726, 0.0225, 0.043679, 0.101414, 0.254193, 0.655145, 1.706321", \
                        "0.014765, 0.022536, 0.043694, 0.101418, 0.254194, 0.655145, 1.706321");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1500891, 0.1555778, 0.1661039, 0.1871407, 0.2352669, 0.3582308, 0.6801098", \
                        "0.1547108, 0.1601967, 0.1707239, 0.1917601, 0.2398863, 0.3628502, 0.6847293", \
                        "0.1654846, 0.1709737, 0.1814997, 0.2025364, 0.2506626, 0.3736264, 0.6955055", \
                        "0.1852372, 0.1907267, 0.2012524, 0.2222892, 0.2704153, 0.3933792, 0.7152583", \
                        "0.2115285, 0.217018, 0.2275441, 0.2485813, 0.2967071, 0.419671, 0.7415502", \
                        "0.2403681, 0.2458567, 0.2563838, 0.2774212, 0.3255481, 0.4485122, 0.7703915", \
                        "0.2540028, 0.2594966, 0.2700228, 0.2910625, 0.339191, 0.4621557, 0.7840353");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.010799, 0.014501, 0.023219, 0.045148, 0.104363, 0.264885, 0.688203", \
                        "0.010784, 0.014501, 0.023218, 0.045144, 0.104363, 0.264886, 0.688203", \
                        "0.010785, 0.014494, 0.023212, 0.045147, 0.104362, 0.264885, 0.688203", \
                        "0.010787, 0.014493, 0.023211, 0.045147, 0.104361, 0.264885, 0.688203", \
                        "0.010801, 0.014502, 0.02322, 0.045147, 0.104363, 0.264886, 0.688203", \
                        "0.0108, 0.014503, 0.023221, 0.045148, 0.104364, 0.264885, 0.688202", \
                        "0.01081, 0.014509, 0.023222, 0.045153, 0.104365, 0.264886, 0.688203");
                }
            }
        }
    }
}
