* flopsettle direct window search of one data direction
* columns: offset delay peak delta
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* point values
let sclk = %{sclk}
let sdata = %{sdata}
let cload = %{load}
let tclk = %{tclk}
let tdata2 = 1
let balance = %{balance}
let t_far = %{t_far}
let delta = 0
let offset = 0

* prefix segment
source prefix.cir
tran %{step} %{prefix_stop}%{step_cap}
set pplot = $curplot
%{write_prefix}
setplot const
destroy $pplot
remcirc

* search state
let low = %{low}
let high = %{high}
let lowdelay = 0
let highdelay = 0
let lownew = 0
let highnew = 0
let lo = low
let hi = high
let target = 0
let found = 0 * vector(%{slots})
let r = 0
let halvings = 0
let phase = 0
let count = 0

* both ends once, then a bisection in ln(delta) per resolution time
while count lt %{limit}
  setplot const
  if phase eq 0
    let delta = low
    set key = "low"
  end
  if phase eq 1
    let delta = high
    set key = "high"
  end
  if phase eq 2
    let halvings = halvings + 1
    let delta = sqrt(lo * hi)
    set key = "{$&r}-{$&halvings}"
  end
  let offset = balance %{side_sign} delta
%{point}
  print delta >> points.out
  let sideok = %{side_ok}

  * bracket bookkeeping
  * A time whose ends do not straddle its target, or a halving that ends
  * on the other side, ends the search.
  if phase eq 2
    if sideok eq 0
      break
    end
    if delay gt target
      let lo = delta
    else
      let hi = delta
    end
    if hi / lo lt %{ratio} or halvings ge %{halving_limit}
      let found[r] = sqrt(lo * hi)
      let r = r + 1
      if r ge %{times}
        break
      end
      let lo = low
      let hi = high
      let halvings = 0
      let target = p_target[r]
      if lowdelay le target or highdelay ge target
        break
      end
    end
  end
  if phase eq 1
    let highnew = sideok
    let highdelay = delay
    let target = p_target[0]
    if lownew eq 0 or highnew eq 0 or lowdelay le target or highdelay ge target
      break
    end
    let phase = 2
  end
  if phase eq 0
    let lownew = sideok
    let lowdelay = delay
    let phase = 1
  end
  let count = count + 1
end

echo "result t_far" >> points.out
print t_far >> points.out
let r = 0
while r lt %{times}
  let value = p_time[r]
  echo "result time$&r" >> points.out
  print value >> points.out
  let value = found[r]
  echo "result delta$&r" >> points.out
  print value >> points.out
  let r = r + 1
end
.endc
.end
