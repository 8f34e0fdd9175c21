* ==============================================================================
* fs_broken_dff_1.spice : a cell that ngspice refuses to read
* ==============================================================================
* X1 lacks its body node, so ngspice finds no subcircuit of that name with
* three ports and fails every session of the cell.

.subckt fs_broken_dff_1 CLK D VGND VNB VPB VPWR Q
X1 Q D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends fs_broken_dff_1
