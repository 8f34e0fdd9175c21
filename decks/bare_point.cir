* flopsettle bare latch point, rendered into the control decks
  * the earlier kick at tearly, the later one |offset| after it
  let tka = tearly
  let tkb = tearly
  if offset gt 0
    let tkb = tearly + offset
  end
  if offset lt 0
    let tka = tearly - offset
  end
  let isnew = 0
  let isold = 0
  let unresolved = 0
  let peak = 0
  let delay = 0
  echo "* point $key" > point.inc
  echo -n ".param " >> point.inc
  print tka >> point.inc
  echo -n ".param " >> point.inc
  print tkb >> point.inc
  source point.cir
  tran %{step} %{stop}
  set tplot = $curplot
  rusage trantime

  * status from the pair's differential at the end of the window, signed
  * toward the new value
  let last = length(time) - 1
  let gap = %{gap}
  let gapend = gap[last]
  let const.isnew = gapend ge %{high}
  let const.unresolved = abs(gapend) lt %{high}

  * the differential's excursion toward the new value, and its last crossing
  * of VDD/2 timed from the earlier kick (delay stays 0 when it never crosses)
  let gpeak = vecmax(gap)
  let const.peak = gpeak
  if gpeak gt %{half}
    meas tran tlast when gap=%{half} cross=last
    let const.delay = tlast - const.tearly
  end
  setplot const
  destroy $tplot
  remcirc

  let isold = isnew eq 0 and unresolved eq 0
  set status = old
  if isnew
    set status = new
  end
  if unresolved
    set status = unresolved
  end
  echo "point $key $status" >> points.out
  print offset >> points.out
  print delay >> points.out
  print peak >> points.out
  print tka >> points.out
  print tkb >> points.out
