/* Copy of a flopsettle run output (flopsettle 0.1.0, run-20261220T014631Z), used as test input. */
/*
 * flopsettle_tt_025C_1v80
 * Written by flopsettle 0.1.0, run-20261220T014631Z.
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
            capacitance : 0.001330253889;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001330442778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001330065;
        }
        pin ("D") {
            capacitance : 0.001089466111;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001089485;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001089447222;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.04437255859, 0.1363830566, 0.1736450195", \
                        "0.01168823242, 0.08767700195, 0.1113891602", \
                        "0.04144287109, 0.1127624512, 0.1324462891");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.09967041016, 0.3111572266, 0.5941467285", \
                        "0.02294921875, 0.2313232422, 0.5146789551", \
                        "0.002166748047, 0.2088012695, 0.491607666");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02825927734, -0.1090087891, -0.1273193359", \
                        "-0.007659912109, -0.07925415039, -0.09591674805", \
                        "-0.04327392578, -0.1119384766, -0.1273193359");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.05133056641, -0.2510986328, -0.4955444336", \
                        "0.01852416992, -0.1831665039, -0.4483032227", \
                        "0.03747558594, -0.1635742187, -0.4318237305");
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
                    values("0.1930774, 0.2001325, 0.2171694, 0.2596035, 0.3680291, 0.6499864, 1.387723", \
                        "0.19776, 0.2048151, 0.2218522, 0.2642868, 0.372712, 0.6546695, 1.392406", \
                        "0.2084233, 0.2154783, 0.2325152, 0.2749492, 0.3833745, 0.6653318, 1.403069", \
                        "0.2299912, 0.2370464, 0.2540832, 0.2965164, 0.404941, 0.6868986, 1.424636", \
                        "0.2608531, 0.2679094, 0.2849465, 0.3273784, 0.4358019, 0.7177615, 1.455501", \
                        "0.2975617, 0.3046178, 0.3216537, 0.3640821, 0.4725034, 0.7544667, 1.49221", \
                        "0.3271472, 0.3342055, 0.3512389, 0.3936576, 0.5020771, 0.7840523, 1.521805");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.019574, 0.027484, 0.049018, 0.106594, 0.259031, 0.659955, 1.711123", \
                        "0.019575, 0.027483, 0.049019, 0.106594, 0.259032, 0.659955, 1.711123", \
                        "0.019573, 0.027484, 0.049016, 0.106594, 0.259032, 0.659955, 1.711123", \
                        "0.019569, 0.027485, 0.049015, 0.106593, 0.259032, 0.659955, 1.711123", \
                        "0.019576, 0.027492, 0.049018, 0.106594, 0.259032, 0.659956, 1.711123", \
                        "0.019585, 0.027494, 0.049021, 0.106595, 0.259033, 0.659956, 1.711123", \
                        "0.019618, 0.027518, 0.049034, 0.106599, 0.259036, 0.659957, 1.711123");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1747263, 0.1798866, 0.1906168, 0.212127, 0.2605891, 0.3835852, 0.705449", \
                        "0.1793813, 0.1845422, 0.1952726, 0.2167831, 0.2652453, 0.3882413, 0.7101051", \
                        "0.1902636, 0.1954241, 0.2061551, 0.2276654, 0.2761275, 0.3991236, 0.7209874", \
                        "0.2115785, 0.2167376, 0.2274686, 0.2489782, 0.29744, 0.4204361, 0.7422999", \
                        "0.2409656, 0.2461266, 0.2568572, 0.278367, 0.3268287, 0.4498247, 0.7716885", \
                        "0.2748403, 0.2800015, 0.2907321, 0.312242, 0.3607046, 0.4837007, 0.8055646", \
                        "0.2970365, 0.3021984, 0.3129301, 0.3344403, 0.3829043, 0.5059011, 0.827765");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.013985, 0.017897, 0.026798, 0.048338, 0.106821, 0.266876, 0.690131", \
                        "0.013982, 0.017899, 0.026801, 0.048336, 0.106822, 0.266875, 0.690131", \
                        "0.013972, 0.017895, 0.026799, 0.048336, 0.106822, 0.266876, 0.690131", \
                        "0.013983, 0.017893, 0.026795, 0.048337, 0.106822, 0.266876, 0.69013", \
                        "0.01398, 0.017898, 0.0268, 0.048335, 0.106822, 0.266876, 0.69013", \
                        "0.013983, 0.017899, 0.0268, 0.048335, 0.106822, 0.266876, 0.690131", \
                        "0.013984, 0.017904, 0.026803, 0.048337, 0.106825, 0.266876, 0.690131");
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
            capacitance : 0.002035963611;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002035937222;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00203599;
        }
        pin ("D") {
            capacitance : 0.001828131944;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001828172778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001828091111;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0710144043, 0.1811523438, 0.2520141602", \
                        "-0.0003967285156, 0.0973815918, 0.1526794434", \
                        "-0.006988525391, 0.08483886719, 0.1337280273");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1131286621, 0.334777832, 0.6661071777", \
                        "0.007293701172, 0.2239990234, 0.5509338379", \
                        "-0.06301879883, 0.1522216797, 0.4745788574");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.03164672852, -0.1264038086, -0.1651306152", \
                        "0.02429199219, -0.06442260742, -0.1019592285", \
                        "0.0251159668, -0.06149291992, -0.09912109375");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.03576660156, -0.2403869629, -0.506072998", \
                        "0.06539916992, -0.1428833008, -0.4290771484", \
                        "0.1279296875, -0.07879638672, -0.3680114746");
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
                    values("0.2718017, 0.279018, 0.296148, 0.3385134, 0.4472366, 0.7294533, 1.467298", \
                        "0.2765539, 0.28377, 0.3009, 0.3432657, 0.4519888, 0.7342056, 1.47205", \
                        "0.2875851, 0.2948011, 0.3119313, 0.3542971, 0.4630201, 0.745237, 1.483082", \
                        "0.3128353, 0.3200523, 0.3371826, 0.3795473, 0.4882704, 0.7704879, 1.508333", \
                        "0.3584572, 0.3656748, 0.3828055, 0.425169, 0.5338899, 0.8161088, 1.553957", \
                        "0.4211035, 0.4283261, 0.4454601, 0.4878198, 0.5965367, 0.878763, 1.616619", \
                        "0.493922, 0.501157, 0.5182975, 0.5606468, 0.6693572, 0.9515998, 1.689474");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.025546, 0.03312, 0.053801, 0.110834, 0.263331, 0.664094, 1.715195", \
                        "0.025545, 0.033123, 0.053801, 0.110835, 0.263331, 0.664094, 1.715194", \
                        "0.025545, 0.033124, 0.053802, 0.110835, 0.263332, 0.664094, 1.715195", \
                        "0.02555, 0.033125, 0.053807, 0.110837, 0.263331, 0.664094, 1.715194", \
                        "0.025556, 0.033126, 0.053808, 0.110837, 0.263332, 0.664094, 1.715196", \
                        "0.025601, 0.033169, 0.05383, 0.110846, 0.263335, 0.664095, 1.715196", \
                        "0.025703, 0.033258, 0.053888, 0.110865, 0.263341, 0.664096, 1.715195");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.2869769, 0.2922708, 0.303364, 0.3259446, 0.3755652, 0.4988537, 0.8207308", \
                        "0.2916825, 0.2969759, 0.3080689, 0.3306495, 0.3802702, 0.5035587, 0.8254358", \
                        "0.3025332, 0.3078291, 0.3189216, 0.3415019, 0.3911226, 0.5144111, 0.8362883", \
                        "0.3272892, 0.3325855, 0.3436781, 0.3662583, 0.4158789, 0.5391675, 0.8610449", \
                        "0.3715777, 0.3768724, 0.3879662, 0.4105472, 0.4601677, 0.5834561, 0.905334", \
                        "0.4315856, 0.4368819, 0.4479768, 0.4705585, 0.5201794, 0.6434686, 0.9653471", \
                        "0.4991839, 0.5044834, 0.5155799, 0.5381641, 0.5877874, 0.7110767, 1.032956");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.018249, 0.021933, 0.030715, 0.052441, 0.110255, 0.269124, 0.692103", \
                        "0.018249, 0.021936, 0.030711, 0.052439, 0.110255, 0.269125, 0.692103", \
                        "0.018243, 0.021934, 0.030713, 0.052441, 0.110255, 0.269124, 0.692104", \
                        "0.018244, 0.021934, 0.030713, 0.052441, 0.110255, 0.269124, 0.692103", \
                        "0.01825, 0.021933, 0.030717, 0.052442, 0.110255, 0.269125, 0.692103", \
                        "0.01825, 0.02193, 0.030721, 0.052443, 0.110257, 0.269125, 0.692103", \
                        "0.018259, 0.021949, 0.030725, 0.05245, 0.11026, 0.269125, 0.692104");
                }
            }
        }
    }
}
