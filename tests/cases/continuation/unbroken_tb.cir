* flopsettle continuation check, unbroken testbench
.include %{models}
.include cell.spice
.include point.inc
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* prefix clock cycle, then the point ramps moved out by the prefix stop time
.param shift = %{t_shift}
.param ramp_clock = {sclk/0.6}
.param ramp_data = {sdata/0.6}
vclk clk 0 pwl(0 0 %{t_clock_start} 0 %{t_clock_high} %{vdd} %{t_clock_fall} %{vdd} %{t_clock_low} 0
+ {shift+tclk-ramp_clock/2} 0 {shift+tclk+ramp_clock/2} %{vdd})
vd d 0 pwl(0 %{data_old} {shift+tdata1-ramp_data/2} %{data_old} {shift+tdata1+ramp_data/2} %{data_new}
+ {shift+tdata2-ramp_data/2} %{data_new} {shift+tdata2+ramp_data/2} %{data_old})
cload q 0 {cload}

xdut %{instance}
.end
