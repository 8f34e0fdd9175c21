* ------------------------------------------------------------------------------
* table_point.cir : one search point read from a delay table
* ------------------------------------------------------------------------------
* The case's curve is the table shifted by p_shift. Between two rows the
* delay is linear, and a row whose tc is zero does not capture up to the next.
    let local = offset - p_shift[$c]
    let k = 0
    while k lt length(tx) - 2
      let upper = k + 1
      if local lt tx[$&upper]
        break
      end
      let k = k + 1
    end
    let upper = k + 1
    let tcq = ty[$&k] + (local - tx[$&k]) * (ty[$&upper] - ty[$&k]) / (tx[$&upper] - tx[$&k])
    let captured = tc[$&k]
    set status = old
    if captured
      set status = new
    end
    echo "point $key $status" >> points.out
    print offset >> points.out
    let pass = 0
    let timed = 0
    let excess = 0
    if captured
      print tcq >> points.out
      if phase eq 0
        let far = tcq
      end
      let timed = 1
      let excess = tcq - %{degrade} * far
      let pass = excess le 0
    end
