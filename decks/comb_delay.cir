* flopsettle delay grid of a combinational cell
* columns: tdelay@new tq20@new tq80@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* points, each from the operating point with the input at its old level
foreach i %{indices}
  setplot const
  let tries = 0
  let sdata = p_sdata[$i]
  let cload = p_cload[$i]
  let tin = p_tin[$i]
  let tstop = p_tstop[$i]
  echo "* point $i" > point.inc
  echo -n ".param " >> point.inc
  print sdata >> point.inc
  echo -n ".param " >> point.inc
  print cload >> point.inc
  echo -n ".param " >> point.inc
  print tin >> point.inc
  source point.cir
  tran %{step} $&tstop 0 %{max_step}
  set tplot = $curplot
  rusage trantime
  let last = length(time) - 1
  let qend = v(q)[last]

  * a point whose output has not passed 80 percent of its swing runs again with
  * its window after the input edge doubled, in up to %{extensions} more runs
  let settled = %{settled_test}
  while settled eq 0 and const.tries lt %{extensions}
    setplot const
    let tstop = tin + 2 * (tstop - tin)
    destroy $tplot
    tran %{step} $&tstop 0 %{max_step}
    set tplot = $curplot
    rusage trantime
    let last = length(time) - 1
    let qend = v(q)[last]
    let const.tries = const.tries + 1
    let settled = %{settled_test}
  end

  let isnew = %{new_test}
  set status = old
  if isnew
    set status = new
  end
  echo "point $i $status" >> points.out

  if isnew
    meas tran tdelay trig v(d) val=%{half} %{in_edge}=1 targ v(q) val=%{half} %{q_edge}=last
    meas tran tq20 when v(q)=%{low} %{q_edge}=last
    meas tran tq80 when v(q)=%{high} %{q_edge}=last
    print tdelay >> points.out
    print tq20 >> points.out
    print tq80 >> points.out
  end

  setplot const
  destroy $tplot
  remcirc
end
.endc
.end
