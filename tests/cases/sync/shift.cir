* fs_sync2_1 shift of a 1 through both stages
* columns: q1_rise q_rise q_peak q_after
.control
set num_threads=1
set numdgt=18
source shift_tb.cir
tran 1p 8.5n

* first upward crossings after D rises
meas tran q1_rise when v(xdut.q1)=0.9 rise=1 td=4n
meas tran q_rise  when v(q)=0.9 rise=1 td=4n

* Q from the rise of D to the second edge, and after it
meas tran q_peak  max v(q) from=4n to=6.95n
meas tran q_after find v(q) at=8.4n

echo "point 0 new" > points.out
print q1_rise >> points.out
print q_rise  >> points.out
print q_peak  >> points.out
print q_after >> points.out
.endc
.end
