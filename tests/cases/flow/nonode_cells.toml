# ==============================================================================
# cells.toml : a pair node that the netlist does not hold
# ==============================================================================

sample = ["fs_tg_dff_1"]
handoff_sample = []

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
slave_pair   = ["s1", "nonode"]
slave_state  = { CLK = 0 }
liberty      = "ff"
