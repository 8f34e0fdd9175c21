/* =============================================================================
 * missing_value.lib : attribute without a value
 * ========================================================================== */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    nom_voltage : ;
    nom_temperature : 25.000000000;

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200000;
    }
}
