* flopsettle bare latch at its saddle with the fixture open
.include %{models}
.include cell.spice
.include prefix.ic
.temp %{temp}
%{options}

* supplies
vvpwr vpwr 0 %{vdd}
vvgnd vgnd 0 0

* The switch is open and the kick sources are still, so the pair carries
* the same fixture load as in its kick runs.
vhold hold 0 0
xswitch %{node_a} hold %{node_b} vgnd %{switch}
vkicka kicka 0 %{kick_from}
vkickb kickb 0 %{kick_from}
ckicka kicka %{node_a} %{kick_cap}
ckickb kickb %{node_b} %{kick_cap}

* Both nodes start at mid-supply, so the operating point lands on the
* saddle between the two stored states rather than on one of them.
.nodeset v(%{node_a})=%{half} v(%{node_b})=%{half}

xdut %{instance}
.end
