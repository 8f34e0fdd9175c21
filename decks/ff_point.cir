* flopsettle flip-flop point
.include %{models}
.include cell.spice
.include point.inc
.include prefix.ic
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* ramps in local time, full swing over transition/0.6 (20 to 80 percent)
.param ramp_clock = {sclk/0.6}
.param ramp_data = {sdata/0.6}
vclk clk 0 pwl(0 0 {tclk-ramp_clock/2} 0 {tclk+ramp_clock/2} %{vdd}%{clock_fall})
vd d 0 pwl(0 %{data_old} {tdata1-ramp_data/2} %{data_old} {tdata1+ramp_data/2} %{data_new}
+ {tdata2-ramp_data/2} %{data_new} {tdata2+ramp_data/2} %{data_old})
cload q 0 {cload}
%{burst}

xdut %{instance}
.end
