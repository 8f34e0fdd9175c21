* ==============================================================================
* fs_sync2_1.spice : two-flop synchronizer
* ==============================================================================
* The fs_tg_dff_1 subcircuit is not included here. The testbench places it
* beside this file.

.subckt fs_sync2_1 CLK D VGND VNB VPB VPWR Q

* first stage: D -> q1
X1 CLK D  VGND VNB VPB VPWR q1 fs_tg_dff_1

* second stage: q1 -> Q
X2 CLK q1 VGND VNB VPB VPWR Q  fs_tg_dff_1

.ends fs_sync2_1
