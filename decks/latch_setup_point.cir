* ------------------------------------------------------------------------------
* latch_setup_point.cir : one point of a latch setup search
* ------------------------------------------------------------------------------
    let tdata = tclk - offset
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
    print tdata >> point.inc
    source point.cir
    tran %{step} $&tstop 0 %{max_step} uic
    set tplot = $curplot
    rusage trantime

    * status from the output and the pair at the end of the window
    let last = length(time) - 1
    let qend = v(q)[last]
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
    echo "point $key $status" >> points.out
    print offset >> points.out
    let const.pass = 0
    let const.timed = 0
    let const.excess = 0
    if isnew
      meas tran tdq trig v(d) val=%{half} %{q_edge}=1 targ v(q) val=%{half} %{q_edge}=last
      print tdq >> points.out
      if const.phase eq 0
        let const.far = tdq
      end
      let const.timed = 1
      let const.excess = tdq - %{degrade} * const.far
      let const.pass = const.excess le 0
    end
    setplot const
    destroy $tplot
    remcirc
