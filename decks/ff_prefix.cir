* flopsettle flip-flop prefix segment
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* one clock cycle that stores the old value
vclk clk 0 pwl(0 0 %{t_clock_start} 0 %{t_clock_high} %{vdd} %{t_clock_fall} %{vdd} %{t_clock_low} 0)
vd d 0 %{data_old}
cload q 0 %{prefix_load}

xdut %{instance}
.end
