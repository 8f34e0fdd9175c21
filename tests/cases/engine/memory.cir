* process size over many sourced points
* columns: vend
.control
set num_threads=1
set numdgt=18
setplot const
let count = 0
while count lt 500
  setplot const
  let width = 1e-10 + count * 1e-13
  echo -n ".param " > point.inc
  print width >> point.inc
  source memory_tb.cir
  tran 1p 20p
  set tplot = $curplot
  meas tran vend find v(n) at=19p
  echo "point {$&count} new" >> points.out
  print vend >> points.out
  rusage space
  setplot const
  destroy $tplot
  remcirc
  let count = count + 1
end
.endc
.end
