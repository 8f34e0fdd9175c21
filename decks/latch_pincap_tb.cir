* flopsettle latch pin capacitance testbench
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* a first enable pulse stores D = 0, then one edge at a time, and D
* moves with the latch open
vclk clk 0 pwl(%{clock_wave})
vd d 0 pwl(%{data_wave})
cload q 0 %{load}

xdut %{instance}
.end
