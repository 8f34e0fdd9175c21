* ==============================================================================
* fs_jam_latch_1.spice : clocked jam latch, transparent while CLK is high
* ==============================================================================
* Widths and lengths are in um, because the kit's models set scale=1.0u.
* Drain and source geometry is that of a typical extracted kit flip-flop: an
* end diffusion of 0.26 um (ad = 0.26 w, pd = 2 (w + 0.26)) and a diffusion
* shared with a neighbour of 0.135 um (ad = 0.135 w, pd = w + 0.27).

.subckt fs_jam_latch_1 CLK D VGND VNB VPB VPWR Q

* input inverter: D -> dn
X1  dn D VGND VNB      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1092  pd=1.36 as=0.0567  ps=0.69
X2  dn D VPWR VPB      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1092  pd=1.36 as=0.0567  ps=0.69

* write stacks: la pulled low by D, lb by dn, while CLK is high
X3  la CLK sa VNB      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1134  pd=1.11 as=0.1134  ps=1.11
X4  sa D VGND VNB      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1134  pd=1.11 as=0.1134  ps=1.11
X5  lb CLK sb VNB      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1134  pd=1.11 as=0.1134  ps=1.11
X6  sb dn VGND VNB     sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1134  pd=1.11 as=0.1134  ps=1.11

* cross-coupled pair: lb -> la and la -> lb
X7  la lb VGND VNB     sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.0864  pd=0.91 as=0.0864  ps=0.91
X8  la lb VPWR VPB     sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2184  pd=2.2  as=0.1134  ps=1.11
X9  lb la VGND VNB     sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.0864  pd=0.91 as=0.0864  ps=0.91
X10 lb la VPWR VPB     sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2184  pd=2.2  as=0.1134  ps=1.11

* output inverter: la -> Q, its threshold skewed below the pair's saddle
X11 Q la VGND VNB      sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.26    pd=2.52 as=0.135   ps=1.27
X12 Q la VPWR VPB      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1092  pd=1.36 as=0.0567  ps=0.69

.ends fs_jam_latch_1
