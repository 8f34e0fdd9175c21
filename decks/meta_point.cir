* flopsettle metastability point, rendered into the control decks
  let tdata1 = tclk - offset
  let isnew = 0
  let isold = 0
  let unresolved = 0
  let peak = 0
  let delay = 0
  echo "* point $key" > point.inc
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
  tran %{step} %{stop}%{step_cap} uic
  set tplot = $curplot
  rusage trantime
  let time = time + %{t_shift}

  * status from the timed node and the master pair at the end of the window
  * The timed node still between 10 and 90 percent also counts as unresolved,
  * because a master that resolves late leaves it mid-swing at the window end.
  let last = length(time) - 1
  let qend = v(%{timed})[last]
  let pairgap = abs(v(%{pair_a})[last] - v(%{pair_b})[last])
  let const.isnew = %{new_test}
  let const.unresolved = pairgap lt %{band} or (qend gt %{q_low} and qend lt %{q_high})

  * the timed node's excursion toward the new value, and its last crossing on
  * either side (delay stays 0 when it never crosses)
  let qpeak = %{peak}
  let const.peak = qpeak
  if %{crossed}
    meas tran tlast trig %{trigger} targ v(%{timed}) val=%{half} cross=last
    let const.delay = tlast
  end
  setplot const
  destroy $tplot
  remcirc

  if unresolved
    let isnew = 0
  end
  let isold = isnew eq 0 and unresolved eq 0
  set status = old
  if isnew
    set status = new
  end
  if unresolved
    set status = unresolved
  end
  echo "point $key $status" >> points.out
  print offset >> points.out
  print delay >> points.out
  print peak >> points.out
