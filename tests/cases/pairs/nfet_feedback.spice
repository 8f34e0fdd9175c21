* ==============================================================================
* nfet_feedback.spice : inverter A -> B, while B feeds back to A through a
* single nfet to VGND; B gates no pfet of A's stage, so A and B are no loop
* ==============================================================================

.subckt fs_pairs_nfet A B VGND VNB VPB VPWR
X1 B A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 A B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends fs_pairs_nfet
