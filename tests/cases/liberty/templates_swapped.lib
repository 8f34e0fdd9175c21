/* =============================================================================
 * templates_swapped.lib : kit templates in reverse order
 * ========================================================================== */
library ("flopsettle__tt_025C_1v80") {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200000;
    }
}
