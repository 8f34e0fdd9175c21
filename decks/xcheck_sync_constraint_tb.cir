* flopsettle synchronizer cross-check testbench, two store cycles then capture
.include %{models}
.include cell.spice
.include point.inc
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* The first clock pulse stores the old value in the first stage, the second
* moves it on to Q, and the third rise captures. Ramps are straight, full
* swing over transition/0.6.
.param ramp_data = %{data_ramp}
vclk clk 0 pwl(0 0 %{t_first_start} 0 %{t_first_high} %{vdd} %{t_first_fall} %{vdd} %{t_first_low} 0
+ %{t_second_start} 0 %{t_second_high} %{vdd} %{t_second_fall} %{vdd} %{t_second_low} 0
+ %{clock_start} 0 %{clock_end} %{vdd})
vd d 0 pwl(0 %{data_old} {tdata1-ramp_data/2} %{data_old} {tdata1+ramp_data/2} %{data_new}
+ {tdata2-ramp_data/2} %{data_new} {tdata2+ramp_data/2} %{data_old})
cload q 0 %{load}

xdut %{instance}
.end
