* flopsettle pin capacitance cross-check testbench
.include %{models}
.include cell.spice
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* the other input
vother %{other} 0 %{other_wave}

* The pin is driven through a switch until the release, then floats on a
* constant current. The leak through roff is below 2 fA.
vdrive drive 0 %{drive_wave}
vrelease release 0 pwl(0 1 %{release} 1 %{release_end} 0)
srelease drive %{pin} release 0 release_switch
.model release_switch sw vt=0.5 vh=0 ron=1 roff=1e15
ipin %{current_from} %{current_to} pwl(0 0 %{current_start} 0 %{release} %{current})

* progress runs from 0 to vdd on either edge and draws no current
eprogress progress 0 %{progress} 1
cload q 0 %{load}

xdut %{instance}
.end
