* ==============================================================================
* supply_ports.spice : a cross-coupled pair between the supply ports KAPWR and
* VSS, which Liberty names a supply and a ground; the pfets' sources share
* KAPWR and the nfets' sources VSS, which must join no stage
* ==============================================================================

.subckt fs_pairs_supplies A B VSS VNB VPB KAPWR
X1 B A VSS   VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X2 B A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 A B VSS   VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
X4 A B KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
C1 A B 0.2f
.ends fs_pairs_supplies
