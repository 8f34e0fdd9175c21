* flopsettle setup or hold search of a flip-flop
* columns: offset tcq@new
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

* one case a slew pair: far point, both bracket ends, then halvings
foreach c %{cases}
  setplot const
  let sclk = p_sclk[$c]
  let sdata = p_sdata[$c]
  let cload = %{load}
  let tclk = p_tclk[$c]
  let tstop = p_tstop[$c]
  let lo = p_lo[$c]
  let hi = p_hi[$c]
  let tcqfar = 0
  let pass = 0
  let phase = 0
  let count = 0
  while count lt %{limit}
    setplot const
    if phase eq 0
      let offset = p_far[$c]
      set key = "{$c}-far"
    end
    if phase eq 1
      let offset = hi
      set key = "{$c}-hi"
    end
    if phase eq 2
      let offset = lo
      set key = "{$c}-lo"
    end
    if phase eq 3
      let offset = (lo + hi) / 2
      set key = "{$c}-{$&count}"
    end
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
    if isnew
      meas tran tcq trig v(clk) val=%{half} rise=1 targ v(%{timed}) val=%{half} %{q_edge}=last
      print tcq >> points.out
      if phase eq 0
        let const.tcqfar = tcq
      end
      let const.pass = tcq le %{degrade} * const.tcqfar
    end
    setplot const
    destroy $tplot
    remcirc

    * bracket bookkeeping; a bracket that does not straddle ends the case
    if phase eq 3
      if pass
        let hi = offset
      else
        let lo = offset
      end
      if abs(hi - lo) lt %{resolution}
        break
      end
    end
    if phase eq 2
      if pass
        break
      end
      let phase = 3
    end
    if phase eq 1
      if pass
        let phase = 2
      else
        break
      end
    end
    if phase eq 0
      if tcqfar eq 0
        break
      end
      let phase = 1
    end
    let count = count + 1
  end
  echo "result c$c" >> points.out
  print hi >> points.out
end
.endc
.end
