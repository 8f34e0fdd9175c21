* flopsettle pin capacitance of a latch
* columns: qclkrise qclkfall qdatarise qdatafall
.control
set num_threads=1
set numdgt=18
source point.cir
tran %{step} %{stop} 0 %{max_step}
set tplot = $curplot
rusage trantime
echo "point 0 new" > points.out

* charge drawn from each driving source over its edge
meas tran qclkrise integ i(vclk) from=%{clock_rise_from} to=%{clock_rise_to}
meas tran qclkfall integ i(vclk) from=%{clock_fall_from} to=%{clock_fall_to}
meas tran qdatarise integ i(vd) from=%{data_rise_from} to=%{data_rise_to}
meas tran qdatafall integ i(vd) from=%{data_fall_from} to=%{data_fall_to}
print qclkrise >> points.out
print qclkfall >> points.out
print qdatarise >> points.out
print qdatafall >> points.out
setplot const
destroy $tplot
remcirc
.endc
.end
