/* Cross-check case: sky130_fd_sc_hd__dfxtp_1 cut off inside a values statement. */
library ("xcheck_garbled") {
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
