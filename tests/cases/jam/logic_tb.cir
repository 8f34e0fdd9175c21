* fs_jam_latch_1, writes and holds at one corner
.include models.spice
.include fs_jam_latch_1.spice
.temp %{temp}
.option method=trap reltol=1e-4 abstol=1e-14 vntol=1e-9

* supplies
vvpwr vpwr 0 %{vdd}

* CLK is high from 1 to 7 ns and from 11 to 13 ns. D writes a 1 at 2 ns, a 0
* at 4 ns and a 1 at 6 ns, then toggles at 8, 9 and 10 ns against the held 1.
* The edge at 11 ns clears the latch, and D toggles again at 14, 15 and 16 ns.
vclk  clk 0 pwl(0 0 1n 0 1.05n %{vdd} 7n %{vdd} 7.05n 0
+               11n 0 11.05n %{vdd} 13n %{vdd} 13.05n 0)
vd    d   0 pwl(0 0 2n 0 2.05n %{vdd} 4n %{vdd} 4.05n 0 6n 0 6.05n %{vdd}
+               8n %{vdd} 8.05n 0 9n 0 9.05n %{vdd} 10n %{vdd} 10.05n 0
+               14n 0 14.05n %{vdd} 15n %{vdd} 15.05n 0 16n 0 16.05n %{vdd})

* cell and load
xdut  clk d 0 0 vpwr vpwr q fs_jam_latch_1
cload q 0 3.43455f
.end
