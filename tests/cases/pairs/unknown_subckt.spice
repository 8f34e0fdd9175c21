* ==============================================================================
* unknown_subckt.spice : one inverter of the pair is an instance of a
* subcircuit that the netlist does not hold
* ==============================================================================

.subckt fs_pairs_unknown A B VGND VNB VPB VPWR
X1 B A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 B A VGND VNB VPB VPWR fs_pairs_inv
.ends fs_pairs_unknown
