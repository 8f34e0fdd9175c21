* flopsettle latch prefix segment
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* the enable opens and stays open, so the latch passes the old value
vclk clk 0 pwl(0 0 %{t_clock_start} 0 %{t_clock_high} %{vdd})
vd d 0 %{data_old}
cload q 0 %{prefix_load}

xdut %{instance}
.end
