divider with an undefined result
v1 a 0 3.3
r1 a x 1k
r2 x 0 1k
.control
set num_threads=1
op
let offset_mv = 0*ln(v(x)-v(x))
print offset_mv
.endc
.end
