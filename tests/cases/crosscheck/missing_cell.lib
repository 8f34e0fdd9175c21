/* Cross-check case: the library holds fs_tg_dff_1 only, no sky130_fd_sc_hd__dfxtp_1. */
library ("xcheck_missing_cell") {
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("fs_tg_dff_1") {
        pin ("CLK") {
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001330456667;
            rise_capacitance : 0.001330276667;
        }
        pin ("D") {
            direction : "input";
            fall_capacitance : 0.001089578889;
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
    }
}
