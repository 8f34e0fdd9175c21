/*
 * flopsettle_tt_025C_1v80
 * Written by flopsettle 0.1.0, run-20261222T002721Z.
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
    lu_table_template ("flopsettle_related_pin_transition_11x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.0443054586, 0.05919782529, 0.07924782529, 0.09674565139, 0.1104431347, 0.1331607561, 0.1483250682, 0.167477348, 0.1735787312", \
                        "0.03131048243, 0.04625284911, 0.06578282563, 0.08251304902, 0.09561023792, 0.1174678964, 0.1321299231, 0.1506017525, 0.1564546687", \
                        "0.0220617973, 0.03695416399, 0.05551427849, 0.07103826074, 0.08298832605, 0.1028598057, 0.1161258006, 0.1325115495, 0.1370284382", \
                        "0.0167307076, 0.03146133795, 0.04954257544, 0.0644494097, 0.07586035046, 0.09474568259, 0.107183686, 0.1220143756, 0.1253104849", \
                        "0.01376076119, 0.02834139154, 0.04613856662, 0.06073236099, 0.07182522973, 0.09006291708, 0.1020529859, 0.1161472841, 0.1188243206", \
                        "0.01202474582, 0.0264641679, 0.04407717895, 0.05839259367, 0.06923827506, 0.08697746548, 0.09858691562, 0.1120935968, 0.1143871003", \
                        "0.01152470232, 0.02583799403, 0.04318542125, 0.05745083597, 0.06813125232, 0.08552330067, 0.09680413702, 0.1098744738, 0.1120012665", \
                        "0.01307215667, 0.02710339247, 0.04426244716, 0.05828161255, 0.06870593378, 0.08558801248, 0.09651236573, 0.108970317, 0.1106156134", \
                        "0.01765502314, 0.03153016491, 0.04832670024, 0.0621573537, 0.0724522564, 0.08890860555, 0.09952044736, 0.1115007324, 0.1128999411", \
                        "0.02421965923, 0.03789423226, 0.05455702702, 0.06828388096, 0.07836794569, 0.0946588656, 0.1050066109, 0.1165379137, 0.1177658124", \
                        "0.04142588202, 0.05482128182, 0.07111382384, 0.08469067778, 0.09467474251, 0.1105597847, 0.1206135206, 0.1315109786, 0.1324288282");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.09962847957, 0.1184297012, 0.1506495117, 0.1880644605, 0.2242044171, 0.2988551583, 0.36302654, 0.4880917105, 0.594216565", \
                        "0.0825381969, 0.1013012313, 0.1336288306, 0.1712592674, 0.2075180322, 0.2819531377, 0.3460140876, 0.4712200268, 0.5774841872", \
                        "0.06493992551, 0.08355846013, 0.1159146108, 0.1536424389, 0.1896958961, 0.2635131394, 0.3270355519, 0.4518194908, 0.5581131839", \
                        "0.05141570575, 0.07009346746, 0.1025254834, 0.1401057527, 0.1758569012, 0.2493801334, 0.3128046879, 0.4375331141, 0.5443023618", \
                        "0.04126570575, 0.06001100163, 0.09247334342, 0.1299680035, 0.1655369195, 0.2387551418, 0.3020790362, 0.426881097, 0.5339153878", \
                        "0.03226346233, 0.05109314966, 0.08358449979, 0.1208719716, 0.156182923, 0.2292283064, 0.2925037031, 0.4172364064, 0.524520232", \
                        "0.02509553547, 0.04411567875, 0.07665702888, 0.1137740066, 0.1488392023, 0.2216306369, 0.2848294718, 0.409640259, 0.517018238", \
                        "0.01471518933, 0.03400489759, 0.06662162076, 0.1036058492, 0.1383240302, 0.2106612661, 0.2736598434, 0.3984959064, 0.5060834004", \
                        "0.007116913059, 0.02669350852, 0.05945579142, 0.09630648612, 0.1308428311, 0.2028258302, 0.2656218017, 0.390353388, 0.498020676", \
                        "0.002989998717, 0.02268336033, 0.0555347738, 0.0923354685, 0.1267319195, 0.1984821573, 0.2611300418, 0.3857555225, 0.4934710985", \
                        "0.002091369028, 0.02181813766, 0.05465912572, 0.09127618389, 0.1254258319, 0.1968715446, 0.2593102748, 0.3837654308, 0.4916066371");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.02834731413, -0.04323676515, -0.06209882403, -0.07730535028, -0.08874667341, -0.1066814698, -0.1176526845, -0.1284063656, -0.1273217824", \
                        "-0.01936242295, -0.03420187397, -0.0522826918, -0.06671823998, -0.07751389707, -0.09484393608, -0.1055861308, -0.1162711811, -0.1154217995", \
                        "-0.01295516176, -0.02764676494, -0.04520987235, -0.05907130407, -0.06944625244, -0.08611948955, -0.09640811944, -0.1067740464, -0.1059246648", \
                        "-0.00924784246, -0.02379943893, -0.04110499572, -0.05465071515, -0.06487217546, -0.08110024211, -0.09117953465, -0.101339055, -0.1005396734", \
                        "-0.00750989801, -0.0218378332, -0.03897551621, -0.05245363178, -0.06247268379, -0.07841994734, -0.088373428, -0.09839802579, -0.09759864417", \
                        "-0.006893587572, -0.0210882722, -0.03804940679, -0.0514468451, -0.06136973401, -0.07709848694, -0.08690097574, -0.09680562223, -0.09605624062", \
                        "-0.007303406971, -0.02141771374, -0.03825046008, -0.05159124077, -0.06143083033, -0.07701261683, -0.08669976851, -0.09650300134, -0.09580361972", \
                        "-0.01039683504, -0.02420215744, -0.04089759871, -0.0541883794, -0.06390359172, -0.07923964082, -0.08877995649, -0.09841597173, -0.09776659011", \
                        "-0.01641232554, -0.03003715488, -0.0464569379, -0.05969771859, -0.06936293091, -0.08454034038, -0.09390318023, -0.1033657754, -0.1027163938", \
                        "-0.02413925132, -0.03766243485, -0.05393092578, -0.06712170647, -0.07670965297, -0.09174663014, -0.1010081133, -0.1102772794, -0.1096278978", \
                        "-0.04328765975, -0.05647136038, -0.07242690562, -0.08561768631, -0.09510602443, -0.1099389774, -0.1190515216, -0.1279933863, -0.1272940047");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.05132664988, -0.07008326531, -0.1024558714, -0.1397756224, -0.173841449, -0.240358422, -0.2966731774, -0.4047862194, -0.4955823896", \
                        "-0.03772950759, -0.05648593493, -0.08913369208, -0.1264386644, -0.160787885, -0.2280708102, -0.2853440241, -0.3958945238, -0.4890789494", \
                        "-0.02208351026, -0.04073638568, -0.07311724934, -0.1101157361, -0.1444211055, -0.2122920403, -0.2705569394, -0.384050954, -0.4803402626", \
                        "-0.009566279305, -0.02835529202, -0.06066536146, -0.0974525048, -0.1315999473, -0.1995555353, -0.2582998154, -0.3733767198, -0.4714583866", \
                        "0.0002692459383, -0.01883855309, -0.05117272591, -0.08776064507, -0.1217683863, -0.1897999876, -0.2486655473, -0.3644464102, -0.4635075098", \
                        "0.009208452592, -0.0102120305, -0.04269097353, -0.07917203798, -0.1130053511, -0.1809897272, -0.2400188027, -0.3563481629, -0.4560908719", \
                        "0.01633219727, -0.003328819294, -0.03597461846, -0.07243568502, -0.1061635293, -0.1740575209, -0.2331190559, -0.3499002396, -0.4501764081", \
                        "0.02656738931, 0.00668788295, -0.02622480012, -0.06271310692, -0.09634242145, -0.1641472345, -0.2231798124, -0.3403898648, -0.4414680591", \
                        "0.03366272996, 0.0137807639, -0.01926798333, -0.05576859374, -0.08935032171, -0.1571575685, -0.2161739933, -0.333623679, -0.435234358", \
                        "0.03727674298, 0.01740821425, -0.0156566337, -0.05208725503, -0.0856029483, -0.153386801, -0.2124051013, -0.3300415328, -0.4320357904", \
                        "0.03747645597, 0.01776972029, -0.015180952, -0.05130320777, -0.08462446111, -0.152371516, -0.211365773, -0.3292664744, -0.4318215173");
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
                    values("0.1930704, 0.2001274, 0.2087694, 0.2171573, 0.238593, 0.25959, 0.3139787, 0.3680147, 0.6499713, 1.387708", \
                        "0.1977693, 0.2048251, 0.2134681, 0.2218564, 0.2432913, 0.2642875, 0.3186765, 0.3727126, 0.6546693, 1.392406", \
                        "0.2084418, 0.2154937, 0.2241394, 0.2325286, 0.2539619, 0.274959, 0.3293464, 0.3833826, 0.6653396, 1.403077", \
                        "0.2300114, 0.2370608, 0.2457082, 0.254098, 0.2755305, 0.2965282, 0.3509147, 0.4049505, 0.6869077, 1.424645", \
                        "0.2476224, 0.2546806, 0.2633215, 0.2717094, 0.2931448, 0.3141419, 0.3685285, 0.4225639, 0.7045218, 1.44226", \
                        "0.2608742, 0.267927, 0.2765707, 0.2849616, 0.3063925, 0.327391, 0.3817764, 0.4358118, 0.7177708, 1.45551", \
                        "0.2826917, 0.2897458, 0.2983872, 0.3067786, 0.3282084, 0.3492069, 0.4035908, 0.4576265, 0.7395875, 1.477329", \
                        "0.2975807, 0.3046318, 0.3132781, 0.3216674, 0.3430968, 0.3640928, 0.4184764, 0.4725119, 0.7544749, 1.492218", \
                        "0.3179229, 0.3249756, 0.3336217, 0.3420094, 0.3634367, 0.3844298, 0.4388117, 0.4928476, 0.7748159, 1.512563", \
                        "0.3271628, 0.3342225, 0.3428618, 0.3512499, 0.3726753, 0.3936675, 0.4480486, 0.5020852, 0.7840597, 1.521812");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.019619, 0.027499, 0.03821, 0.049034, 0.077705, 0.106598, 0.182675, 0.259034, 0.659957, 1.711123", \
                        "0.019602, 0.027505, 0.038206, 0.049033, 0.077704, 0.106595, 0.182676, 0.259034, 0.659956, 1.711123", \
                        "0.019609, 0.027519, 0.038191, 0.049033, 0.0777, 0.106597, 0.182677, 0.259032, 0.659955, 1.711123", \
                        "0.019621, 0.027525, 0.038192, 0.049032, 0.077696, 0.106599, 0.182677, 0.259031, 0.659956, 1.711124", \
                        "0.019637, 0.0275, 0.038213, 0.049032, 0.077704, 0.106599, 0.182674, 0.259034, 0.659956, 1.711123", \
                        "0.019651, 0.027533, 0.038211, 0.049028, 0.0777, 0.106602, 0.182677, 0.259033, 0.659956, 1.711123", \
                        "0.019656, 0.027531, 0.038215, 0.049024, 0.077702, 0.106601, 0.182678, 0.259032, 0.659956, 1.711123", \
                        "0.019642, 0.027537, 0.038204, 0.049035, 0.077697, 0.106602, 0.182678, 0.259035, 0.659957, 1.711123", \
                        "0.019636, 0.027541, 0.038202, 0.049042, 0.077703, 0.106601, 0.182679, 0.259034, 0.659957, 1.711123", \
                        "0.01969, 0.027547, 0.038238, 0.049046, 0.077712, 0.106606, 0.182677, 0.259038, 0.659957, 1.711123");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.1747139, 0.1798766, 0.1856022, 0.1906061, 0.2019594, 0.2121199, 0.2368037, 0.2605811, 0.3835762, 0.7054398", \
                        "0.1793832, 0.1845481, 0.1902741, 0.1952763, 0.2066299, 0.2167903, 0.2414742, 0.2652515, 0.3882464, 0.7101101", \
                        "0.1902736, 0.1954403, 0.2011644, 0.2061672, 0.217521, 0.227681, 0.252365, 0.2761423, 0.3991372, 0.7210008", \
                        "0.2115907, 0.2167542, 0.222476, 0.2274837, 0.2388356, 0.2489958, 0.2736797, 0.2974568, 0.4204521, 0.7423156", \
                        "0.2283994, 0.2335661, 0.2392877, 0.2442932, 0.2556466, 0.2658063, 0.2904901, 0.3142672, 0.4372623, 0.7591259", \
                        "0.2409759, 0.246142, 0.2518642, 0.2568699, 0.2682232, 0.2783827, 0.3030663, 0.3268434, 0.4498385, 0.7717021", \
                        "0.2613916, 0.2665567, 0.2722828, 0.2772848, 0.288638, 0.2987982, 0.3234822, 0.3472596, 0.4702547, 0.7921183", \
                        "0.2748567, 0.2800141, 0.285737, 0.290748, 0.3020967, 0.3122572, 0.3369412, 0.3607184, 0.4837144, 0.8055779", \
                        "0.2916855, 0.2968543, 0.3025761, 0.3075807, 0.318934, 0.3290937, 0.3537783, 0.3775561, 0.5005515, 0.8224153", \
                        "0.2970514, 0.3022081, 0.307932, 0.3129429, 0.3242921, 0.3344526, 0.3591374, 0.3829155, 0.505912, 0.8277756");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.013985, 0.017964, 0.022546, 0.026828, 0.037652, 0.048365, 0.077158, 0.10683, 0.266879, 0.690132", \
                        "0.014006, 0.017966, 0.022542, 0.02682, 0.037654, 0.048364, 0.077159, 0.10683, 0.266878, 0.690131", \
                        "0.014027, 0.017963, 0.022536, 0.026828, 0.037654, 0.048361, 0.077159, 0.106831, 0.266877, 0.690131", \
                        "0.014066, 0.017936, 0.022521, 0.02684, 0.037644, 0.04835, 0.077161, 0.106829, 0.266877, 0.690132", \
                        "0.014052, 0.017952, 0.022526, 0.026837, 0.037651, 0.048355, 0.077161, 0.10683, 0.266876, 0.690132", \
                        "0.014033, 0.017941, 0.022527, 0.026838, 0.037649, 0.048354, 0.077161, 0.10683, 0.266876, 0.690132", \
                        "0.014008, 0.017966, 0.022542, 0.026819, 0.037653, 0.048363, 0.077159, 0.106827, 0.266878, 0.690132", \
                        "0.014073, 0.017914, 0.022525, 0.026839, 0.037631, 0.04835, 0.077159, 0.106828, 0.266878, 0.690131", \
                        "0.01405, 0.017961, 0.02253, 0.026836, 0.037652, 0.048358, 0.077161, 0.106832, 0.266876, 0.690132", \
                        "0.014075, 0.017929, 0.022534, 0.026839, 0.037635, 0.048354, 0.077159, 0.10683, 0.266879, 0.690132");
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
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.07087449055, 0.08632603377, 0.1077871006, 0.1290471382, 0.1461354434, 0.176445565, 0.1987624619, 0.2325770278, 0.2518691196", \
                        "0.05345397057, 0.06891987627, 0.09060631476, 0.1119490619, 0.1290838601, 0.159354167, 0.1814199753, 0.2149241803, 0.2340014329", \
                        "0.03421756331, 0.04986438153, 0.07137243795, 0.09158833981, 0.1077101307, 0.1362925086, 0.1573288379, 0.1892865381, 0.2074950511", \
                        "0.02128105533, 0.03686211611, 0.05809672577, 0.07761966857, 0.09305164268, 0.1200766527, 0.1398980724, 0.1699564009, 0.1868285158", \
                        "0.01291908825, 0.02841521479, 0.04939333784, 0.06856740976, 0.08371613274, 0.109877132, 0.1289534683, 0.1575875559, 0.1733057323", \
                        "0.006056333636, 0.02142204349, 0.04213310492, 0.0610834752, 0.07596534454, 0.1015527777, 0.1201108853, 0.1476993039, 0.1625570579", \
                        "0.001026858785, 0.01628112906, 0.03677887245, 0.05549862536, 0.07025389255, 0.09544655021, 0.1136401757, 0.1405940517, 0.1549121697", \
                        "-0.005569543386, 0.009466117952, 0.02958357607, 0.04801192968, 0.06259351968, 0.0872489096, 0.1049348959, 0.1309728267, 0.144578227", \
                        "-0.00932428048, 0.005446942682, 0.02520368682, 0.04340120997, 0.05787927544, 0.08203587468, 0.09931024031, 0.1245597189, 0.1376338711", \
                        "-0.01038812374, 0.004250759948, 0.02369923755, 0.04160313272, 0.05593504424, 0.0799168227, 0.09686655439, 0.1215265711, 0.1341873061", \
                        "-0.007102340379, 0.007271347001, 0.0262641519, 0.04378300772, 0.05787362554, 0.08145619313, 0.09789439626, 0.1216813997, 0.1336714025");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.1130515286, 0.131210315, 0.1631738541, 0.2008033636, 0.2382910164, 0.3205974265, 0.3950625182, 0.5415273267, 0.6661071012", \
                        "0.09724773347, 0.1153754585, 0.1473234945, 0.1850934413, 0.2227486853, 0.3046822487, 0.3786925112, 0.5248051178, 0.6493324389", \
                        "0.07641654111, 0.09438959623, 0.1263461702, 0.1641896353, 0.2017710481, 0.2830283273, 0.3564459219, 0.5014999012, 0.6257778462", \
                        "0.05640079064, 0.07436414091, 0.1061577016, 0.1437807087, 0.1810673219, 0.2616689437, 0.3348028976, 0.4795528673, 0.6040009189", \
                        "0.04019831739, 0.05821564404, 0.08999510457, 0.1275476563, 0.164625856, 0.244519756, 0.3173410236, 0.4619301014, 0.5865112515", \
                        "0.02482749681, 0.04296208866, 0.07476677783, 0.11215316, 0.1490181559, 0.2284091579, 0.30090096, 0.4451441127, 0.569806895", \
                        "0.01163235302, 0.02998754473, 0.06192879345, 0.0992062926, 0.1358635551, 0.2147547541, 0.2870415323, 0.4309930005, 0.5555353125", \
                        "-0.01002536173, 0.00877464362, 0.04108896759, 0.078342878, 0.1147456033, 0.1928263508, 0.2646199239, 0.4081557758, 0.532575708", \
                        "-0.02914592239, -0.01007354018, 0.02257539967, 0.05992754156, 0.09618898365, 0.1737065144, 0.2450461402, 0.3879543664, 0.5121844818", \
                        "-0.04367531978, -0.02450487213, 0.008286830743, 0.04574040951, 0.08190107799, 0.1590623907, 0.2300944194, 0.3724733947, 0.4964093997", \
                        "-0.06310790733, -0.04392020597, -0.01120160992, 0.02628630052, 0.06222239542, 0.138898427, 0.2094960172, 0.3511182541, 0.4745907004");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.03164087026, -0.04708028254, -0.06826980667, -0.08625586799, -0.1001204717, -0.1231731436, -0.1387294531, -0.1585935597, -0.1651526637", \
                        "-0.01879067359, -0.03448758366, -0.05530845401, -0.07286440372, -0.08647584086, -0.1091390532, -0.1245451105, -0.1443592171, -0.1511338098", \
                        "-0.004801896405, -0.02038177763, -0.0409484466, -0.0582272493, -0.07144931337, -0.09339594459, -0.1083722534, -0.1279271599, -0.134888676", \
                        "0.005510115124, -0.009935298735, -0.03020650763, -0.04742046341, -0.06051695701, -0.08219906098, -0.09693116431, -0.1162035441, -0.1232150602", \
                        "0.0126047466, -0.002528784086, -0.022614283, -0.03982823878, -0.05282654503, -0.07437439974, -0.08898759963, -0.1081394962, -0.1152010123", \
                        "0.01863783371, 0.003681005719, -0.01611612853, -0.03333008431, -0.0462378258, -0.06769207072, -0.08223311236, -0.1013350089, -0.108396525", \
                        "0.02303259661, 0.008234307779, -0.0113640421, -0.02852799788, -0.04148573937, -0.06288998429, -0.07737155701, -0.09636384592, -0.103475362", \
                        "0.02848699972, 0.01395445972, -0.005330711425, -0.02242258275, -0.03538032424, -0.05671454938, -0.07114121298, -0.09008350188, -0.09724907153", \
                        "0.03106940082, 0.01667228322, -0.002269922653, -0.01924633146, -0.03220407295, -0.0536382981, -0.06798486703, -0.08687715593, -0.09410621938", \
                        "0.03088008861, 0.01664853741, -0.002001453077, -0.01891508886, -0.03192283036, -0.0533570555, -0.06775362443, -0.08664591333, -0.09387497678", \
                        "0.02507041206, 0.01107625122, -0.007283641086, -0.02393686549, -0.03699460698, -0.05847883212, -0.07292775108, -0.09182003999, -0.09915169967");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.03572227427, -0.05383305741, -0.0859468152, -0.1227173932, -0.1576846891, -0.2287111077, -0.2896684106, -0.4075011202, -0.5061768793", \
                        "-0.02204698681, -0.03965260871, -0.07147284769, -0.1081608284, -0.1432082984, -0.2146917938, -0.2761285412, -0.3953130668, -0.4955054721", \
                        "-0.002622226754, -0.02045383062, -0.0517498967, -0.08798699367, -0.1229136784, -0.1950105103, -0.2574878393, -0.3793912401, -0.4826857825", \
                        "0.01702745475, -0.001500678094, -0.03304710155, -0.0691715204, -0.1039329681, -0.1761000382, -0.239033488, -0.3629553981, -0.4685783247", \
                        "0.03307061025, 0.01394553138, -0.01804234401, -0.05421393686, -0.08890927075, -0.1612254602, -0.2243678981, -0.3492438659, -0.4562388492", \
                        "0.04838758036, 0.02892494292, -0.003510745844, -0.03986950459, -0.07453892269, -0.1469414024, -0.210281184, -0.3358054367, -0.4436836007", \
                        "0.06134249461, 0.04162888797, 0.008903600184, -0.02766452346, -0.06236678857, -0.1347508972, -0.1981441582, -0.3241716721, -0.432746263", \
                        "0.08160192871, 0.06185177365, 0.02893307126, -0.007924320137, -0.04272014436, -0.1152903981, -0.1788103238, -0.3052915588, -0.4147227367", \
                        "0.098858851, 0.07921442009, 0.04639438031, 0.009450837657, -0.02536030869, -0.098105765, -0.1617076983, -0.2884373261, -0.3983249552", \
                        "0.1116273616, 0.09212203385, 0.05952043847, 0.02265258666, -0.01207611116, -0.08484716609, -0.148551741, -0.2754930124, -0.3856887963", \
                        "0.1279580479, 0.1088173123, 0.07669404794, 0.04019487428, 0.00578594662, -0.06666077837, -0.1303724586, -0.257550526, -0.3680767119");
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
                    values("0.2717874, 0.2790034, 0.2877509, 0.2961333, 0.3174728, 0.3384958, 0.3930487, 0.4472168, 0.7294332, 1.467278", \
                        "0.2765545, 0.283771, 0.2925178, 0.3009005, 0.3222397, 0.3432632, 0.3978163, 0.4519844, 0.7342006, 1.472045", \
                        "0.287592, 0.2948089, 0.3035557, 0.3119384, 0.3332776, 0.3543013, 0.4088542, 0.4630223, 0.7452386, 1.483083", \
                        "0.3128429, 0.3200619, 0.3288079, 0.3371889, 0.3585318, 0.379553, 0.4341065, 0.4882746, 0.7704913, 1.508337", \
                        "0.3380765, 0.3452936, 0.3540416, 0.3624242, 0.3837633, 0.4047861, 0.4593381, 0.5135058, 0.7957234, 1.53357", \
                        "0.358468, 0.3656863, 0.3744328, 0.3828159, 0.404155, 0.4251773, 0.4797286, 0.533896, 0.8161144, 1.553962", \
                        "0.3943208, 0.401541, 0.4102917, 0.4186743, 0.4400128, 0.4610334, 0.5155831, 0.5697506, 0.8519733, 1.589825", \
                        "0.4211142, 0.428337, 0.4370877, 0.4454707, 0.4668075, 0.4878275, 0.5423751, 0.5965429, 0.8787684, 1.616624", \
                        "0.4647601, 0.4719905, 0.4807418, 0.489125, 0.510462, 0.5314782, 0.5860234, 0.6401904, 0.9224231, 1.660288", \
                        "0.4939319, 0.5011666, 0.5099248, 0.5183075, 0.5396412, 0.5606534, 0.6151951, 0.6693625, 0.9516046, 1.689479");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.025571, 0.033154, 0.043335, 0.05382, 0.082055, 0.110839, 0.186975, 0.263333, 0.664094, 1.715195", \
                        "0.025575, 0.033154, 0.043335, 0.053818, 0.082053, 0.11084, 0.186975, 0.263332, 0.664094, 1.715195", \
                        "0.025577, 0.033155, 0.043337, 0.053818, 0.082053, 0.110841, 0.186976, 0.263332, 0.664095, 1.715196", \
                        "0.025606, 0.033164, 0.043347, 0.053811, 0.082063, 0.110842, 0.186974, 0.263334, 0.664095, 1.715196", \
                        "0.02558, 0.033161, 0.043339, 0.053824, 0.082056, 0.110841, 0.186976, 0.263333, 0.664095, 1.715195", \
                        "0.025588, 0.033161, 0.043346, 0.05382, 0.082058, 0.110843, 0.186976, 0.263332, 0.664094, 1.715195", \
                        "0.025596, 0.03318, 0.04336, 0.053842, 0.082068, 0.110847, 0.186979, 0.263336, 0.664095, 1.715196", \
                        "0.025626, 0.0332, 0.04337, 0.053848, 0.082071, 0.110853, 0.186978, 0.263336, 0.664096, 1.715196", \
                        "0.0257, 0.033247, 0.04341, 0.053859, 0.08209, 0.110861, 0.186983, 0.263338, 0.664096, 1.715196", \
                        "0.02575, 0.033277, 0.043456, 0.053908, 0.082109, 0.110865, 0.186988, 0.263344, 0.664097, 1.715196");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.2869564, 0.29225, 0.2981408, 0.3033495, 0.3152808, 0.3259291, 0.3514066, 0.3755493, 0.4988373, 0.820714", \
                        "0.2916745, 0.2969702, 0.302861, 0.3080685, 0.3200001, 0.3306491, 0.3561264, 0.380269, 0.5035572, 0.825434", \
                        "0.3025315, 0.3078298, 0.3137204, 0.3189258, 0.3308582, 0.3415078, 0.3669852, 0.3911277, 0.5144158, 0.8362927", \
                        "0.3272956, 0.3325887, 0.3384788, 0.3436842, 0.3556175, 0.3662666, 0.3917446, 0.4158873, 0.5391747, 0.8610519", \
                        "0.3518258, 0.3571176, 0.3630079, 0.3682139, 0.3801471, 0.3907961, 0.4162741, 0.4404167, 0.563704, 0.8855815", \
                        "0.3715804, 0.3768783, 0.3827692, 0.3879756, 0.399908, 0.4105574, 0.4360347, 0.4601771, 0.5834652, 0.9053427", \
                        "0.4059618, 0.4112554, 0.4171457, 0.4223518, 0.4342852, 0.4449343, 0.4704122, 0.4945548, 0.6178422, 0.9397202", \
                        "0.4315883, 0.4368911, 0.4427822, 0.4479844, 0.4599183, 0.4705687, 0.4960466, 0.5201892, 0.6434774, 0.9653556", \
                        "0.4727038, 0.4779965, 0.4838889, 0.4890976, 0.5010316, 0.511681, 0.5371597, 0.5613028, 0.6845908, 1.00647", \
                        "0.4991916, 0.5044868, 0.5103793, 0.5155865, 0.5275223, 0.538173, 0.5636529, 0.5877964, 0.7110845, 1.032964");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.01827, 0.02199, 0.026462, 0.030747, 0.041675, 0.052462, 0.081015, 0.11026, 0.269128, 0.692104", \
                        "0.018268, 0.021994, 0.026464, 0.030749, 0.041669, 0.052459, 0.081016, 0.110262, 0.269127, 0.692105", \
                        "0.018285, 0.021994, 0.026463, 0.030747, 0.041663, 0.052456, 0.081017, 0.110264, 0.269127, 0.692104", \
                        "0.01831, 0.021958, 0.026439, 0.030757, 0.041684, 0.052467, 0.081014, 0.110261, 0.269127, 0.692105", \
                        "0.018308, 0.021964, 0.026442, 0.030757, 0.041684, 0.052467, 0.081013, 0.110261, 0.269127, 0.692104", \
                        "0.018281, 0.021995, 0.026465, 0.030749, 0.041663, 0.052457, 0.081017, 0.110264, 0.269127, 0.692104", \
                        "0.018311, 0.021965, 0.026443, 0.030758, 0.041685, 0.052467, 0.081013, 0.110261, 0.269127, 0.692104", \
                        "0.01831, 0.021984, 0.026455, 0.030742, 0.041673, 0.052455, 0.081017, 0.110265, 0.269127, 0.692104", \
                        "0.018295, 0.021993, 0.026465, 0.03076, 0.041687, 0.05247, 0.081015, 0.11026, 0.269128, 0.692105", \
                        "0.018324, 0.021977, 0.026454, 0.030768, 0.041694, 0.052474, 0.081019, 0.110265, 0.269128, 0.692105");
                }
            }
        }
    }
}
