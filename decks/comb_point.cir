* flopsettle combinational cell point
.include %{models}
.include cell.spice
.include point.inc
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* the input ramp in local time, full swing over transition/0.6 (20 to 80 percent)
.param ramp_in = {sdata/0.6}
vd d 0 pwl(0 %{in_old} {tin-ramp_in/2} %{in_old} {tin+ramp_in/2} %{in_new})
cload q 0 {cload}

xdut %{instance}
.end
