* flopsettle bare latch released from its switch and kicked on both nodes
.include %{models}
.include cell.spice
.include point.inc
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* switch that holds A and B together until the release
vhold hold 0 pwl(0 %{vdd} %{release_start} %{vdd} %{release_end} 0)
xswitch %{node_a} hold %{node_b} vgnd %{switch}

* equal kicks through equal capacitors, each ramp centred on tka or tkb
.param kick_edge = %{edge}
vkicka kicka 0 pwl(0 %{kick_from} {tka-kick_edge/2} %{kick_from} {tka+kick_edge/2} %{kick_to})
vkickb kickb 0 pwl(0 %{kick_from} {tkb-kick_edge/2} %{kick_from} {tkb+kick_edge/2} %{kick_to})
ckicka kicka %{node_a} %{kick_cap}
ckickb kickb %{node_b} %{kick_cap}

xdut %{instance}
.end
