* flopsettle continuation check, balance search of one form
* columns: offset tcq@new
.control
set num_threads=1
set numdgt=18
setplot const

* prefix segment of the stitched and held forms
if %{stitched}
  source prefix.cir
  tran %{step} %{prefix_stop}
  set pplot = $curplot
%{write_prefix}
  setplot const
  destroy $pplot
  remcirc
end

* point values
let sclk = %{sclk}
let sdata = %{sdata}
let cload = %{cload}
let tclk = %{tclk}
let tdata2 = 1
let lo = %{bracket_old}
let hi = %{bracket_new}
let pass = 0
let phase = 0
let count = 0
let halvings = 0

* balance search and compared points
while count lt %{count_limit}
  setplot const
  if phase eq 0
    let offset = %{far}
    set key = "far"
  end
  if phase eq 1
    let offset = hi
    set key = "hi"
  end
  if phase eq 2
    let offset = lo
    set key = "lo"
  end
  if phase eq 3
    let offset = (lo + hi) / 2
    let halvings = halvings + 1
    set key = "h{$&halvings}"
  end
  if phase eq 4
    let offset = (lo + hi) / 2 + %{near}
    set key = "1ps"
  end
  if phase eq 5
    let offset = (lo + hi) / 2 + %{nearest}
    set key = "1fs"
  end
  let tdata1 = tclk - offset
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
  tran %{step} %{stop}%{uic}
  set tplot = $curplot
  rusage trantime
  if %{stitched}
    let time = time + %{t_shift}
  end

  * status from the output and the pair at the end of the window
  let last = length(time) - 1
  let qend = v(q)[last]
  let pairgap = abs(v(%{pair_a})[last] - v(%{pair_b})[last])
  let isnew = qend gt %{half}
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
  let const.pass = isnew
  if isnew
    meas tran tcq trig v(clk) val=%{half} rise=%{clock_rise} targ v(q) val=%{half} rise=last
    print tcq >> points.out
  end

  * waveforms of the compared points only
  if phase eq 0
    wrdata wave_far.txt v(q)
  end
  if phase eq 4
    wrdata wave_1ps.txt v(q)
  end
  if phase eq 5
    wrdata wave_1fs.txt v(q)
  end
  setplot const
  destroy $tplot
  remcirc

  * bracket bookkeeping
  * A far point or bracket end on the wrong side ends the search early.
  if phase eq 5
    break
  end
  if phase eq 4
    let phase = 5
  end
  if phase eq 3
    if pass
      let hi = offset
    else
      let lo = offset
    end
    if hi - lo lt %{resolution}
      let phase = 4
    end
    if halvings ge %{halving_limit}
      let phase = 4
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
    if pass eq 0
      break
    end
    let phase = 1
  end
  let count = count + 1
end

echo "result lo" >> points.out
print lo >> points.out
echo "result hi" >> points.out
print hi >> points.out
echo "result halvings" >> points.out
print halvings >> points.out
.endc
.end
