/*
 * flopsettle_ss_n40C_1v60
 * Written by flopsettle 0.1.0, run-20261221T090825Z.
 * Corner ss_n40C_1v60: 1.6 V, -40.0 C.
 * Timing tables and pin capacitances come from flopsettle's own ngspice
 * runs of the cells below. The library-level attributes are copied from
 * sky130_fd_sc_hd__tt_025C_1v80.lib, except the operating conditions, nominal
 * values and voltage maps, which are those of the corner.
 */
library ("flopsettle_ss_n40C_1v60") {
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
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : -40.0;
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
    lu_table_template ("flopsettle_input_net_transition_10x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
    voltage_map("KAPWR", 1.6);
    voltage_map("LOWLVPWR", 1.6);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.6);
    voltage_map("VPWR", 1.6);
    voltage_map("VPWRIN", 1.6);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0;
    nom_temperature : -40.0;
    nom_voltage : 1.6;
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
            capacitance : 0.00120382125;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001203843125;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001203799375;
        }
        pin ("D") {
            capacitance : 0.000993378125;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00099335125;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.000993405;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.09268874703, 0.27951801, 0.5332263776", \
                        "-0.04126227125, 0.1373546774, 0.375978103", \
                        "-0.1679618977, 0.003604820167, 0.234668213");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2247071155, 0.5162548349, 1.085485231", \
                        "0.03344903169, 0.3235720544, 0.8895266515", \
                        "-0.1792452231, 0.1145019457, 0.6683794333");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04399416436, -0.2202856745, -0.4436712762", \
                        "0.05842034428, -0.1122666091, -0.3335247529", \
                        "0.1768950872, 0.01042413247, -0.2088190231");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.07251587856, -0.3613745558, -0.8480671534", \
                        "0.07423391776, -0.2145489851, -0.7401313771", \
                        "0.2609651462, -0.03531411461, -0.5666543203");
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
                cell_rise ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.3532911, 0.3657649, 0.3815999, 0.3972005, 0.4373523, 0.4768718, 0.5796437, 0.6819437, 1.216239, 2.614458", \
                        "0.3595217, 0.3719917, 0.3878279, 0.4034294, 0.4435808, 0.4830997, 0.5858713, 0.688171, 1.222466, 2.620685", \
                        "0.3733047, 0.3857788, 0.4016138, 0.417214, 0.457366, 0.4968852, 0.599657, 0.7019568, 1.236252, 2.634471", \
                        "0.4048898, 0.4173624, 0.4331973, 0.4487987, 0.4889501, 0.5284693, 0.6312405, 0.7335402, 1.267835, 2.666054", \
                        "0.4393645, 0.4518358, 0.4676708, 0.483273, 0.5234242, 0.5629432, 0.665714, 0.7680135, 1.302308, 2.700528", \
                        "0.4697824, 0.482252, 0.4980885, 0.5136903, 0.5538414, 0.5933601, 0.6961306, 0.7984297, 1.332724, 2.730944", \
                        "0.5307292, 0.5431999, 0.5590354, 0.574636, 0.6147868, 0.6543047, 0.7570749, 0.8593734, 1.393668, 2.791889", \
                        "0.5838292, 0.5963017, 0.6121366, 0.6277365, 0.6678873, 0.7074045, 0.8101749, 0.9124736, 1.446769, 2.844992", \
                        "0.6896556, 0.7021268, 0.7179614, 0.7335611, 0.7737107, 0.8132278, 0.9159969, 1.018295, 1.552591, 2.950817", \
                        "0.7818729, 0.7943437, 0.8101779, 0.8257772, 0.8659255, 0.9054421, 1.008211, 1.110508, 1.644805, 3.043033");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.032936, 0.048106, 0.068208, 0.088213, 0.140593, 0.193055, 0.330888, 0.4692, 1.195089, 3.098009", \
                        "0.032941, 0.048103, 0.068206, 0.088217, 0.140596, 0.193055, 0.330887, 0.469201, 1.195089, 3.098009", \
                        "0.032934, 0.048107, 0.068207, 0.088213, 0.140594, 0.193056, 0.330888, 0.4692, 1.195089, 3.098009", \
                        "0.032939, 0.048102, 0.068207, 0.088215, 0.140592, 0.193055, 0.330887, 0.4692, 1.195089, 3.098009", \
                        "0.032942, 0.048098, 0.068208, 0.088216, 0.140593, 0.193054, 0.330886, 0.469201, 1.195089, 3.098009", \
                        "0.032943, 0.048097, 0.068208, 0.088217, 0.140594, 0.193055, 0.330886, 0.469201, 1.195089, 3.098009", \
                        "0.03294, 0.048111, 0.068201, 0.088216, 0.140597, 0.193058, 0.330888, 0.469201, 1.195089, 3.09801", \
                        "0.032933, 0.048118, 0.068204, 0.088215, 0.140598, 0.19306, 0.330889, 0.469202, 1.195089, 3.098009", \
                        "0.032944, 0.048117, 0.068201, 0.088218, 0.1406, 0.19306, 0.33089, 0.469202, 1.195089, 3.098009", \
                        "0.032947, 0.048118, 0.068203, 0.088218, 0.140599, 0.19306, 0.330891, 0.469203, 1.195089, 3.098009");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.3078813, 0.3147689, 0.3223293, 0.3289911, 0.3439248, 0.3570758, 0.3885442, 0.4185327, 0.5728117, 0.9764214", \
                        "0.3139889, 0.3208745, 0.3284368, 0.3350953, 0.3500313, 0.3631812, 0.3946498, 0.4246383, 0.5789175, 0.9825271", \
                        "0.3279123, 0.3348008, 0.3423608, 0.349023, 0.3639562, 0.3771074, 0.4085757, 0.4385643, 0.5928433, 0.996453", \
                        "0.3605349, 0.3674241, 0.3749857, 0.3816442, 0.3965787, 0.4097294, 0.4411978, 0.4711862, 0.6254655, 1.029075", \
                        "0.3951882, 0.4020768, 0.4096389, 0.4162969, 0.4312317, 0.4443822, 0.4758505, 0.5058389, 0.6601182, 1.063728", \
                        "0.425597, 0.4324875, 0.4400475, 0.4467072, 0.461641, 0.4747918, 0.5062599, 0.5362483, 0.6905276, 1.094137", \
                        "0.48577, 0.4926528, 0.5002147, 0.506874, 0.5218104, 0.5349596, 0.5664281, 0.5964166, 0.7506956, 1.154305", \
                        "0.5380836, 0.544973, 0.5525319, 0.5591951, 0.5741266, 0.5872779, 0.6187455, 0.6487339, 0.8030128, 1.206623", \
                        "0.642463, 0.6493504, 0.6569123, 0.6635697, 0.6785036, 0.6916535, 0.7231219, 0.7531105, 0.9073896, 1.311", \
                        "0.7331916, 0.7400754, 0.7476362, 0.7542955, 0.7692292, 0.7823784, 0.8138471, 0.8438359, 0.9981149, 1.401725");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.019879, 0.025027, 0.031048, 0.036556, 0.050047, 0.063144, 0.098099, 0.134319, 0.331676, 0.856067", \
                        "0.019916, 0.025031, 0.031051, 0.036545, 0.050037, 0.063138, 0.098095, 0.134314, 0.331675, 0.856067", \
                        "0.019884, 0.025027, 0.031046, 0.036557, 0.050049, 0.063143, 0.098099, 0.134319, 0.331677, 0.856067", \
                        "0.019921, 0.025025, 0.031056, 0.036545, 0.050044, 0.063141, 0.098089, 0.134316, 0.331676, 0.856067", \
                        "0.01992, 0.025026, 0.031055, 0.036543, 0.050043, 0.06314, 0.098091, 0.134315, 0.331676, 0.856068", \
                        "0.019921, 0.025019, 0.031055, 0.036548, 0.050047, 0.063141, 0.098091, 0.134317, 0.331677, 0.856068", \
                        "0.019908, 0.02503, 0.031051, 0.036547, 0.050031, 0.063138, 0.098097, 0.134315, 0.331675, 0.856067", \
                        "0.019902, 0.025027, 0.031038, 0.036557, 0.050049, 0.063142, 0.098097, 0.134319, 0.331677, 0.856068", \
                        "0.019919, 0.025026, 0.031051, 0.036537, 0.050038, 0.063137, 0.098091, 0.134315, 0.331677, 0.856068", \
                        "0.019896, 0.025023, 0.031048, 0.036544, 0.050034, 0.063138, 0.098098, 0.134316, 0.331676, 0.856067");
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
            capacitance : 0.001909312813;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001909399375;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00190922625;
        }
        pin ("D") {
            capacitance : 0.001731410938;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001730758125;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00173206375;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1548380886, 0.3505129742, 0.6337875094", \
                        "-0.01767428357, 0.1785014229, 0.4517759581", \
                        "-0.1773667303, 0.01005973372, 0.2753072487");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2634805504, 0.5532255759, 1.14189334", \
                        "0.04991186018, 0.3367683172, 0.9209926614", \
                        "-0.2217673328, 0.07027854526, 0.6410151282");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.06113851598, -0.2482066982, -0.4976588142", \
                        "0.06983278507, -0.1149987513, -0.3594941122", \
                        "0.227097494, 0.04668591747, -0.1962049799");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04921372437, -0.3351505462, -0.8538684527", \
                        "0.1363728472, -0.1507148501, -0.6943669392", \
                        "0.4067058682, 0.1071784138, -0.439364586");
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
                cell_rise ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.4921317, 0.504623, 0.52036, 0.5357979, 0.5757374, 0.6153361, 0.7183776, 0.8208714, 1.355596, 2.754018", \
                        "0.4983536, 0.5108462, 0.5265826, 0.5420206, 0.5819605, 0.62156, 0.7246007, 0.8270947, 1.361819, 2.760241", \
                        "0.512591, 0.5250815, 0.540819, 0.5562579, 0.5961972, 0.6357961, 0.7388367, 0.8413305, 1.376055, 2.774477", \
                        "0.5453751, 0.5578676, 0.573604, 0.5890412, 0.6289807, 0.66858, 0.7716203, 0.8741142, 1.408839, 2.807263", \
                        "0.5835377, 0.5960303, 0.6117663, 0.6272053, 0.6671439, 0.7067424, 0.8097817, 0.9122758, 1.447002, 2.845428", \
                        "0.6206461, 0.6331387, 0.648875, 0.6643118, 0.7042502, 0.743849, 0.8468886, 0.9493824, 1.484109, 2.882536", \
                        "0.6964994, 0.7089915, 0.7247281, 0.7401652, 0.7801028, 0.8197001, 0.9227393, 1.025232, 1.55996, 2.958388", \
                        "0.7631436, 0.7756363, 0.791372, 0.8068105, 0.8467477, 0.886345, 0.9893822, 1.091875, 1.626603, 3.025034", \
                        "0.8966648, 0.9091579, 0.9248946, 0.9403322, 0.9802671, 1.019862, 1.122897, 1.225389, 1.760123, 3.158562", \
                        "1.012926, 1.025421, 1.041156, 1.056593, 1.096526, 1.136119, 1.239152, 1.341643, 1.87638, 3.274827");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.041799, 0.056459, 0.075956, 0.095694, 0.147972, 0.200552, 0.338674, 0.476936, 1.202554, 3.105419", \
                        "0.041781, 0.056458, 0.075963, 0.095697, 0.147968, 0.200551, 0.338673, 0.476935, 1.202555, 3.10542", \
                        "0.041798, 0.056451, 0.075959, 0.095699, 0.147973, 0.200552, 0.338673, 0.476936, 1.202555, 3.10542", \
                        "0.041791, 0.056463, 0.075965, 0.095698, 0.147971, 0.200552, 0.338674, 0.476936, 1.202554, 3.105419", \
                        "0.041787, 0.056459, 0.075969, 0.095703, 0.147971, 0.200552, 0.338674, 0.476936, 1.202555, 3.10542", \
                        "0.0418, 0.056468, 0.075968, 0.0957, 0.147973, 0.200555, 0.338675, 0.476937, 1.202555, 3.10542", \
                        "0.041811, 0.05647, 0.075965, 0.095699, 0.147975, 0.200555, 0.338676, 0.476938, 1.202555, 3.10542", \
                        "0.041794, 0.056464, 0.075973, 0.095707, 0.147973, 0.200553, 0.338675, 0.476937, 1.202554, 3.10542", \
                        "0.041824, 0.056473, 0.075983, 0.095716, 0.147982, 0.200559, 0.338677, 0.476939, 1.202555, 3.10542", \
                        "0.041826, 0.056492, 0.075993, 0.095722, 0.147983, 0.200561, 0.33868, 0.47694, 1.202555, 3.10542");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.5537093, 0.5608856, 0.568762, 0.575653, 0.5912791, 0.6050791, 0.6377007, 0.6682789, 0.8230836, 1.226686", \
                        "0.5599086, 0.5670834, 0.5749612, 0.5818523, 0.5974775, 0.6112785, 0.6439006, 0.6744787, 0.8292838, 1.232886", \
                        "0.5739455, 0.5811267, 0.589003, 0.5958919, 0.6115189, 0.62532, 0.6579414, 0.6885197, 0.8433244, 1.246927", \
                        "0.6057277, 0.6129098, 0.6207867, 0.6276759, 0.6433035, 0.6571047, 0.6897264, 0.7203047, 0.8751094, 1.278713", \
                        "0.6429529, 0.6501337, 0.6580131, 0.6649024, 0.6805298, 0.6943314, 0.7269539, 0.757532, 0.9123373, 1.315942", \
                        "0.6793572, 0.6865402, 0.6944198, 0.7013081, 0.7169359, 0.7307377, 0.7633601, 0.7939384, 0.9487435, 1.352349", \
                        "0.7540766, 0.7612558, 0.7691351, 0.776028, 0.7916555, 0.8054565, 0.838079, 0.8686574, 1.023462, 1.42707", \
                        "0.8199184, 0.8271027, 0.8349816, 0.8418721, 0.857501, 0.8713028, 0.903925, 0.9345034, 1.089308, 1.492917", \
                        "0.9513134, 0.9584925, 0.9663734, 0.973268, 0.9888956, 1.002697, 1.035321, 1.065899, 1.220704, 1.624315", \
                        "1.066026, 1.073213, 1.081096, 1.087985, 1.103615, 1.117418, 1.150041, 1.18062, 1.335425, 1.739037");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.02618, 0.03094, 0.036614, 0.041974, 0.055511, 0.06875, 0.103628, 0.139355, 0.334903, 0.858738", \
                        "0.026171, 0.030947, 0.036616, 0.041995, 0.055503, 0.068748, 0.103624, 0.139354, 0.334902, 0.858738", \
                        "0.02619, 0.030943, 0.036619, 0.041987, 0.055514, 0.068751, 0.103631, 0.139356, 0.334903, 0.858738", \
                        "0.026192, 0.030947, 0.036622, 0.04199, 0.055516, 0.068753, 0.103631, 0.139358, 0.334903, 0.858738", \
                        "0.02619, 0.030954, 0.036629, 0.042004, 0.05551, 0.068749, 0.10363, 0.139356, 0.334903, 0.858738", \
                        "0.026195, 0.030957, 0.036631, 0.042004, 0.055515, 0.06875, 0.103632, 0.139357, 0.334903, 0.858738", \
                        "0.026188, 0.030954, 0.036626, 0.041987, 0.055517, 0.068756, 0.103631, 0.139357, 0.334903, 0.858738", \
                        "0.0262, 0.030954, 0.036629, 0.041997, 0.055522, 0.068757, 0.103633, 0.139359, 0.334904, 0.858738", \
                        "0.026186, 0.030963, 0.036631, 0.041998, 0.055519, 0.068759, 0.103631, 0.139357, 0.334902, 0.858738", \
                        "0.026207, 0.030971, 0.036644, 0.042015, 0.055524, 0.068757, 0.103635, 0.139358, 0.334904, 0.858738");
                }
            }
        }
    }
}
