* kit flip-flop, one capture of a 1
%{models_line}
.include cell.spice
.temp 25
.option method=trap reltol=1e-4 abstol=1e-14 vntol=1e-9
vvpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 0.2n 0 0.25n 1.8 0.7n 1.8 0.75n 0 1.2n 0 1.25n 1.8)
vd d 0 pwl(0 0 0.9n 0 0.95n 1.8)
cload q 0 3.43455f
xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
.end
