* flopsettle delay sweep on one side of the balance point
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

* one point per delta, largest first, until a run of points misses the
* new value
let misses = 0
foreach k %{indices}
  setplot const
  if misses lt %{miss_limit}
    let delta = p_delta[$k]
    let offset = balance %{side_sign} delta
    set key = "%{group}-{$k}"
%{point}
    print delta >> points.out
    if isnew
      let misses = 0
    else
      let misses = misses + 1
    end
  end
end
.endc
.end
