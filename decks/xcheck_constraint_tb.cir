* flopsettle cross-check testbench, store cycle then capture cycle
.include %{models}
.include cell.spice
.include point.inc
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* The first clock pulse stores the old value from the DC start, and the second
* captures. Ramps are straight, full swing over transition/0.6.
.param ramp_data = %{data_ramp}
vclk clk 0 pwl(0 0 %{t_clock_start} 0 %{t_clock_high} %{vdd} %{t_clock_fall} %{vdd} %{t_clock_low} 0
+ %{clock_start} 0 %{clock_end} %{vdd})
vd d 0 pwl(0 %{data_old} {tdata1-ramp_data/2} %{data_old} {tdata1+ramp_data/2} %{data_new}
+ {tdata2-ramp_data/2} %{data_new} {tdata2+ramp_data/2} %{data_old})
cload q 0 %{load}

xdut %{instance}
.end
