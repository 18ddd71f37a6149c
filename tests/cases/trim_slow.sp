long transient
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
save b
tran 10n 100m 0 10n
let offset_mv = v(b)[0]*1000
print offset_mv
.endc
.end
