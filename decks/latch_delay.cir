* flopsettle delay grid of a latch
* columns: qquiet tdelay@new tq20@new tq80@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* prefix segment
source prefix.cir
tran %{step} %{prefix_stop} 0 %{max_step}
set pplot = $curplot
%{write_prefix}
setplot const
destroy $pplot
remcirc

* points
foreach i %{indices}
  setplot const
  let tries = 0
  let sclk = p_sclk[$i]
  let sdata = p_sdata[$i]
  let cload = p_cload[$i]
  let tclk = p_tclk[$i]
  let tdata = p_tdata[$i]
  let tquiet = p_tquiet[$i]
  let tstop = p_tstop[$i]
  echo "* point $i" > point.inc
  echo -n ".param " >> point.inc
  print sclk >> point.inc
  echo -n ".param " >> point.inc
  print sdata >> point.inc
  echo -n ".param " >> point.inc
  print cload >> point.inc
  echo -n ".param " >> point.inc
  print tclk >> point.inc
  echo -n ".param " >> point.inc
  print tdata >> point.inc
  source point.cir
  tran %{step} $&tstop 0 %{max_step} uic
  set tplot = $curplot
  rusage trantime
  let last = length(time) - 1
  let qend = v(q)[last]

  * a point whose output has not passed 80 percent of its swing runs again with
  * its window after the start of the timed input doubled, in up to %{extensions} more runs
  let settled = %{settled_test}
  while settled eq 0 and const.tries lt %{extensions}
    setplot const
    let tstop = tquiet + 2 * (tstop - tquiet)
    destroy $tplot
    tran %{step} $&tstop 0 %{max_step} uic
    set tplot = $curplot
    rusage trantime
    let last = length(time) - 1
    let qend = v(q)[last]
    let const.tries = const.tries + 1
    let settled = %{settled_test}
  end

  * status from the output and the pair at the end of the window
  let pairgap = abs(v(%{pair_a})[last] - v(%{pair_b})[last])
  let isnew = %{new_test}
  set status = old
  if isnew
    set status = new
  end
  if pairgap lt %{band}
    set status = unresolved
    let isnew = 0
  end
  echo "point $i $status" >> points.out

  * furthest Q reaches toward the new value before the timed input moves
  meas tran qquiet %{quiet} v(q) from=0 to=$&tquiet
  print qquiet >> points.out

  if isnew
    meas tran tdelay trig v(%{trigger}) val=%{half} %{trigger_edge}=1 targ v(q) val=%{half} %{q_edge}=last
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
