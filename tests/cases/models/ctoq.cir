* clock-to-Q of the kit flip-flop on one model file
* columns: tcq
.control
set num_threads=1
set numdgt=18
source ctoq_tb.cir
tran 1p 2.0003n
meas tran tcq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
echo "point 0 new" > points.out
print tcq >> points.out
.endc
.end
