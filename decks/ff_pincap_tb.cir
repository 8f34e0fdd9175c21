* flopsettle flip-flop pin capacitance testbench
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* a first clock pulse stores D = 0, then one edge at a time
vclk clk 0 pwl(%{clock_wave})
vd d 0 pwl(%{data_wave})
cload q 0 %{load}

xdut %{instance}
.end
