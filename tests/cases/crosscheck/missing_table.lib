/* Cross-check case: sky130_fd_sc_hd__dfxtp_1 without its hold_rising fall_constraint table. */
library ("xcheck_missing_table") {
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001330447778;
            rise_capacitance : 0.001330284444;
        }
        pin ("D") {
            direction : "input";
            fall_capacitance : 0.001089498333;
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
            }
        }
    }
}
