* flopsettle clock-to-Q grid of a flip-flop
* columns: tcq@new tq20@new tq80@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* prefix segment
source prefix.cir
tran %{step} %{prefix_stop}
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
  let tdata1 = p_tdata1[$i]
  let tdata2 = p_tdata2[$i]
  let tstop = p_tstop[$i]
  let tstep = p_tstep[$i]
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
  print tdata1 >> point.inc
  echo -n ".param " >> point.inc
  print tdata2 >> point.inc
  source point.cir
  tran $&tstep $&tstop uic
  set tplot = $curplot
  rusage trantime
  let time = time + %{t_shift}
  let last = length(time) - 1
  let qend = v(q)[last]

  * a point whose output has not passed 80 percent of its swing runs again with
  * its window after the clock edge doubled, in up to %{extensions} more runs
  let settled = %{settled_test}
  while settled eq 0 and const.tries lt %{extensions}
    setplot const
    let tstop = tclk + 2 * (tstop - tclk)
    destroy $tplot
    tran $&tstep $&tstop uic
    set tplot = $curplot
    rusage trantime
    let time = time + %{t_shift}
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

  if isnew
    meas tran tcq trig v(clk) val=%{half} rise=1 targ v(q) val=%{half} %{q_edge}=last
    meas tran tq20 when v(q)=%{low} %{q_edge}=last
    meas tran tq80 when v(q)=%{high} %{q_edge}=last
    print tcq >> points.out
    print tq20 >> points.out
    print tq80 >> points.out
  end

  setplot const
  destroy $tplot
  remcirc
end
.endc
.end
