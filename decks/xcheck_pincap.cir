* flopsettle pin capacitance cross-check by constant current
* columns: tlow thigh vend
.control
set num_threads=1
set numdgt=18
setplot const

* One run a pin and edge. A floating gate node would charge without bound, so
* every run is stopped once the pin passes the far rail.
foreach run %{runs}
  setplot const
  source {$run}.cir
  stop when time gt %{release} when v(progress) gt %{vdd}
  tran %{step} %{stop}
  set tplot = $curplot
  rusage trantime
  meas tran tlow when v(progress)=%{low} rise=1 td=%{release}
  meas tran thigh when v(progress)=%{high} rise=1 td=%{release}
  let vend = v(progress)[length(time) - 1]
  echo "point $run new" >> points.out
  print tlow >> points.out
  print thigh >> points.out
  print vend >> points.out
  setplot const
  destroy $tplot
  remcirc
  delete all
end
.endc
.end
