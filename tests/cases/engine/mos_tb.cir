* MOS node walk testbench
.include mos_cell.spice
vvpwr vpwr 0 1.8
vin in 0 pwl(0 0 100p 1.8)
rin in a 50
xbuf a q vpwr 0 buf
mpull q a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
cload q 0 2f
vvpb vpb 0 1.8
.end
