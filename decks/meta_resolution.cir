* flopsettle resolution time of one latch loop from its saddle
* columns: dv polarity tres@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* saddle
echo "* no initial conditions for the saddle" > prefix.ic
source hold.cir
op
set oplot = $curplot
let saddle_a = v(%{node_a})
let saddle_b = v(%{node_b})
remcirc
setplot const
let saddle_a = {$oplot}.saddle_a
let saddle_b = {$oplot}.saddle_b
echo "result saddle_a" >> points.out
print saddle_a >> points.out
echo "result saddle_b" >> points.out
print saddle_b >> points.out
let usable = saddle_a gt %{low} and saddle_a lt %{high} and saddle_b gt %{low} and saddle_b lt %{high}

* step state
* A tran plot can only assign const vectors that already exist, so every
* value copied out of it is created here first.
let h = %{first_step}
let tstop = 0
let dv = 0
let polarity = 0
let da = 0
let db = 0
let tres = 0
let resolved = 0
let window = 0
let phase = 0
let attempt = 0
let k = 0
let j = 0
let count = 0

* sizing runs at 10 mV, then every step at the sized window
while count lt %{limit}
  setplot const
  if usable eq 0
    break
  end
  if phase eq 0
    let dv = p_dv[0]
    let polarity = 1
    let tstop = p_sizing[attempt]
    set key = "size{$&attempt}"
  else
    let dv = p_dv[k]
    let polarity = p_polarity[k]
    set key = "{$&k}"
  end
  let da = polarity * dv / 2
  let db = -da
  setplot $oplot
%{write_ic}
  source hold.cir
  tran $&h $&tstop
  set tplot = $curplot
  rusage trantime

  * pair differential toward the stepped side
  let gap = const.polarity * (v(%{node_a}) - v(%{node_b}))
  let peak = vecmax(gap)
  let const.resolved = peak ge %{half}
  if peak ge %{half}
    meas tran tcross when gap=%{half} cross=1
    let const.tres = tcross
  end
  setplot const
  destroy $tplot
  remcirc

  set status = unresolved
  if resolved
    set status = new
  end
  echo "point $key $status" >> points.out
  print dv >> points.out
  print polarity >> points.out
  if resolved
    print tres >> points.out
  end

  * window and step from the first resolved sizing run
  if phase eq 0
    if resolved
      let window = %{margin} * tres
      let j = 0
      while j lt %{windows} - 1
        if p_window[j] ge window
          break
        end
        let j = j + 1
      end
      let tstop = p_window[j]
      let h = tres / %{sizing_log} / %{steps_per_tau}
      if h lt %{step_floor}
        let h = %{step_floor}
      end
      let h = h * %{scale}
      let phase = 1
    else
      let attempt = attempt + 1
      if attempt ge %{attempts}
        break
      end
    end
  else
    if resolved eq 0
      break
    end
    let k = k + 1
    if k ge %{steps}
      break
    end
  end
  let count = count + 1
end
.endc
.end
