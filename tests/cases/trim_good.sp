divider offset probe
v1 a 0 3.3
r1 a x 1k
r2 x 0 1k
vy y 0 1.6499
.control
set num_threads=1
op
let offset_mv = (v(x)-v(y))*1000
print offset_mv
.endc
.end
