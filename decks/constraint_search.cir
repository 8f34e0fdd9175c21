* ------------------------------------------------------------------------------
* constraint_search.cir : seeded secant search of setup and hold offsets
* ------------------------------------------------------------------------------
* A seeded case centres its bracket on the cases solved before it, or on a
* fixed offset (p_kz), and widens it while it does not straddle. The passing
* end may climb past the bracket to p_top, the far offset of a setup search,
* because a slow corner's setup can lie beyond the bracket while the far point
* still captures. Regula falsi on the delay's excess over the limit takes over
* once the failing end carries a delay, and a failing point
* without one sends the next step back to halving.
*
* The point fragment reads offset and key, writes the point's lines, and
* leaves in const: pass (1 or 0), timed (1 when the point carries a delay),
* excess (the delay less the limit, when timed) and, on the far point, far.
let solved = vector(%{count})
foreach c %{cases}
  setplot const
%{case_values}
  let lowest = p_lo[$c]
  let highest = p_hi[$c]
  let top = p_top[$c]
  let width = %{width}
  let lo = lowest
  let hi = highest
  if p_seeded[$c]
    let ia = p_ia[$c]
    let ib = p_ib[$c]
    let ic = p_ic[$c]
    let seed = p_kz[$c] + p_ka[$c] * solved[$&ia] + p_kb[$c] * solved[$&ib] + p_kc[$c] * solved[$&ic]
    if seed lt lowest + width / 2
      let seed = lowest + width / 2
    end
    if seed gt highest - width / 2
      let seed = highest - width / 2
    end
    let lo = seed - width / 2
    let hi = seed + width / 2
  end
  let far = 0
  let pass = 0
  let timed = 0
  let excess = 0
  let xlo = 0
  let xhi = 0
  let timedlo = 0
  let failseen = 0
  let kept = 0
  let phase = 0
  let count = 0
  while count lt %{limit}
    setplot const

    * next offset
    if phase eq 0
      let offset = p_far[$c]
      set key = "{$c}-far"
    end
    if phase eq 1
      let offset = hi
      set key = "{$c}-{$&count}"
    end
    if phase eq 2
      let offset = lo
      set key = "{$c}-{$&count}"
    end
    if phase eq 3
      let offset = (lo + hi) / 2
      if timedlo
        let offset = (lo * xhi - hi * xlo) / (xhi - xlo)
        if offset lt lo + %{resolution} / 2
          let offset = lo + %{resolution} / 2
        end
        if offset gt hi - %{resolution} / 2
          let offset = hi - %{resolution} / 2
        end
      end
      set key = "{$c}-{$&count}"
    end

%{point}
    setplot const

    * search step; an end kept twice in a row has its excess scaled down
    * (Anderson and Bjorck), by half where the scale would not shrink it
    if phase eq 3
      if pass
        if kept eq 2
          let scale = 0.5
          if xhi lt 0
            let scale = 1 - excess / xhi
          end
          if scale le 0
            let scale = 0.5
          end
          let xlo = xlo * scale
        end
        let hi = offset
        let xhi = excess
        let kept = 2
      else
        if kept eq 1
          let scale = 0.5
          if xlo gt 0
            let scale = 1 - excess / xlo
          end
          if scale le 0
            let scale = 0.5
          end
          let xhi = xhi * scale
        end
        let lo = offset
        let timedlo = timed
        let xlo = excess
        let kept = 1
        if timed eq 0
          let kept = 0
        end
      end
      if hi - lo lt %{resolution}
        break
      end
    end

    * failing end, moved down while it passes
    if phase eq 2
      if pass
        let xhi = excess
        if lo le lowest
          break
        end
        let hi = lo
        let lo = lo - width
        if lo lt lowest
          let lo = lowest
        end
        let width = 2 * width
      else
        let timedlo = timed
        let xlo = excess
        let phase = 3
      end
    end

    * passing end, moved up while it fails
    if phase eq 1
      if pass
        let xhi = excess
        let phase = 2
        if failseen
          let phase = 3
        end
      else
        let failseen = 1
        let timedlo = timed
        let xlo = excess
        if hi ge top
          break
        end
        let lo = hi
        let hi = hi + width
        if hi gt top
          let hi = top
        end
        let width = 2 * width
      end
    end

    * far point: the case ends unless it captured
    if phase eq 0
      if far eq 0
        break
      end
      let phase = 1
    end
    let count = count + 1
  end
  let solved[$c] = hi
  echo "result c$c" >> points.out
  print hi >> points.out
end
