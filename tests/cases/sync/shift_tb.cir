* fs_sync2_1, a 1 shifted through both stages
.include models.spice
.include fs_tg_dff_1.spice
.include fs_sync2_1.spice
.temp 25
.option method=trap reltol=1e-4 abstol=1e-14 vntol=1e-9

* supplies
vvpwr vpwr 0 1.8

* The stages power up in either state, so two edges with D low (1 and 3 ns)
* clear them before D rises at 4 ns.
vclk  clk 0 pulse(0 1.8 1n 50p 50p 0.95n 2n)
vd    d   0 pwl(0 0 4n 0 4.05n 1.8)

* cell and load
xdut  clk d 0 0 vpwr vpwr q fs_sync2_1
cload q 0 3.43455f
.end
