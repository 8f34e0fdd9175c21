* fs_jam_latch_1 writes while CLK is high, holds while it is low
* columns: q_one la_one lb_one q_zero la_zero lb_zero q_held_one q_cleared q_held_zero delay_rise delay_fall
.control
set num_threads=1
set numdgt=18
source logic_tb.cir
tran 1p 17.5n

* writes while CLK is high
meas tran q_one  find v(q) at=3.9n
meas tran la_one find v(xdut.la) at=3.9n
meas tran lb_one find v(xdut.lb) at=3.9n
meas tran q_zero  find v(q) at=5.9n
meas tran la_zero find v(xdut.la) at=5.9n
meas tran lb_zero find v(xdut.lb) at=5.9n

* holds while CLK is low and D toggles
meas tran q_held_one  min v(q) from=7.5n to=11n
meas tran q_cleared   find v(q) at=12.9n
meas tran q_held_zero max v(q) from=13.5n to=17.5n

* D to Q at the first edges of D
meas tran delay_rise trig v(d) val=%{half} rise=1 targ v(q) val=%{half} rise=1 td=2n
meas tran delay_fall trig v(d) val=%{half} fall=1 targ v(q) val=%{half} fall=1 td=4n

echo "point 0 new" > points.out
print q_one       >> points.out
print la_one      >> points.out
print lb_one      >> points.out
print q_zero      >> points.out
print la_zero     >> points.out
print lb_zero     >> points.out
print q_held_one  >> points.out
print q_cleared   >> points.out
print q_held_zero >> points.out
print delay_rise  >> points.out
print delay_fall  >> points.out
.endc
.end
