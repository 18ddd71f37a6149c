psp device without its osdi library
v1 d 0 1.0
n1 d d 0 0 nch w=1u l=1u
.model nch psp103va type=1
.control
set num_threads=1
op
let offset_mv = v(d)*1000
print offset_mv
.endc
.end
