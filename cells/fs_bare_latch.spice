* ==============================================================================
* fs_bare_latch.spice : cross-coupled inverter pair, ports A and B only
* ==============================================================================
* Widths and lengths are in um, because the kit's models set scale=1.0u.
* Drain and source geometry is that of fs_jam_latch_1: an end diffusion of
* 0.26 um (ad = 0.26 w, pd = 2 (w + 0.26)) and a diffusion shared with a
* neighbour of 0.135 um (ad = 0.135 w, pd = w + 0.27). The two nfets share
* VGND and the two pfets share VPWR, while A and B are end diffusions.

.subckt fs_bare_latch A B VGND VNB VPB VPWR

* inverter A -> B
X1 B A VGND VNB     sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X2 B A VPWR VPB     sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2184 pd=2.2 as=0.1134 ps=1.11

* inverter B -> A
X3 A B VGND VNB     sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X4 A B VPWR VPB     sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2184 pd=2.2 as=0.1134 ps=1.11

.ends fs_bare_latch
