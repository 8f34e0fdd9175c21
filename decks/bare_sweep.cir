* flopsettle bare latch delay sweep on one side of the balance point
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
let delta = 0
let offset = 0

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

echo "result early" >> points.out
print tearly >> points.out
.endc
.end
