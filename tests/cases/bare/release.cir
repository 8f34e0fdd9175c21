* fs_bare_latch fixture: A kicked while the switch holds, B kicked after the release
* columns: kicked held final
.control
set num_threads=1
set numdgt=18
echo "* kick times" > point.inc
echo ".param tka = %{kick_held}" >> point.inc
echo ".param tkb = %{kick_free}" >> point.inc
source point.cir
tran %{step} %{stop}

* A's kick moves the pair apart, the switch pulls it back before the release
let gap = abs(v(a) - v(b))
meas tran kicked max gap from=0 to=%{release_start}
meas tran held find gap at=%{release_start}
let last = length(time) - 1
let final = v(a)[last] - v(b)[last]

echo "point 0 new" > points.out
print kicked >> points.out
print held >> points.out
print final >> points.out
.endc
.end
