* flopsettle clock-to-Q point from time zero on the full kit library
.lib %{library} %{section}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* the prefix cycle that stores the old value, then the point's edges
vclk clk 0 pwl(0 0 %{t_clock_start} 0 %{t_clock_high} %{vdd} %{t_clock_fall} %{vdd} %{t_clock_low} 0
+ %{clock_start} 0 %{clock_end} %{vdd})
vd d 0 pwl(0 %{data_old} %{data_start} %{data_old} %{data_end} %{data_new})
cload q 0 %{cload}

xdut %{instance}

.tran %{step} %{stop}
.meas tran tcq trig v(clk) val=%{half} rise=2 targ v(q) val=%{half} %{q_edge}=last
.meas tran qend find v(q) at=%{last}

.control
set num_threads=1
run
rusage trantime
quit
.endc
.end
