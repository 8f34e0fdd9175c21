# a cell table whose third table has no closing quote

[cell.fs_tg_dff_1]
netlist      = "cells/fs_tg_dff_1.spice
kind         = "ff"
