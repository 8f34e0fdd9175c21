* flopsettle bare latch far delay, one kick and the other long after it
* columns: offset delay peak tka tkb
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* kick times
let tearly = %{tearly}
let tka = 0
let tkb = 0
let offset = 0
let second = %{second}

* A kicked first, then the mirror point with B kicked first
let k = 0
foreach key far mirror
  setplot const
  let offset = p_offset[k]
%{point}
  let k = k + 1
end

echo "result early" >> points.out
print tearly >> points.out
echo "result second" >> points.out
print second >> points.out
.endc
.end
