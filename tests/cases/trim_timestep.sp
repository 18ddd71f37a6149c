transient that cannot converge
v1 a 0 pulse(0 5 1n 1f 1f 1n 2n)
d1 a b dd
d2 b 0 dd
l1 b c 1n
c1 c 0 1p
.model dd d is=1e-14 n=0.01
.control
set num_threads=1
tran 1p 10n
let offset_mv = v(b)[0]*1000
print offset_mv
.endc
.end
