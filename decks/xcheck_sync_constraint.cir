* flopsettle cross-check of synchronizer setup or hold table entries
* columns: offset qstart qend pairgap outstart outend tcq@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* far point first, then the offsets under test, each an unbroken run from t = 0
foreach k %{points}
  setplot const
  let offset = p_offset[$k]
  let tdata1 = p_tdata1[$k]
  let tdata2 = p_tdata2[$k]
  let tstop = p_tstop[$k]
  echo "* point $k" > point.inc
  echo -n ".param " >> point.inc
  print tdata1 >> point.inc
  echo -n ".param " >> point.inc
  print tdata2 >> point.inc
  source point.cir
  tran %{step} $&tstop
  set tplot = $curplot
  rusage trantime

  * The q columns belong to the first stage's output, and the out columns to
  * Q, which must hold the stored value through the capture.
  meas tran qstart find v(%{timed}) at=%{t_stored}
  meas tran outstart find v(q) at=%{t_stored}
  let last = length(time) - 1
  let qend = v(%{timed})[last]
  let outend = v(q)[last]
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
  echo "point $k $status" >> points.out
  print offset >> points.out
  print qstart >> points.out
  print qend >> points.out
  print pairgap >> points.out
  print outstart >> points.out
  print outend >> points.out

  * two store pulses come first, so the capture is the third clock rise
  if isnew
    meas tran tcq trig v(clk) val=%{half} rise=3 targ v(%{timed}) val=%{half} %{q_edge}=last
    print tcq >> points.out
  end

  setplot const
  destroy $tplot
  remcirc
end
.endc
.end
