* flopsettle pin capacitance of a combinational cell
* columns: qdatarise qdatafall
.control
set num_threads=1
set numdgt=18
source point.cir
tran %{step} %{stop} 0 %{max_step}
set tplot = $curplot
rusage trantime
echo "point 0 new" > points.out

* charge drawn from the driving source over each edge
meas tran qdatarise integ i(vd) from=%{data_rise_from} to=%{data_rise_to}
meas tran qdatafall integ i(vd) from=%{data_fall_from} to=%{data_fall_to}
print qdatarise >> points.out
print qdatafall >> points.out
setplot const
destroy $tplot
remcirc
.endc
.end
