* ------------------------------------------------------------------------------
* ff_constraint_point.cir : one point of a flip-flop constraint search
* ------------------------------------------------------------------------------
%{data_times}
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
    tran %{step} $&tstop uic
    set tplot = $curplot
    rusage trantime
    let time = time + %{t_shift}

    * status from the output and the pair at the end of the window
    let last = length(time) - 1
    let qend = v(%{timed})[last]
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
      meas tran tcq trig v(clk) val=%{half} rise=1 targ v(%{timed}) val=%{half} %{q_edge}=last
      print tcq >> points.out
      if const.phase eq 0
        let const.far = tcq
      end
      let const.timed = 1
      let const.excess = tcq - %{degrade} * const.far
      let const.pass = const.excess le 0
    end
    setplot const
    destroy $tplot
    remcirc
