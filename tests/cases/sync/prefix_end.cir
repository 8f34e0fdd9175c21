* fs_sync2_1 stage outputs at the end of three prefix segments
* columns: q1_end q_end
.control
set num_threads=1
set numdgt=18
foreach segment rise fall held
  source prefix_{$segment}.cir
  tran 1p %{stop}
  let last = length(time) - 1
  let q1_end = v(xdut.q1)[last]
  let q_end = v(q)[last]
  echo "point $segment new" >> points.out
  print q1_end >> points.out
  print q_end >> points.out
  destroy
  remcirc
end
.endc
.end
