* ==============================================================================
* fs_broken_dff_1.spice : a cell that ngspice refuses to read
* ==============================================================================
* The subcircuit itself is well formed, with D and Q cross-coupled so that its
* pair passes the checks made before any session. Xstray after it stands at
* the top level, an instance of a subcircuit that no file defines, so ngspice
* fails every session of the cell on an unknown subcircuit.

.subckt fs_broken_dff_1 CLK D VGND VNB VPB VPWR Q
X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 D Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 D Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends fs_broken_dff_1

Xstray Q D VGND fs_missing_1
