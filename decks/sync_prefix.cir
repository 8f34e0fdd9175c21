* flopsettle synchronizer prefix segment
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* two clock cycles, with D moving from its first to its second value between
* them, so the first stage ends at the second value and Q at the first
vclk clk 0 pwl(0 0 %{t_first_start} 0 %{t_first_high} %{vdd} %{t_first_fall} %{vdd} %{t_first_low} 0
+ %{t_second_start} 0 %{t_second_high} %{vdd} %{t_second_fall} %{vdd} %{t_second_low} 0)
vd d 0 pwl(0 %{data_first} %{t_data_start} %{data_first} %{t_data_end} %{data_second})
cload q 0 %{prefix_load}

xdut %{instance}
.end
