/*
 * flopsettle_ss_n40C_1v60
 * Written by flopsettle 0.1.0, run-20261222T002722Z.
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
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.09267615783, 0.1128678718, 0.1430489146, 0.1756404663, 0.2065281217, 0.2690210195, 0.324493281, 0.4360072456, 0.5332945241", \
                        "0.06907402599, 0.0892788746, 0.1194715687, 0.1523816122, 0.1835205532, 0.2464535132, 0.3021322316, 0.4137840094, 0.5109935847", \
                        "0.04124352621, 0.06161066759, 0.09208075901, 0.1247235603, 0.1550688691, 0.2166049964, 0.271253981, 0.3813942717, 0.477728317", \
                        "0.01677021343, 0.0371373548, 0.06788510669, 0.1004605793, 0.1302862953, 0.190659868, 0.2442942385, 0.352384146, 0.4469815462", \
                        "-0.001729980977, 0.0185371604, 0.04910190577, 0.08134101829, 0.1108206735, 0.1704745908, 0.2233500064, 0.330119928, 0.4236755384", \
                        "-0.01972025618, 0.000496885194, 0.03077013639, 0.06271259304, 0.09179418851, 0.1508465948, 0.2031896544, 0.3088976032, 0.4014312511", \
                        "-0.03578844, -0.01562129863, 0.01449754623, 0.04601580757, 0.07489740304, 0.1334651084, 0.1854339075, 0.2903962669, 0.3823145152", \
                        "-0.0643747641, -0.04436348737, -0.01459279249, 0.01645360394, 0.04490712161, 0.1027753088, 0.1541051954, 0.2581545081, 0.3493406701", \
                        "-0.09387368195, -0.07391240522, -0.04432846322, -0.0137199493, 0.01438032634, 0.07154149169, 0.1223543987, 0.2255379399, 0.3162011497", \
                        "-0.1205554816, -0.1006442049, -0.07129904011, -0.04092469611, -0.01308998217, 0.04352707169, 0.09391635656, 0.1963621984, 0.2866058315", \
                        "-0.1680054816, -0.1483114617, -0.1192675101, -0.08930390018, -0.06180752492, -0.005809810126, 0.04392628272, 0.1451993298, 0.2346278854");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.2246770901, 0.248402951, 0.2890504635, 0.3368196476, 0.3849239005, 0.4960653896, 0.6067527626, 0.8527276679, 1.08553447", \
                        "0.2030088781, 0.2267767343, 0.2674218213, 0.3152026368, 0.3633062503, 0.474451904, 0.5851701297, 0.8315825887, 1.06452715", \
                        "0.1609906102, 0.1847417774, 0.2254016893, 0.27322484, 0.321403589, 0.4329682434, 0.5445053266, 0.7934482971, 1.027920037", \
                        "0.1224572034, 0.1458139976, 0.1864519472, 0.2344262317, 0.2828057673, 0.3948631681, 0.5066360346, 0.7555058399, 0.9897590647", \
                        "0.09445833484, 0.1178470896, 0.1581781953, 0.2057823055, 0.2540282994, 0.3658698062, 0.4772940207, 0.7249175414, 0.9582457056", \
                        "0.06704771764, 0.09051305548, 0.1308116829, 0.1783542667, 0.2262693364, 0.3375254843, 0.4484197449, 0.6946606585, 0.9270046615", \
                        "0.04213349929, 0.06559205979, 0.1059050878, 0.1534124761, 0.2013331436, 0.3121793745, 0.4225028279, 0.6675263204, 0.8990916836", \
                        "-0.003741077777, 0.02002361083, 0.06046957078, 0.1080003167, 0.155900189, 0.2665615487, 0.3760989537, 0.6189596017, 0.8493174868", \
                        "-0.05197181371, -0.0279255366, 0.01279541021, 0.06047357577, 0.1084228375, 0.2189208469, 0.3279514119, 0.5691657992, 0.7983411466", \
                        "-0.09691371771, -0.07248311118, -0.03138597871, 0.0165157178, 0.06456660154, 0.1748746563, 0.2835225774, 0.5236824163, 0.7519940146", \
                        "-0.1792438639, -0.1542906429, -0.1124400376, -0.06397157746, -0.01565333022, 0.0946605463, 0.2027475036, 0.4411798824, 0.6684295987");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.04406851763, -0.06423347038, -0.09444514308, -0.1259046133, -0.1540207856, -0.2108548319, -0.2604951853, -0.3589785291, -0.4436913876", \
                        "-0.02776103496, -0.0480779216, -0.0784560433, -0.1096448561, -0.1373409884, -0.1933642912, -0.2425855624, -0.3409657224, -0.4258572593", \
                        "-0.008913168111, -0.0293312296, -0.05994705523, -0.09106279353, -0.1184159921, -0.1738292495, -0.2226355711, -0.320310917, -0.4049581598", \
                        "0.008225545033, -0.01208320649, -0.04242022954, -0.07343923249, -0.1007424311, -0.1559461322, -0.2045010098, -0.3019838913, -0.3866844439", \
                        "0.02320295232, 0.002993429779, -0.02702773897, -0.05786130166, -0.0851063226, -0.1402007717, -0.1886747164, -0.2860398317, -0.3707775241", \
                        "0.038888253, 0.01877331523, -0.01099683775, -0.04157375904, -0.06873479687, -0.1236646672, -0.1720855008, -0.2694070795, -0.3541580039", \
                        "0.05343431475, 0.03336937697, 0.003766403803, -0.02658941258, -0.05366254145, -0.1083981526, -0.156744612, -0.2540507815, -0.3388383273", \
                        "0.07986514288, 0.05994677913, 0.03063960543, 0.0006011949094, -0.02633259519, -0.08071591588, -0.1288587288, -0.2260731782, -0.3109655225", \
                        "0.1073294435, 0.08748099205, 0.0584047773, 0.02861675164, 0.001819558938, -0.05224564393, -0.1001453691, -0.1971135055, -0.2820689609", \
                        "0.1322792426, 0.1125719649, 0.08367260608, 0.05407449759, 0.02736885014, -0.02643375886, -0.07417343917, -0.170811398, -0.2557312403", \
                        "0.1769087296, 0.1573303783, 0.12872563, 0.09941006648, 0.07283546347, 0.01938927806, -0.02799943016, -0.1241153254, -0.2088247864");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.0724893864, -0.09623652437, -0.1369190807, -0.1847159413, -0.2329353442, -0.342149834, -0.445076132, -0.6554919292, -0.8480487538", \
                        "-0.05385902534, -0.07753878002, -0.1182876618, -0.1662881356, -0.2146330412, -0.3241535639, -0.4283469503, -0.6419717363, -0.8358231283", \
                        "-0.03042232217, -0.05342459135, -0.09345974593, -0.1412169581, -0.1893816221, -0.2989324557, -0.4046306051, -0.6265250003, -0.8245190684", \
                        "-0.004683416464, -0.02789201684, -0.067905989, -0.1151560863, -0.1630199667, -0.272279856, -0.3782936298, -0.6040053792, -0.8106206374", \
                        "0.01861441782, -0.004956937749, -0.04511728408, -0.09247772745, -0.140139413, -0.2488791373, -0.3547696509, -0.5816910205, -0.7912041711", \
                        "0.04331045217, 0.01931274981, -0.02108205016, -0.06849656085, -0.1161959725, -0.2248078377, -0.3305140948, -0.557906081, -0.7689034184", \
                        "0.06629972635, 0.04183977811, 0.001139257715, -0.04637740072, -0.09404989883, -0.2027884136, -0.3082189503, -0.5359603359, -0.7476241938", \
                        "0.1087108395, 0.08353756087, 0.04212556704, -0.005710665018, -0.05341689497, -0.1622354401, -0.2676328025, -0.4955614629, -0.7078790323", \
                        "0.1524741946, 0.1267731643, 0.08466724665, 0.03638898272, -0.01150282394, -0.120517714, -0.2258445221, -0.4544199426, -0.6671608388", \
                        "0.1916933914, 0.1658572377, 0.1232896465, 0.07461048593, 0.02647192377, -0.08286628758, -0.188206319, -0.4173573913, -0.6308089305", \
                        "0.2609854522, 0.2350737989, 0.1921012006, 0.1428906683, 0.09428005357, -0.01579510908, -0.1212960383, -0.3516178403, -0.566616773");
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
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.1548497863, 0.1753241536, 0.2064491445, 0.2395134148, 0.2710491639, 0.3391893904, 0.3998490938, 0.524014981, 0.6338241551", \
                        "0.1320177917, 0.1524341286, 0.1836362921, 0.2166346954, 0.2482034779, 0.3165232439, 0.3773180994, 0.5016706019, 0.6115522898", \
                        "0.09813015207, 0.1186598049, 0.1498772549, 0.1829577572, 0.2145840342, 0.2828954504, 0.343649587, 0.468016054, 0.5777639796", \
                        "0.06483701257, 0.08566729544, 0.1177444135, 0.1514999684, 0.1833460721, 0.2512199116, 0.3112664562, 0.4341432811, 0.5428570839", \
                        "0.03697189576, 0.05746406802, 0.08977188214, 0.1241253021, 0.1563576642, 0.224135338, 0.283829408, 0.4055049481, 0.5131677916", \
                        "0.01126271723, 0.03166433122, 0.06359452993, 0.09792872349, 0.1302486812, 0.1978346242, 0.2573150065, 0.3779544011, 0.4845413705", \
                        "-0.01041356689, 0.009889965569, 0.04152697744, 0.07550931003, 0.1076484197, 0.1749790893, 0.2342276875, 0.3541621836, 0.4600263262", \
                        "-0.04751478176, -0.02726023756, 0.004095718298, 0.03742657018, 0.06895026487, 0.1355384525, 0.1943698979, 0.3133549755, 0.4182082905", \
                        "-0.0844028109, -0.06422291318, -0.03306658611, -0.0001472671662, 0.03078072772, 0.09638477488, 0.1547775988, 0.2729213534, 0.3771049464", \
                        "-0.1176119842, -0.09749545731, -0.06650313161, -0.03384404632, -0.003282724231, 0.06141938779, 0.1193807567, 0.2368094193, 0.3404887471", \
                        "-0.1774395664, -0.1573622248, -0.1266405526, -0.09435100233, -0.06422694115, -0.000703899249, 0.05629813082, 0.1725690836, 0.2753211794");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.2634498285, 0.2864113957, 0.3265171347, 0.3739813921, 0.4219483675, 0.5330834116, 0.6441299145, 0.8968278396, 1.141923258", \
                        "0.2401034591, 0.2630672002, 0.3031949555, 0.3506402461, 0.3985918758, 0.5097157705, 0.6207830031, 0.8740388762, 1.120089134", \
                        "0.2009697578, 0.223908034, 0.2640249777, 0.3115061762, 0.3594732476, 0.4708146561, 0.5823392712, 0.837268751, 1.084646616", \
                        "0.1610833393, 0.1838513839, 0.2239006382, 0.2714237949, 0.3194974366, 0.4311291501, 0.5429182437, 0.7977165799, 1.044467082", \
                        "0.127213789, 0.1495950325, 0.1889692549, 0.236171082, 0.2841147511, 0.3955183441, 0.5071051921, 0.7608961936, 1.006526911", \
                        "0.09265160418, 0.1152143985, 0.1546193676, 0.2014093973, 0.2488644471, 0.3597298599, 0.4709044435, 0.7234169168, 0.9677317184", \
                        "0.06086722002, 0.08356731398, 0.1231322365, 0.1699493944, 0.2173616147, 0.3276322531, 0.4383449767, 0.6896782684, 0.9329035988", \
                        "0.002592449777, 0.02544118905, 0.06526726283, 0.1122760625, 0.1597109189, 0.2698608136, 0.3798028805, 0.6289927753, 0.870481554", \
                        "-0.05884081056, -0.03568173851, 0.004418976459, 0.05166044651, 0.09926076174, 0.2092850597, 0.3188941522, 0.5663537672, 0.8062521143", \
                        "-0.1161533419, -0.09260972258, -0.05210216598, -0.004607895303, 0.04316927458, 0.1532052019, 0.2625164559, 0.5088360159, 0.7475304988", \
                        "-0.2218423338, -0.1976225404, -0.1562223705, -0.1080510273, -0.05988131358, 0.05034974303, 0.1594913305, 0.4037370197, 0.6409660845");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.06114430875, -0.0815390863, -0.1126991573, -0.1458495044, -0.1761613086, -0.2378613918, -0.2925087815, -0.4023772902, -0.4977160764", \
                        "-0.04172468266, -0.06229844514, -0.09378967292, -0.1271032628, -0.157465067, -0.2189830093, -0.2734712378, -0.3830262838, -0.4783707708", \
                        "-0.01711906057, -0.03785116606, -0.07020627294, -0.1037321752, -0.1340939795, -0.1949430704, -0.2487304351, -0.3572156675, -0.4521028363", \
                        "0.00510275383, -0.01523382514, -0.04736183212, -0.0810975707, -0.111509375, -0.1722950435, -0.2257863653, -0.3335214235, -0.4279336723", \
                        "0.02448709889, 0.004150519914, -0.02739722982, -0.06085949434, -0.09138393507, -0.1522696036, -0.2057109254, -0.3131243246, -0.4071933007", \
                        "0.04470528887, 0.02444280282, -0.00674145108, -0.03979842334, -0.07023555325, -0.1311712218, -0.1846125435, -0.2919748989, -0.3858612676", \
                        "0.06337786555, 0.04318895977, 0.01212717528, -0.02048710129, -0.0506775406, -0.1116632091, -0.1650545309, -0.2724168863, -0.3662885369", \
                        "0.09761911964, 0.07750895175, 0.04673092304, 0.01452287252, -0.01518952433, -0.07595084217, -0.1292921639, -0.2365838806, -0.3305437804", \
                        "0.1335149175, 0.1134547496, 0.08283356743, 0.05092130634, 0.02155473694, -0.03872876628, -0.09200596544, -0.1991652693, -0.2931193265", \
                        "0.1666750802, 0.1466149123, 0.1161375671, 0.08436928202, 0.05517825395, -0.004640658777, -0.05771211057, -0.1647326139, -0.2586025898", \
                        "0.2271795796, 0.2071194117, 0.1767424225, 0.1451629846, 0.1161512449, 0.05662725282, 0.004192726518, -0.1024758834, -0.1962145093");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.04919124884, -0.07200758464, -0.1120207127, -0.1595498694, -0.2073786473, -0.3156724449, -0.4220674614, -0.651110853, -0.8538951082", \
                        "-0.03080341853, -0.0531033721, -0.09292854398, -0.140270987, -0.1880542099, -0.2962694758, -0.4027922445, -0.6324913622, -0.8367635245", \
                        "-0.003941240626, -0.02599535463, -0.0646716842, -0.1116161969, -0.1590957188, -0.2673397254, -0.3740383772, -0.6060190492, -0.8150303761", \
                        "0.02736439618, 0.004704520473, -0.03447840523, -0.08085981028, -0.1278378838, -0.2357652887, -0.3427651122, -0.5770687974, -0.7913244952", \
                        "0.05885725447, 0.03530892148, -0.004370939246, -0.05096962213, -0.09777668849, -0.2049210648, -0.3118453215, -0.5474884138, -0.7646422715", \
                        "0.09328091967, 0.06862565825, 0.02820114908, -0.01868813222, -0.06542049977, -0.1722313163, -0.2787556955, -0.5151308344, -0.7339534527", \
                        "0.1252815395, 0.09987998265, 0.05859075904, 0.01144395274, -0.0352625356, -0.1419233059, -0.2482416772, -0.4848920594, -0.7047138177", \
                        "0.1840634335, 0.1577257084, 0.1149890177, 0.06709353047, 0.02022233378, -0.08622734305, -0.1924120665, -0.4290556268, -0.6499290464", \
                        "0.2452956698, 0.2185141585, 0.1748367604, 0.1261619656, 0.07890948741, -0.02779895933, -0.1337561758, -0.3706411875, -0.592042563", \
                        "0.3020246132, 0.2749101482, 0.2307846563, 0.1815969136, 0.1338957833, 0.02660127997, -0.07938063406, -0.3161615037, -0.5382001735", \
                        "0.4067761006, 0.3785417254, 0.3338126787, 0.284029456, 0.2355347985, 0.1266825897, 0.02012854079, -0.2166842592, -0.4393672726");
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
