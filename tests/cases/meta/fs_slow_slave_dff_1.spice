* ==============================================================================
* fs_slow_slave_dff_1.spice : fs_tg_dff_1 with a slave loop 1.5 times slower
* ==============================================================================
* A planted case of the hand-off issue: the netlist of cells/fs_tg_dff_1.spice
* with 3.1 fF from each slave node to VGND, which makes the slave loop's tau_ic
* 1.5 times its master's at tt_025C_1v80. tests/test_meta.py measures both.

.subckt fs_slow_slave_dff_1 CLK D VGND VNB VPB VPWR Q

* clock inverters: CLK -> clkn -> clkp
X1  clkn CLK VGND VNB   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1092  pd=1.36 as=0.0567  ps=0.69
X2  clkn CLK VPWR VPB   sky130_fd_pr__pfet_01v8_hvt  w=0.64 l=0.15 ad=0.1664  pd=1.8  as=0.0864  ps=0.91
X3  clkp clkn VGND VNB  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1092  pd=1.36 as=0.0567  ps=0.69
X4  clkp clkn VPWR VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.64 l=0.15 ad=0.1664  pd=1.8  as=0.0864  ps=0.91

* input inverter: D -> din
X5  din D VGND VNB      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.1092  ps=1.36
X6  din D VPWR VPB      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.1092  ps=1.36

* master input gate: din -> m1, conducts while CLK is low
X7  din clkn m1 VNB     sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X8  din clkp m1 VPB     sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69

* master loop: forward inverter m1 -> m2, feedback inverter m2 -> mfeed,
* feedback gate mfeed -> m1 conducts while CLK is high
X9  m2 m1 VGND VNB      sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.0864  pd=0.91 as=0.0864  ps=0.91
X10 m2 m1 VPWR VPB      sky130_fd_pr__pfet_01v8_hvt  w=0.75 l=0.15 ad=0.10125 pd=1.02 as=0.10125 ps=1.02
X11 mfeed m2 VGND VNB   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X12 mfeed m2 VPWR VPB   sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X13 mfeed clkp m1 VNB   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X14 mfeed clkn m1 VPB   sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69

* slave input gate: m2 -> s1, conducts while CLK is high
X15 m2 clkp s1 VNB      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X16 m2 clkn s1 VPB      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69

* slave loop: forward inverter s1 -> s2, feedback inverter s2 -> sfeed,
* feedback gate sfeed -> s1 conducts while CLK is low
X17 s2 s1 VGND VNB      sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.169   pd=1.82 as=0.08775 ps=0.92
X18 s2 s1 VPWR VPB      sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.26    pd=2.52 as=0.135   ps=1.27
X19 sfeed s2 VGND VNB   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X20 sfeed s2 VPWR VPB   sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X21 sfeed clkn s1 VNB   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69
X22 sfeed clkp s1 VPB   sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.0567  pd=0.69 as=0.0567  ps=0.69

* output inverter: s2 -> Q
X23 Q s2 VGND VNB       sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.169   pd=1.82 as=0.169   ps=1.82
X24 Q s2 VPWR VPB       sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.26    pd=2.52 as=0.26    ps=2.52

* the planted load of the slave pair
CS1 s1 VGND 3.1f
CS2 s2 VGND 3.1f

.ends fs_slow_slave_dff_1
