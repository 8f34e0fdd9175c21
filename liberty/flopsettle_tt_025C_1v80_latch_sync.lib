/*
 * flopsettle_tt_025C_1v80
 * Written by flopsettle 0.1.0, run-20261222T062456Z.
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

    cell ("fs_jam_latch_1") {
        area : 0.0;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "CLK";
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
            capacitance : 0.001664945556;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001668882222;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001661008889;
        }
        pin ("D") {
            capacitance : 0.002279324722;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002277180556;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002281468889;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.1008516164, 0.1149509589, 0.1390704685, 0.1680809198, 0.1956306649, 0.2554953756, 0.31183731, 0.434401164, 0.5508814935", \
                        "0.1164003168, 0.1304996592, 0.1546691689, 0.1836296202, 0.211258264, 0.2710729747, 0.3273649091, 0.4497547722, 0.5661107375", \
                        "0.1463503168, 0.1604996592, 0.1848394769, 0.2135376883, 0.2409883844, 0.3003482134, 0.3564227594, 0.4783054469, 0.5943395603", \
                        "0.1930011813, 0.2066931443, 0.2298433782, 0.256861094, 0.2832801316, 0.3414892156, 0.3968425749, 0.5178418995, 0.6333971384", \
                        "0.2445224545, 0.2571940519, 0.2782555761, 0.3035531478, 0.3288599402, 0.3855517363, 0.4401484278, 0.5604347768, 0.6757914808", \
                        "0.3053792389, 0.3165323065, 0.3351720427, 0.3586595221, 0.3828034394, 0.4378419382, 0.4914796678, 0.6109244881, 0.7261231288", \
                        "0.3665640101, 0.3761666905, 0.3925152618, 0.4141780052, 0.4373659815, 0.4910049252, 0.5437898179, 0.6622809019, 0.777296435", \
                        "0.4892902433, 0.4959805177, 0.5076433794, 0.5260104262, 0.5472569201, 0.5985056483, 0.6498807813, 0.7668072858, 0.881350029", \
                        "0.6309547199, 0.6342970549, 0.6407592837, 0.65531025, 0.6744006629, 0.7231247447, 0.7731260182, 0.8886087264, 1.002873611", \
                        "0.772710549, 0.7727339479, 0.7740321537, 0.7848212647, 0.8018076465, 0.8479878647, 0.8966371117, 1.010899652, 1.124900756", \
                        "1.056331728, 1.049744845, 1.040776093, 1.04408926, 1.056930863, 1.098110273, 1.144098526, 1.255810551, 1.369301687");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.1453625, 0.1636081871, 0.1955375077, 0.2290528903, 0.2579717333, 0.313792396, 0.3618351668, 0.457179133, 0.5409392629", \
                        "0.1601831739, 0.1784288611, 0.2102894837, 0.2437461114, 0.2726649545, 0.3284856171, 0.376478388, 0.4718223541, 0.5556324841", \
                        "0.185648552, 0.2038442392, 0.2357713514, 0.2692279791, 0.2981468222, 0.3540807514, 0.4021738203, 0.497638989, 0.581499119", \
                        "0.2262932202, 0.2440052365, 0.2751350327, 0.3080230539, 0.3366556645, 0.3922804093, 0.4402403782, 0.5354997561, 0.6193098861", \
                        "0.2707429343, 0.2876594189, 0.3176388532, 0.349370514, 0.3773419825, 0.4320252127, 0.4793635678, 0.5740485595, 0.6576698794", \
                        "0.323072771, 0.3389768797, 0.3675475226, 0.3979831561, 0.4252084636, 0.4785622812, 0.5250087812, 0.618383491, 0.7013306623", \
                        "0.3755380212, 0.3906701568, 0.41781962, 0.4469888332, 0.473381063, 0.5253432968, 0.5707488916, 0.6627433605, 0.744898157", \
                        "0.4808383941, 0.494182597, 0.5185255141, 0.5451539076, 0.570053822, 0.6192258263, 0.6626202541, 0.7514799529, 0.8316188883", \
                        "0.6025060677, 0.6137716491, 0.6347507222, 0.658280319, 0.6813853708, 0.7274696172, 0.768462841, 0.853747983, 0.9315431617", \
                        "0.7242953496, 0.7334450999, 0.7510662737, 0.7714633528, 0.7926466353, 0.8353736222, 0.8740297274, 0.9558568073, 1.031216608", \
                        "0.9680512314, 0.9729625092, 0.9838649197, 0.9980112281, 1.015370658, 1.051343334, 1.08498992, 1.15920741, 1.229730726");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.07814331055, -0.09309116638, -0.1186216846, -0.1482576645, -0.176004133, -0.2359392722, -0.2923445301, -0.4148965485, -0.5313420614", \
                        "-0.09632912, -0.1112880172, -0.1368894421, -0.1664856049, -0.1941228796, -0.2539918596, -0.3103045317, -0.4326360144, -0.5489389374", \
                        "-0.1317356396, -0.146672895, -0.1720770158, -0.2011479265, -0.2286993853, -0.2881667971, -0.3441982715, -0.4662686261, -0.5824996196", \
                        "-0.1729672752, -0.1876335411, -0.2120614717, -0.2409137212, -0.2687373224, -0.3287697313, -0.3852943604, -0.5080071368, -0.6245834553", \
                        "-0.2112231137, -0.2253347936, -0.2491417885, -0.2780060291, -0.3062487661, -0.3674507817, -0.4248086646, -0.5492440119, -0.6669835866", \
                        "-0.2523034333, -0.2660759848, -0.2894429974, -0.3184923295, -0.3472805832, -0.409985958, -0.4685169584, -0.5949989005, -0.7144185106", \
                        "-0.2912418169, -0.3048471804, -0.3279598197, -0.3571675879, -0.3865917018, -0.4509303427, -0.5107927938, -0.6394385399, -0.7605931379", \
                        "-0.3650619455, -0.378480009, -0.401331832, -0.4309709219, -0.4615349643, -0.5292225611, -0.5919899397, -0.7255501898, -0.8503031709", \
                        "-0.4460949131, -0.4593884645, -0.4820915635, -0.5121515497, -0.5439184198, -0.6152630444, -0.681527699, -0.8210178844, -0.9502195211", \
                        "-0.5246212555, -0.5378718017, -0.5604550715, -0.5910036027, -0.6236249541, -0.6984309531, -0.7680834622, -0.9135425018, -1.047216228", \
                        "-0.6773511251, -0.6904857856, -0.7130618282, -0.7440898613, -0.7781576153, -0.8584983732, -0.9344590503, -1.091792366, -1.234039307");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.1396993001, -0.1583224402, -0.1908229486, -0.2247830811, -0.2540668222, -0.310515575, -0.3589059739, -0.454928922, -0.5391227722", \
                        "-0.1542749982, -0.1728592443, -0.2052947137, -0.2393284963, -0.2686318084, -0.3250640213, -0.3735061172, -0.4695608521, -0.5538123106", \
                        "-0.1803913934, -0.1989828086, -0.2314702315, -0.2654061276, -0.2946772415, -0.3512429712, -0.3997253871, -0.4957133207, -0.5799562", \
                        "-0.2174280464, -0.2360214116, -0.268510843, -0.3023942487, -0.3316872885, -0.3883406897, -0.4368837453, -0.533030237, -0.6173814524", \
                        "-0.2528868048, -0.2714865567, -0.303978535, -0.3378664263, -0.3673800478, -0.4242560929, -0.4729193375, -0.5693577339, -0.6540789173", \
                        "-0.2915584227, -0.3102390583, -0.3427232716, -0.3766122415, -0.4062792908, -0.4634145893, -0.5122441057, -0.6091779527, -0.6942816372", \
                        "-0.3285299683, -0.3472171229, -0.3797270345, -0.4137051389, -0.4435342239, -0.5009903946, -0.5499232951, -0.6472279352, -0.7326575108", \
                        "-0.3994327874, -0.418072188, -0.450572859, -0.4845558847, -0.5146360474, -0.5728076508, -0.6220681738, -0.7199895116, -0.8060916033", \
                        "-0.4779374287, -0.4965590605, -0.5290265401, -0.5630617517, -0.5933655489, -0.6520669432, -0.7016864691, -0.8003600983, -0.8870724982", \
                        "-0.5544526602, -0.5730383138, -0.6055365449, -0.6395216748, -0.6699263438, -0.7292617065, -0.7790865063, -0.8781452657, -0.9654933079", \
                        "-0.7036445618, -0.7222996034, -0.75471739, -0.7887657005, -0.8193556204, -0.879645904, -0.9299119746, -1.029531129, -1.117584229");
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
                    values("0.1040992, 0.1220192, 0.1428534, 0.1627107, 0.213391, 0.2634079, 0.3932555, 0.5221643, 1.193758, 2.949208", \
                        "0.1088519, 0.1267372, 0.1475483, 0.1673864, 0.218, 0.26796, 0.3977479, 0.5266573, 1.198325, 2.953838", \
                        "0.1212152, 0.1389282, 0.1595963, 0.1793257, 0.2296844, 0.2794588, 0.4090373, 0.537933, 1.209876, 2.965687", \
                        "0.1540921, 0.1713218, 0.1916476, 0.2111683, 0.2611673, 0.3107129, 0.4400017, 0.5688419, 1.241214, 2.997707", \
                        "0.1927432, 0.2097028, 0.2298251, 0.2492213, 0.2990113, 0.3484182, 0.4774808, 0.6062076, 1.278617, 3.035556", \
                        "0.2292794, 0.2463842, 0.2664003, 0.2857039, 0.3353397, 0.3846472, 0.5135427, 0.6421692, 1.31447, 3.07165", \
                        "0.3076035, 0.3248176, 0.3447746, 0.3639812, 0.413451, 0.462599, 0.5912267, 0.7196835, 1.391655, 3.149018", \
                        "0.3814056, 0.3986626, 0.4184806, 0.4375686, 0.4868572, 0.535976, 0.6644474, 0.7927843, 1.464467, 3.221796", \
                        "0.5423657, 0.5596351, 0.5792313, 0.5981428, 0.6471097, 0.6960038, 0.8242668, 0.9524984, 1.623688, 3.380742", \
                        "0.6961287, 0.713375, 0.7328239, 0.7516211, 0.8003774, 0.8491227, 0.9771183, 1.105214, 1.776163, 3.532925");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.047675, 0.065481, 0.089154, 0.113629, 0.180524, 0.249094, 0.430391, 0.612127, 1.564927, 4.062121", \
                        "0.047541, 0.065365, 0.089076, 0.113579, 0.180514, 0.249092, 0.43039, 0.612127, 1.564927, 4.062121", \
                        "0.047044, 0.064957, 0.088813, 0.113421, 0.18048, 0.249083, 0.43039, 0.612127, 1.564926, 4.062121", \
                        "0.046246, 0.064355, 0.088439, 0.1132, 0.180431, 0.249068, 0.43039, 0.612127, 1.564926, 4.062121", \
                        "0.046437, 0.064251, 0.088311, 0.113106, 0.180405, 0.24906, 0.430389, 0.612127, 1.564926, 4.062121", \
                        "0.047624, 0.065041, 0.088718, 0.113284, 0.180395, 0.249053, 0.430388, 0.612127, 1.564926, 4.062121", \
                        "0.049341, 0.066189, 0.089476, 0.113794, 0.18058, 0.249161, 0.430393, 0.612129, 1.564927, 4.062121", \
                        "0.050603, 0.066888, 0.089776, 0.11393, 0.180673, 0.249272, 0.430532, 0.612179, 1.564927, 4.062121", \
                        "0.052692, 0.067974, 0.090253, 0.114077, 0.180609, 0.249291, 0.430687, 0.612377, 1.564929, 4.062121", \
                        "0.054154, 0.068694, 0.09055, 0.114171, 0.180572, 0.249228, 0.430699, 0.612459, 1.565062, 4.062121");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.1324433, 0.1375078, 0.142712, 0.1470678, 0.1565195, 0.1645303, 0.1826274, 0.1988622, 0.2769481, 0.476511", \
                        "0.1369423, 0.1420079, 0.1472134, 0.1515729, 0.1610273, 0.1690398, 0.1871388, 0.2033745, 0.2814617, 0.4810251", \
                        "0.148895, 0.1539599, 0.1591672, 0.1635287, 0.1729885, 0.1810035, 0.1991056, 0.2153426, 0.293432, 0.4929962", \
                        "0.1808453, 0.1859108, 0.1911209, 0.1954852, 0.2049468, 0.2129632, 0.2310668, 0.2473044, 0.3253944, 0.5249589", \
                        "0.2169505, 0.2220188, 0.2272311, 0.2315935, 0.2410585, 0.2490755, 0.2671795, 0.2834171, 0.3615073, 0.5610717", \
                        "0.2514403, 0.2565112, 0.2617247, 0.2660906, 0.2755588, 0.2835775, 0.3016833, 0.3179217, 0.3960126, 0.5955773", \
                        "0.326122, 0.3310948, 0.3362457, 0.3405779, 0.3500028, 0.3580056, 0.3761079, 0.3923636, 0.4706237, 0.6702493", \
                        "0.3971677, 0.402123, 0.4072603, 0.4115805, 0.4209894, 0.4289801, 0.4470585, 0.4632949, 0.5414765, 0.7413041", \
                        "0.5536659, 0.5586152, 0.5637463, 0.5680647, 0.577467, 0.5854514, 0.6035136, 0.6197352, 0.6978519, 0.8976292", \
                        "0.7043205, 0.7092702, 0.7144034, 0.7187217, 0.7281247, 0.7361096, 0.7541696, 0.770387, 0.8484798, 1.048185");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.01541, 0.018156, 0.021352, 0.024296, 0.031456, 0.038222, 0.055415, 0.072615, 0.166831, 0.424327", \
                        "0.01541, 0.018163, 0.02135, 0.024296, 0.031455, 0.038222, 0.055415, 0.072614, 0.166831, 0.424328", \
                        "0.015412, 0.018165, 0.021351, 0.0243, 0.031458, 0.038222, 0.055415, 0.072615, 0.166831, 0.424328", \
                        "0.015416, 0.018168, 0.021353, 0.024297, 0.031454, 0.038224, 0.055416, 0.072614, 0.166832, 0.424327", \
                        "0.015423, 0.018164, 0.021359, 0.024306, 0.031458, 0.03822, 0.055415, 0.072616, 0.166831, 0.424328", \
                        "0.015427, 0.018182, 0.021366, 0.024314, 0.031465, 0.038224, 0.055416, 0.072615, 0.16683, 0.424328", \
                        "0.014978, 0.017816, 0.021066, 0.024057, 0.031288, 0.038103, 0.055399, 0.0727, 0.167041, 0.424401", \
                        "0.0149, 0.01774, 0.021006, 0.023995, 0.031216, 0.038025, 0.055303, 0.07257, 0.167088, 0.424628", \
                        "0.014886, 0.017729, 0.02097, 0.023962, 0.031173, 0.037968, 0.05523, 0.072485, 0.166904, 0.424782", \
                        "0.014898, 0.017731, 0.020987, 0.023962, 0.031159, 0.037958, 0.055206, 0.072451, 0.166843, 0.424657");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.1107008, 0.1288685, 0.1498129, 0.1696654, 0.2202859, 0.270254, 0.4000681, 0.5289934, 1.200701, 2.95625", \
                        "0.1153196, 0.1334809, 0.1544201, 0.1742662, 0.2248634, 0.2748115, 0.4046025, 0.5335257, 1.205257, 2.960832", \
                        "0.1257903, 0.1438833, 0.1647538, 0.1845393, 0.2349845, 0.2848233, 0.4145059, 0.5434322, 1.215329, 2.971071", \
                        "0.1517393, 0.1695543, 0.1902077, 0.2098441, 0.2599914, 0.3096222, 0.4390606, 0.5679685, 1.240265, 2.996501", \
                        "0.1819071, 0.1995574, 0.2200562, 0.2395895, 0.2895427, 0.339031, 0.4682354, 0.5970465, 1.269479, 3.026138", \
                        "0.2104081, 0.2281791, 0.2486604, 0.2681208, 0.3179385, 0.3673332, 0.4963735, 0.6250895, 1.29749, 3.054429", \
                        "0.2716875, 0.2896429, 0.3101004, 0.3294833, 0.3791353, 0.428402, 0.5571949, 0.6857549, 1.357922, 3.115169", \
                        "0.3291776, 0.3472721, 0.3677127, 0.3870226, 0.4365169, 0.4856929, 0.614356, 0.7428079, 1.414741, 3.172059", \
                        "0.4536263, 0.4719413, 0.4923468, 0.5115372, 0.560778, 0.6097753, 0.7381686, 0.8664948, 1.538023, 3.295223", \
                        "0.5715131, 0.5899743, 0.6103478, 0.6294533, 0.6785162, 0.7273879, 0.8555687, 0.9837588, 1.655038, 3.412039");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.0486755, 0.0663487, 0.0897778, 0.1140564, 0.1806585, 0.2491496, 0.4303948, 0.6121267, 1.5649267, 4.062121", \
                        "0.0486498, 0.0663264, 0.0897642, 0.114046, 0.1806577, 0.24915, 0.4303945, 0.6121269, 1.5649262, 4.062122", \
                        "0.0484775, 0.0661873, 0.0896786, 0.1140031, 0.1806546, 0.2491518, 0.430395, 0.612127, 1.5649261, 4.062121", \
                        "0.0480937, 0.0658929, 0.0895145, 0.1139195, 0.180648, 0.2491551, 0.430396, 0.6121274, 1.5649266, 4.062121", \
                        "0.0485569, 0.0660396, 0.0895175, 0.1139051, 0.1806475, 0.249158, 0.430397, 0.6121277, 1.564926, 4.062121", \
                        "0.049571, 0.0667482, 0.0899476, 0.1141521, 0.1806817, 0.2491619, 0.430397, 0.6121271, 1.564926, 4.062121", \
                        "0.0514175, 0.0680242, 0.090754, 0.1146862, 0.1808736, 0.249266, 0.430426, 0.612128, 1.564927, 4.062121", \
                        "0.052855, 0.06899, 0.091332, 0.115027, 0.180978, 0.249336, 0.430485, 0.612178, 1.564927, 4.062121", \
                        "0.05532, 0.07059, 0.092271, 0.115583, 0.18108, 0.249364, 0.430548, 0.612254, 1.564946, 4.062121", \
                        "0.057115, 0.071715, 0.092912, 0.11596, 0.181154, 0.249372, 0.430538, 0.612285, 1.565008, 4.062121");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.1984442, 0.20353, 0.2087571, 0.213127, 0.2225975, 0.2306152, 0.2487173, 0.2649531, 0.3430393, 0.5426013", \
                        "0.2034344, 0.2085205, 0.2137475, 0.2181171, 0.2275885, 0.2356061, 0.2537083, 0.269944, 0.3480304, 0.5475924", \
                        "0.217046, 0.222131, 0.2273572, 0.2317303, 0.2412, 0.249218, 0.2673206, 0.2835567, 0.3616432, 0.5612053", \
                        "0.2495176, 0.2546021, 0.2598264, 0.2641978, 0.2736698, 0.2816878, 0.2997904, 0.3160267, 0.3941135, 0.5936756", \
                        "0.2834735, 0.2885565, 0.2937819, 0.2981552, 0.3076249, 0.3156433, 0.3337465, 0.349983, 0.4280699, 0.6276322", \
                        "0.3127418, 0.3178229, 0.3230459, 0.3274169, 0.3368889, 0.3449073, 0.3630107, 0.3792473, 0.4573346, 0.6568969", \
                        "0.369374, 0.3744653, 0.3796983, 0.3840781, 0.393569, 0.4016029, 0.4197324, 0.4359834, 0.5140922, 0.7136583", \
                        "0.4177103, 0.4227987, 0.4280303, 0.4324068, 0.4418946, 0.4499254, 0.4680545, 0.4843128, 0.5624955, 0.7621422", \
                        "0.5135825, 0.5186685, 0.5238996, 0.5282763, 0.5377606, 0.5457898, 0.563914, 0.5801664, 0.6583165, 0.8580233", \
                        "0.5977318, 0.6028189, 0.608051, 0.6124284, 0.6219143, 0.6299442, 0.6480683, 0.6643195, 0.7424592, 0.9421306");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.0154119, 0.0181487, 0.0213385, 0.0242814, 0.0314396, 0.0382088, 0.0554076, 0.0726118, 0.1668312, 0.424328", \
                        "0.0154118, 0.0181457, 0.0213381, 0.0242833, 0.0314402, 0.0382069, 0.0554073, 0.0726116, 0.166831, 0.4243283", \
                        "0.0154108, 0.0181558, 0.0213352, 0.0242781, 0.0314387, 0.038211, 0.0554095, 0.0726104, 0.1668312, 0.4243279", \
                        "0.0154082, 0.0181514, 0.0213343, 0.0242838, 0.0314419, 0.0382075, 0.055409, 0.0726113, 0.1668304, 0.4243283", \
                        "0.0154116, 0.018157, 0.0213362, 0.0242801, 0.0314406, 0.0382121, 0.0554101, 0.0726112, 0.1668313, 0.424328", \
                        "0.0154123, 0.0181571, 0.0213382, 0.0242876, 0.0314447, 0.0382097, 0.0554102, 0.0726121, 0.1668308, 0.4243275", \
                        "0.015464, 0.018211, 0.021395, 0.024346, 0.031509, 0.038282, 0.055479, 0.072673, 0.166859, 0.424334", \
                        "0.015465, 0.018204, 0.021395, 0.024342, 0.031502, 0.038273, 0.055489, 0.072708, 0.166992, 0.42443", \
                        "0.015473, 0.018216, 0.021401, 0.02434, 0.031498, 0.038266, 0.055469, 0.072681, 0.166957, 0.424602", \
                        "0.015487, 0.018229, 0.021412, 0.02435, 0.031504, 0.038269, 0.055467, 0.072675, 0.166932, 0.424558");
                }
            }
        }
    }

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
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.04553622664, 0.06042896206, 0.08042896206, 0.09799257668, 0.1117613784, 0.1346745536, 0.1499201541, 0.1693202795, 0.1758572474", \
                        "0.03205150727, 0.0470172056, 0.06657693366, 0.08347630344, 0.09662862606, 0.1186861887, 0.1334820992, 0.1523049102, 0.1583252973", \
                        "0.02250507191, 0.03736319731, 0.05598017715, 0.07155209472, 0.08357031129, 0.1035972662, 0.1170094588, 0.1336799731, 0.1384932972", \
                        "0.01709600555, 0.03178591486, 0.04990996418, 0.06486447163, 0.07632129256, 0.09530148373, 0.1078412619, 0.1228902135, 0.1264302612", \
                        "0.01409583797, 0.02863574728, 0.04644561763, 0.06108390237, 0.07221264742, 0.09053234409, 0.1026064325, 0.116872894, 0.11971388", \
                        "0.01229256568, 0.02668247498, 0.04430316732, 0.05867124819, 0.06954685886, 0.0873592713, 0.09912211357, 0.1126835717, 0.1151054656", \
                        "0.01175777902, 0.02602690322, 0.04347513956, 0.05769322044, 0.06837190941, 0.08579139734, 0.09717027286, 0.1103542332, 0.1125223961", \
                        "0.01324076056, 0.02725964518, 0.04442360118, 0.05839482046, 0.06892066369, 0.08576689391, 0.09672533555, 0.1092580588, 0.1110263711", \
                        "0.01775499344, 0.03163519932, 0.04848956697, 0.06233320528, 0.07255031803, 0.08916422047, 0.09974142762, 0.1116934915, 0.113191675", \
                        "0.02434869923, 0.03799102481, 0.05466110515, 0.06839263301, 0.07850791689, 0.09479739612, 0.105093016, 0.116722993, 0.118013799", \
                        "0.04152715662, 0.05488940194, 0.07118300932, 0.08476453718, 0.09472982105, 0.1106474918, 0.1206996316, 0.1316209272, 0.1325683804");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("0.1002826912, 0.1190369933, 0.1512669498, 0.1886808279, 0.2248178939, 0.2994728854, 0.3636005324, 0.4886840845, 0.5947932676", \
                        "0.08310885163, 0.1018426787, 0.1341643846, 0.1717851565, 0.2080463453, 0.2824732365, 0.3465465399, 0.4717794526, 0.5780566523", \
                        "0.06543399463, 0.08402150305, 0.1163700468, 0.1540878523, 0.1901391214, 0.2639709191, 0.3275731989, 0.4523104505, 0.5586757753", \
                        "0.05189081458, 0.07053085208, 0.1029512096, 0.1405200191, 0.1762684513, 0.2498111965, 0.3133037046, 0.43805831, 0.5447834105", \
                        "0.04172901217, 0.06042720445, 0.09287886455, 0.1303656946, 0.1659322623, 0.2391653247, 0.3025165929, 0.4273942099, 0.5344356312", \
                        "0.0326993608, 0.05151521837, 0.08397457088, 0.1212570417, 0.1565659297, 0.2296244219, 0.292913829, 0.4177272279, 0.5250436926", \
                        "0.02552922961, 0.04453453066, 0.07703418785, 0.1141478445, 0.1492131866, 0.2220172489, 0.2852337446, 0.4101105278, 0.5175387343", \
                        "0.01513702225, 0.03438925931, 0.06704344181, 0.1039668536, 0.1386895662, 0.2110401014, 0.2740549879, 0.3989399647, 0.5065905469", \
                        "0.007546578331, 0.02708037423, 0.05988926174, 0.09671389983, 0.1312032617, 0.2032057684, 0.2660181287, 0.3907886807, 0.4985158495", \
                        "0.003422201323, 0.02313707746, 0.05598087523, 0.09270464903, 0.1271019851, 0.1988711296, 0.2615382765, 0.3861944258, 0.4939655873", \
                        "0.002560786417, 0.02224813713, 0.05507592829, 0.09169373854, 0.1258427764, 0.1973070967, 0.2597649708, 0.3842499051, 0.4921045266");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.02815410306, -0.04303218359, -0.06186615121, -0.07703990393, -0.08842805448, -0.1062734797, -0.117168444, -0.1277676199, -0.1265396484", \
                        "-0.0192140967, -0.03402842596, -0.05208302597, -0.0664866627, -0.07733805484, -0.09456822111, -0.1051956497, -0.1157345295, -0.1147982648", \
                        "-0.01283513149, -0.02749476866, -0.04504224517, -0.05888274, -0.06921902282, -0.08577978771, -0.09613335222, -0.1063988216, -0.1054625569", \
                        "-0.009196282022, -0.02365628332, -0.04091868684, -0.05451116267, -0.06470030888, -0.08084576, -0.09093537606, -0.1010406535, -0.1001543889", \
                        "-0.007423528955, -0.02174141757, -0.03885485934, -0.05230670034, -0.06233037375, -0.07825432538, -0.08816623359, -0.09814419038, -0.09730792572", \
                        "-0.006820666087, -0.02097789704, -0.03794635293, -0.05132682314, -0.06123690011, -0.07694858527, -0.08673049317, -0.09659024778, -0.09580398312", \
                        "-0.007240793838, -0.02132434104, -0.03814748053, -0.05147795073, -0.06131633482, -0.07687929334, -0.08654983593, -0.09631699976, -0.0955807351", \
                        "-0.01036683511, -0.02421228261, -0.04077399968, -0.05405446988, -0.06381870091, -0.07913356934, -0.08866126908, -0.09827124365, -0.09758497899", \
                        "-0.01637992288, -0.02991762529, -0.04642934236, -0.05965981256, -0.06928276589, -0.08445949502, -0.0938070976, -0.1032513402, -0.1026150756", \
                        "-0.02412064891, -0.03760835133, -0.05382149101, -0.06705196122, -0.07662491455, -0.09167892245, -0.1009285663, -0.1101826154, -0.1095463508", \
                        "-0.04328244775, -0.05642789465, -0.07237849631, -0.08555896651, -0.09506365768, -0.1098582131, -0.1190042442, -0.1279165346, -0.127183661");
                }
                fall_constraint ("flopsettle_related_pin_transition_11x9") {
                    index_1("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    values("-0.04906518121, -0.06779482912, -0.1002638709, -0.137424522, -0.1711691998, -0.236959841, -0.292674203, -0.3993335875, -0.4886695702", \
                        "-0.03555117354, -0.05429747414, -0.08696252364, -0.1242171819, -0.1582167639, -0.2249519503, -0.2817608903, -0.3912168542, -0.4833753313", \
                        "-0.02023080052, -0.0388116852, -0.07117828655, -0.108084029, -0.1421847509, -0.2096245311, -0.2675522793, -0.3802185623, -0.4758229274", \
                        "-0.007803440376, -0.026592108, -0.05887786149, -0.09553841001, -0.1295288788, -0.1971558606, -0.2555834224, -0.3700361913, -0.467582262", \
                        "0.001976482381, -0.01715527051, -0.04948141093, -0.08599988088, -0.1198671557, -0.1875053816, -0.2461418404, -0.3613243096, -0.4599271508", \
                        "0.01093845217, -0.008602787917, -0.04108613118, -0.07751037297, -0.1111765015, -0.1788345335, -0.2376071348, -0.3534528067, -0.4527870154", \
                        "0.01797701314, -0.001770554479, -0.03442821365, -0.0708414831, -0.104460257, -0.172040834, -0.2308561878, -0.3471882615, -0.4471015669", \
                        "0.02807589154, 0.00817396664, -0.02475548908, -0.06121015186, -0.09474679865, -0.1622602736, -0.2210597115, -0.3378549319, -0.4386147977", \
                        "0.03515342536, 0.01518911709, -0.01786486419, -0.05432868124, -0.08782686305, -0.1553569984, -0.2141527721, -0.3312098589, -0.4325330864", \
                        "0.03870217811, 0.018831508, -0.01423129102, -0.05062051894, -0.08407340996, -0.1516349828, -0.2104380362, -0.3276871547, -0.4294099957", \
                        "0.03888782866, 0.0192112098, -0.01372873179, -0.04979447964, -0.08306646263, -0.1506124027, -0.2094386501, -0.3269589943, -0.4292569502");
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
                cell_rise ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.1930766, 0.2001318, 0.2087763, 0.2171687, 0.2386039, 0.2596028, 0.3139918, 0.3680283, 0.6499857, 1.387723", \
                        "0.1977594, 0.2048145, 0.2134602, 0.2218516, 0.2432874, 0.2642862, 0.3186749, 0.3727114, 0.6546689, 1.392406", \
                        "0.2084231, 0.2154781, 0.2241235, 0.232515, 0.2539502, 0.274949, 0.3293379, 0.3833743, 0.6653316, 1.403069", \
                        "0.2299914, 0.2370465, 0.2456912, 0.2540834, 0.275518, 0.2965166, 0.350905, 0.4049412, 0.6868987, 1.424636", \
                        "0.2476068, 0.2546619, 0.2633064, 0.2716984, 0.2931324, 0.3141305, 0.3685183, 0.4225542, 0.7045128, 1.442251", \
                        "0.2608528, 0.267909, 0.2765548, 0.2849463, 0.3063811, 0.3273789, 0.3817657, 0.4358018, 0.7177616, 1.455501", \
                        "0.2826731, 0.2897291, 0.2983736, 0.3067655, 0.3281988, 0.349196, 0.403582, 0.457618, 0.7395795, 1.477321", \
                        "0.2975617, 0.3046178, 0.313263, 0.3216537, 0.3430859, 0.3640823, 0.4184677, 0.4725036, 0.7544668, 1.49221", \
                        "0.3179043, 0.3249609, 0.3336066, 0.3419957, 0.3634259, 0.3844203, 0.4388038, 0.49284, 0.7748085, 1.512556", \
                        "0.3271467, 0.3342046, 0.3428502, 0.3512384, 0.3726656, 0.3936579, 0.4480399, 0.502077, 0.7840523, 1.521805");
                }
                rise_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.019574, 0.027485, 0.038186, 0.049017, 0.077696, 0.106594, 0.182673, 0.259032, 0.659955, 1.711123", \
                        "0.019574, 0.027484, 0.038183, 0.049019, 0.077695, 0.106595, 0.182672, 0.259031, 0.659955, 1.711123", \
                        "0.019573, 0.027484, 0.038189, 0.049016, 0.077694, 0.106594, 0.182673, 0.259032, 0.659955, 1.711123", \
                        "0.019568, 0.027484, 0.038188, 0.049015, 0.077696, 0.106593, 0.182673, 0.259032, 0.659956, 1.711123", \
                        "0.019569, 0.027485, 0.038188, 0.049015, 0.077696, 0.106593, 0.182673, 0.259032, 0.659956, 1.711123", \
                        "0.019583, 0.027491, 0.038188, 0.049023, 0.077698, 0.106596, 0.182674, 0.259032, 0.659955, 1.711123", \
                        "0.019583, 0.027492, 0.03819, 0.049021, 0.077697, 0.106595, 0.182674, 0.259033, 0.659955, 1.711123", \
                        "0.019586, 0.027494, 0.038195, 0.049022, 0.077697, 0.106595, 0.182675, 0.259032, 0.659956, 1.711123", \
                        "0.019602, 0.027499, 0.038199, 0.049027, 0.077698, 0.106598, 0.182675, 0.259034, 0.659956, 1.711123", \
                        "0.019621, 0.027515, 0.038209, 0.049036, 0.077703, 0.1066, 0.182677, 0.259035, 0.659956, 1.711123");
                }
                cell_fall ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.1747255, 0.1798858, 0.1856108, 0.1906161, 0.2019663, 0.2121262, 0.2368104, 0.2605883, 0.3835844, 0.7054482", \
                        "0.1793807, 0.1845416, 0.1902667, 0.195272, 0.2066226, 0.2167825, 0.2414668, 0.2652446, 0.3882407, 0.7101045", \
                        "0.1902632, 0.1954238, 0.2011495, 0.2061547, 0.217505, 0.2276651, 0.2523494, 0.2761272, 0.3991233, 0.7209871", \
                        "0.2115784, 0.2167374, 0.2224633, 0.2274684, 0.2388181, 0.248978, 0.2736621, 0.2974399, 0.4204359, 0.7422998", \
                        "0.2283898, 0.2335498, 0.2392761, 0.2442813, 0.255631, 0.265791, 0.2904751, 0.3142527, 0.4372488, 0.7591127", \
                        "0.2409664, 0.2461264, 0.2518528, 0.2568578, 0.2682072, 0.278367, 0.3030509, 0.3268285, 0.4498247, 0.7716885", \
                        "0.2613826, 0.2665423, 0.2722678, 0.277273, 0.2886226, 0.2987824, 0.3234666, 0.3472446, 0.4702406, 0.7921046", \
                        "0.274842, 0.2800022, 0.2857276, 0.2907328, 0.3020824, 0.3122422, 0.3369266, 0.3607047, 0.4837009, 0.8055648", \
                        "0.2916773, 0.2968389, 0.3025648, 0.3075701, 0.3189202, 0.32908, 0.353765, 0.3775434, 0.5005398, 0.8224037", \
                        "0.2970375, 0.3021997, 0.3079252, 0.3129306, 0.3242806, 0.3344405, 0.3591258, 0.3829045, 0.5059013, 0.8277653");
                }
                fall_transition ("flopsettle_input_net_transition_10x10") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.0023725, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0618331, 0.162058");
                    values("0.013985, 0.017897, 0.022491, 0.026797, 0.037618, 0.048338, 0.077146, 0.106822, 0.266876, 0.69013", \
                        "0.013983, 0.017899, 0.022492, 0.0268, 0.037619, 0.048337, 0.077148, 0.106821, 0.266876, 0.69013", \
                        "0.013973, 0.017895, 0.022489, 0.026799, 0.037618, 0.048336, 0.077148, 0.106823, 0.266876, 0.69013", \
                        "0.013983, 0.017893, 0.02249, 0.026795, 0.037617, 0.048337, 0.077147, 0.106822, 0.266876, 0.69013", \
                        "0.013973, 0.017886, 0.022488, 0.026792, 0.037614, 0.048335, 0.077148, 0.106823, 0.266876, 0.690131", \
                        "0.013977, 0.017887, 0.022488, 0.026792, 0.037614, 0.048334, 0.077147, 0.106822, 0.266875, 0.690131", \
                        "0.013985, 0.017896, 0.022491, 0.026796, 0.037617, 0.048337, 0.077147, 0.106822, 0.266876, 0.690131", \
                        "0.013987, 0.017898, 0.022492, 0.026796, 0.037616, 0.048337, 0.077147, 0.106822, 0.266876, 0.69013", \
                        "0.013985, 0.017902, 0.022494, 0.026802, 0.037619, 0.048336, 0.077149, 0.106824, 0.266876, 0.69013", \
                        "0.013993, 0.017905, 0.022495, 0.026802, 0.037618, 0.048338, 0.077148, 0.106823, 0.266876, 0.690131");
                }
            }
        }
    }
}
