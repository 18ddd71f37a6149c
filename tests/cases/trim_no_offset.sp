divider without offset print
v1 a 0 3.3
r1 a x 1k
r2 x 0 1k
.control
set num_threads=1
op
print v(x)
.endc
.end
