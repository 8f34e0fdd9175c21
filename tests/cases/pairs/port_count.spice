* ==============================================================================
* port_count.spice : an instance with one node fewer than its subcircuit's ports
* ==============================================================================

.subckt fs_pairs_inv A Y VGND VNB VPB VPWR
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends fs_pairs_inv

.subckt fs_pairs_ports A B VGND VNB VPB VPWR
X1 A B VGND VNB VPB VPWR fs_pairs_inv
X2 B A VGND VNB VPB fs_pairs_inv
.ends fs_pairs_ports
