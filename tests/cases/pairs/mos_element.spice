* ==============================================================================
* mos_element.spice : a cross-coupled pair drawn as MOSFET elements, not as
* instances of the kit's devices
* ==============================================================================

.subckt fs_pairs_mos A B VGND VNB VPB VPWR
M1 B A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
M2 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
M3 A B VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
M4 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends fs_pairs_mos
