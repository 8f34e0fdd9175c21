* flopsettle bare latch direct window search of one kick direction
* columns: offset delay peak tka tkb delta
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* kick times and point values
let tearly = %{tearly}
let tka = 0
let tkb = 0
let balance = %{balance}
let t_far = %{t_far}
let delta = 0
let offset = 0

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
  let offset = balance + delta
%{point}
  print delta >> points.out

  * bracket bookkeeping
  * A time whose ends do not straddle its target, or a halving that does
  * not capture, ends the search.
  if phase eq 2
    if isnew eq 0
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
    let highnew = isnew
    let highdelay = delay
    let target = p_target[0]
    if lownew eq 0 or highnew eq 0 or lowdelay le target or highdelay ge target
      break
    end
    let phase = 2
  end
  if phase eq 0
    let lownew = isnew
    let lowdelay = delay
    let phase = 1
  end
  let count = count + 1
end

echo "result early" >> points.out
print tearly >> points.out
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
