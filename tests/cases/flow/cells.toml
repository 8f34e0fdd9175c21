# ==============================================================================
# cells.toml : a good flip-flop and one whose netlist ngspice refuses
# ==============================================================================

sample = ["fs_tg_dff_1", "fs_broken_dff_1"]
handoff_sample = ["fs_tg_dff_1"]

[cell.fs_tg_dff_1]
netlist      = "cells/fs_tg_dff_1.spice"
kind         = "ff"
ports        = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
clock        = "CLK"
data         = "D"
output       = "Q"
capture_edge = "rise"
timed_delay  = "CLK-Q"
pair         = ["m1", "m2"]
hold_state   = { CLK = 1 }
slave_pair   = ["s1", "s2"]
slave_state  = { CLK = 0 }
liberty      = "ff"

[cell.fs_broken_dff_1]
netlist      = "cells/fs_broken_dff_1.spice"
kind         = "ff"
ports        = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
clock        = "CLK"
data         = "D"
output       = "Q"
capture_edge = "rise"
timed_delay  = "CLK-Q"
pair         = ["D", "Q"]
hold_state   = { CLK = 1 }
liberty      = "ff"
