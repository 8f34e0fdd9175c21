* flopsettle hold search of a latch
* columns: offset excursion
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

* one case a slew pair: both bracket ends, then halvings
foreach c %{cases}
  setplot const
  let sclk = p_sclk[$c]
  let sdata = p_sdata[$c]
  let cload = %{load}
  let tclk = p_tclk[$c]
  let tstop = p_tstop[$c]
  let lo = p_lo[$c]
  let hi = p_hi[$c]
  let pass = 0
  let phase = 1
  let count = 0
  while count lt %{limit}
    setplot const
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
    let tdata = tclk + offset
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

    * new means Q took the value D moved to after the capture
    let last = length(time) - 1
    let qend = v(q)[last]
    let pairgap = abs(v(%{pair_a})[last] - v(%{pair_b})[last])
    let isnew = %{new_test}
    let kept = 1 - isnew
    set status = old
    if isnew
      set status = new
    end
    if pairgap lt %{band}
      set status = unresolved
      let kept = 0
    end

    * furthest Q moves from its captured level toward the new D value
    let excursion = %{excursion}
    echo "point $key $status" >> points.out
    print offset >> points.out
    print excursion >> points.out
    let const.pass = kept * (excursion le %{excursion_limit})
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
    let count = count + 1
  end
  echo "result c$c" >> points.out
  print hi >> points.out
end
.endc
.end
