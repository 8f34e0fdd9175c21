* flopsettle balance search of one data direction
* columns: offset delay peak
.control
set num_threads=1
set numdgt=18
setplot const

* point values
let sclk = %{sclk}
let sdata = %{sdata}
let cload = %{load}
let tclk = %{tclk}
let tdata2 = 1

* prefix segment
source prefix.cir
tran %{step} %{prefix_stop}%{step_cap}
set pplot = $curplot
%{write_prefix}
setplot const
destroy $pplot
remcirc

* search state
let lo = %{old_end}
let hi = %{new_end}
let offset = 0
let halvings = 0
let reason = 0
let phase = 0
let count = 0

* both bracket ends, then halvings of the offset
while count lt %{limit}
  setplot const
  if phase eq 0
    let offset = hi
    set key = "hi"
  end
  if phase eq 1
    let offset = lo
    set key = "lo"
  end
  if phase eq 2
    let halvings = halvings + 1
    let offset = (lo + hi) / 2
    set key = "h{$&halvings}"
  end
%{point}

  * bracket bookkeeping
  if phase eq 2
    if unresolved
      let reason = 1
      break
    end
    if isnew
      let hi = offset
    else
      let lo = offset
    end
    if hi - lo lt %{bracket_stop}
      let reason = 2
      break
    end
    if halvings ge %{halving_limit}
      let reason = 3
      break
    end
  end
  if phase eq 1
    if isold
      let phase = 2
    else
      break
    end
  end
  if phase eq 0
    if isnew
      let phase = 1
    else
      break
    end
  end
  let count = count + 1
end

let balance = (lo + hi) / 2
echo "result balance" >> points.out
print balance >> points.out
echo "result reason" >> points.out
print reason >> points.out
echo "result halvings" >> points.out
print halvings >> points.out
.endc
.end
