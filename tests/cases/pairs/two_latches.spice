* ==============================================================================
* two_latches.spice : two cross-coupled pairs built from one inverter
* subcircuit, one of them a level deeper, with a kit capacitor between them
* ==============================================================================

.subckt fs_pairs_inv A Y VGND VNB VPB VPWR
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends fs_pairs_inv

.subckt fs_pairs_latch P Q VGND VNB VPB VPWR
Xf P Q VGND VNB VPB VPWR fs_pairs_inv
Xb Q P VGND VNB VPB VPWR fs_pairs_inv
.ends fs_pairs_latch

.subckt fs_pairs_two A B VGND VNB VPB VPWR
Xa A B VGND VNB VPB VPWR fs_pairs_latch
Xi1 C D VGND VNB VPB VPWR fs_pairs_inv
Xi2 D C VGND VNB VPB VPWR fs_pairs_inv
Xc A C sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends fs_pairs_two
