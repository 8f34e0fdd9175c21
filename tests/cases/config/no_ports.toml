# a cell table whose only cell has no ports

[cell.fs_tg_dff_1]
netlist      = "cells/fs_tg_dff_1.spice"
kind         = "ff"
capture_edge = "rise"
timed_delay  = "CLK-Q"
pair         = ["m1", "m2"]
