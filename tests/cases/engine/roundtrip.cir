* round trip of a 17-digit value through point.inc
* columns: echoed
.control
set num_threads=1
set numdgt=18
setplot const
let value = 1.2345678901234567e-10
echo -n ".param " > point.inc
print value >> point.inc
source roundtrip_tb.cir
op
let echoed = v(n) * 1e-9
echo "point 0 new" > points.out
print echoed >> points.out
remcirc
.endc
.end
