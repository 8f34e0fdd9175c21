/* =============================================================================
 * two_groups.lib : fs_sync2_1 with two ff groups
 * ========================================================================== */
/* Every table value is a round placeholder for the read test only. None is a
 * measured figure, and none may be used for timing. */
library ("two_groups") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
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
            capacitance : 0.002;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            capacitance : 0.001;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("-0.1, -0.2", \
                        "-0.1, -0.2");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("-0.1, -0.2", \
                        "-0.1, -0.2");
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
                cell_rise ("delay_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.1");
                    values("0.2, 0.3", \
                        "0.3, 0.4");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.1");
                    values("0.02, 0.2", \
                        "0.02, 0.2");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.1");
                    values("0.2, 0.3", \
                        "0.3, 0.4");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.1");
                    values("0.02, 0.2", \
                        "0.02, 0.2");
                }
            }
        }
    }
}
