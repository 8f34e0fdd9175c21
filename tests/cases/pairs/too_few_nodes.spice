* ==============================================================================
* too_few_nodes.spice : a cross-coupled pair whose last pfet lacks its body
* ==============================================================================

.subckt fs_pairs_short A B VGND VNB VPB VPWR
X1 B A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 A B VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X4 A B VPWR     sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends fs_pairs_short
