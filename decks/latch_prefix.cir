* flopsettle latch prefix segment
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* the enable writes the old value, then closes or stays open
vclk clk 0 pwl(%{enable_wave})
vd d 0 %{data_old}
cload q 0 %{prefix_load}

xdut %{instance}
.end
