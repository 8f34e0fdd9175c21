/* Copy of a flopsettle run output (flopsettle 0.1.0, run-20261220T114003Z) with fs_sync2_1 as its only cell, used as test input. */
/*
 * flopsettle_tt_025C_1v80
 * Written by flopsettle 0.1.0, run-20261220T114003Z.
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

    cell ("fs_sync2_1") {
        area : 0.0;
        ff ("IQ1","IQ1_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        ff ("IQ2","IQ2_N") {
            clocked_on : "CLK";
            next_state : "IQ1";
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
            capacitance : 0.002662111944;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002662457222;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002661766667;
        }
        pin ("D") {
            capacitance : 0.001090106944;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001090122778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001090091111;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.04556274414, 0.1379394531, 0.1758422852", \
                        "0.01187133789, 0.08795166016, 0.1119384766", \
                        "0.04153442383, 0.1128540039, 0.1325378418");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1003112793, 0.3117980957, 0.5947875977", \
                        "0.02331542969, 0.2317810059, 0.5152282715", \
                        "0.002532958984, 0.2092590332, 0.4920654297");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02807617187, -0.1086425781, -0.1264953613", \
                        "-0.007659912109, -0.07916259766, -0.09573364258", \
                        "-0.04327392578, -0.1118469238, -0.1272277832");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04904174805, -0.2477111816, -0.4886779785", \
                        "0.02017211914, -0.181060791, -0.4452819824", \
                        "0.03884887695, -0.1618347168, -0.4292602539");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ2";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1930766, 0.2001318, 0.2171687, 0.2596028, 0.3680283, 0.6499857, 1.387723", \
                        "0.1977594, 0.2048145, 0.2218516, 0.2642862, 0.3727114, 0.6546689, 1.392406", \
                        "0.2084231, 0.2154781, 0.232515, 0.274949, 0.3833743, 0.6653316, 1.403069", \
                        "0.2299914, 0.2370465, 0.2540834, 0.2965166, 0.4049412, 0.6868987, 1.424636", \
                        "0.2608528, 0.267909, 0.2849463, 0.3273789, 0.4358018, 0.7177616, 1.455501", \
                        "0.2975617, 0.3046178, 0.3216537, 0.3640823, 0.4725036, 0.7544668, 1.49221", \
                        "0.3271467, 0.3342046, 0.3512384, 0.3936579, 0.502077, 0.7840523, 1.521805");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.019574, 0.027485, 0.049017, 0.106594, 0.259032, 0.659955, 1.711123", \
                        "0.019574, 0.027484, 0.049019, 0.106595, 0.259031, 0.659955, 1.711123", \
                        "0.019573, 0.027484, 0.049016, 0.106594, 0.259032, 0.659955, 1.711123", \
                        "0.019568, 0.027484, 0.049015, 0.106593, 0.259032, 0.659956, 1.711123", \
                        "0.019583, 0.027491, 0.049023, 0.106596, 0.259032, 0.659955, 1.711123", \
                        "0.019586, 0.027494, 0.049022, 0.106595, 0.259032, 0.659956, 1.711123", \
                        "0.019621, 0.027515, 0.049036, 0.1066, 0.259035, 0.659956, 1.711123");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1747255, 0.1798858, 0.1906161, 0.2121262, 0.2605883, 0.3835844, 0.7054482", \
                        "0.1793807, 0.1845416, 0.195272, 0.2167825, 0.2652446, 0.3882407, 0.7101045", \
                        "0.1902632, 0.1954238, 0.2061547, 0.2276651, 0.2761272, 0.3991233, 0.7209871", \
                        "0.2115784, 0.2167374, 0.2274684, 0.248978, 0.2974399, 0.4204359, 0.7422998", \
                        "0.2409664, 0.2461264, 0.2568578, 0.278367, 0.3268285, 0.4498247, 0.7716885", \
                        "0.274842, 0.2800022, 0.2907328, 0.3122422, 0.3607047, 0.4837009, 0.8055648", \
                        "0.2970375, 0.3021997, 0.3129306, 0.3344405, 0.3829045, 0.5059013, 0.8277653");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.013985, 0.017897, 0.026797, 0.048338, 0.106822, 0.266876, 0.69013", \
                        "0.013983, 0.017899, 0.0268, 0.048337, 0.106821, 0.266876, 0.69013", \
                        "0.013973, 0.017895, 0.026799, 0.048336, 0.106823, 0.266876, 0.69013", \
                        "0.013983, 0.017893, 0.026795, 0.048337, 0.106822, 0.266876, 0.69013", \
                        "0.013977, 0.017887, 0.026792, 0.048334, 0.106822, 0.266875, 0.690131", \
                        "0.013987, 0.017898, 0.026796, 0.048337, 0.106822, 0.266876, 0.69013", \
                        "0.013993, 0.017905, 0.026802, 0.048338, 0.106823, 0.266876, 0.690131");
                }
            }
        }
    }
}
