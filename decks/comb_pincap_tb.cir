* flopsettle combinational cell pin capacitance testbench
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* one input edge each way
vd d 0 pwl(%{data_wave})
cload q 0 %{load}

xdut %{instance}
.end
