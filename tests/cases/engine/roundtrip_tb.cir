* round trip testbench
.include point.inc
vx n 0 {value * 1e9}
rx n 0 1k
.end
