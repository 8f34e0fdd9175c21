# ==============================================================================
# corners.toml : one corner and one grid point for the failed-cell test
# ==============================================================================

kit_library = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
kit_liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
kit_lef     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[corner.tt_025C_1v80]
process = "tt"
temp    = 25.0
vdd     = 1.80

[options.nominal]
method        = "trap"
reltol        = 1e-4
abstol        = 1e-14
vntol         = 1e-9
maxstep_scale = 1.0

# times in ns, loads in pF
[grid]
transition  = [0.0531329]
load        = [0.00343455]
constraint  = [0.0531329]
