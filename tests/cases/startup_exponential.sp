startup_exponential: supply ramp with x and z settling at known time constants, written as the startup bench writes them
vdd vdd 0 pwl(0 0 10u 3.3)
vy y 0 1.5
vrst vrst 0 1.25

* x falls to y with 5 us and enters its 1 mV window 5 us * ln(100) after the ramp
bx x 0 v = 1.5 + 0.1 * exp(-max(time - 10u, 0) / 5u)

* z rises to vrst with 3 us and enters its 5 mV window 3 us * ln(40) after the ramp
bz z 0 v = 1.25 - 0.2 * exp(-max(time - 10u, 0) / 3u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 60u
wrdata startup.txt v(vdd) v(x) v(y) v(z) v(vrst)
.endc
.end
