* ------------------------------------------------------------------------------
* ff_setup_times.cir : clock, data and stop times of one setup point
* ------------------------------------------------------------------------------
* The clock follows the data edge by the offset and comes no earlier than
* p_tclkmin, so the far point alone keeps the whole bracket ahead of it.
    let tclk = p_tfirst[$c] + offset
    if tclk lt p_tclkmin[$c]
      let tclk = p_tclkmin[$c]
    end
    let tdata1 = tclk - offset
    let tdata2 = 1
    let tend = tclk + p_tailclk[$c]
    let tstop = ceil(tend / 1e-11) * 1e-11 + %{guard}
