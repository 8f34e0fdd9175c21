* flopsettle flip-flop held in one clock phase
.include %{models}
.include cell.spice
.include prefix.ic
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* clock and data held steady
vclk clk 0 %{clock_level}
vd d 0 %{data_level}
cload q 0 %{load}

* Both loop nodes start at mid-supply, so the operating point lands on the
* saddle between the two stored states rather than on one of them.
.nodeset v(%{node_a})=%{half} v(%{node_b})=%{half}

xdut %{instance}
.end
