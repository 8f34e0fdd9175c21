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
tran %{step} %{prefix_stop}
set pplot = $curplot
%{write_prefix}
setplot const
destroy $pplot
remcirc

* search state
let lo = %{old_end}
let hi = %{new_end}
let offset = 0
let previous = 0
let good = hi
let flat = 0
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
  * The new-side delay must grow by at least half of tau ln 2 per halving.
  * Three new points in a row that grow less mark the numerical floor, and
  * old points neither count toward that row nor break it.
  if phase eq 2
    if unresolved
      let reason = 1
      break
    end
    if isnew
      if delay - previous ge %{growth}
        let good = offset
        let flat = 0
      else
        let flat = flat + 1
      end
      let previous = delay
      let hi = offset
    else
      let lo = offset
    end
    if flat ge %{flat_limit}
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
      let previous = delay
      let phase = 1
    else
      break
    end
  end
  let count = count + 1
end

let balance = (lo + hi) / 2
let deltafloor = good - balance
echo "result balance" >> points.out
print balance >> points.out
echo "result floor" >> points.out
print deltafloor >> points.out
echo "result reason" >> points.out
print reason >> points.out
echo "result halvings" >> points.out
print halvings >> points.out
.endc
.end
