* ==============================================================================
* equalized.spice : a cross-coupled pair with an equalizing nfet between A and
* B, as in a sense amplifier; the switch joins both nodes into one stage
* ==============================================================================

.subckt fs_pairs_equalized A B EQ VGND VNB VPB VPWR
X1 B A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 A B VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X4 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X5 A EQ B   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends fs_pairs_equalized
