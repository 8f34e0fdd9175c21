* memory testbench: one kit inverter on the model subset
.include %{models}
.include point.inc
vvpwr vpwr 0 1.8
vx in 0 pwl(0 0 {width} 1.8)
xn n in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp n in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
cx n 0 1f
.end
