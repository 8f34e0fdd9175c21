* ------------------------------------------------------------------------------
* ff_hold_times.cir : data and stop times of one hold point
* ------------------------------------------------------------------------------
* The clock stays at the case's p_tclk, and the data leaves offset after it.
* The far point's data never leaves, so only an offset inside the bracket sets
* the stop time.
    let tdata1 = p_tfirst[$c]
    let tdata2 = tclk + offset
    let tend = tclk + p_tailclk[$c]
    if offset le p_hi[$c]
      if tend lt tdata2 + p_taildata[$c]
        let tend = tdata2 + p_taildata[$c]
      end
    end
    let tstop = ceil(tend / 1e-11) * 1e-11 + %{guard}
