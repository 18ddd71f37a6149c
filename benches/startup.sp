startup: supply ramp from 0 V in 10 us with iref and y present, reset asserted
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/netlist/ccii_channel.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 10u 10u)
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100
rtrim5 vdd trim5 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rrst vdd rst 1k
.include $ROOT/benches/channel_fixture.inc
ipd pdret x dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 120u uic

* measure/settling.py finds the last time x or z is outside its window (post script)
wrdata startup.txt v(vdd) v(x) v(y) v(z) v(vrst)

* the constant-gm cell leaves its zero-current state once cgr, its resistor's top, passes half of its final drop
let cgr = v(xchannel.xcore.xbias.cgr)
let cgr_final = cgr[length(cgr) - 1]
let cgr_half = cgr_final / 2
meas tran cgm_start when cgr = cgr_half rise = 1
let cgm_start_us = cgm_start * 1e6
let cgr_final_mv = cgr_final * 1e3
echo "constant-gm cell: resistor drop $&cgr_final_mv mV at the end"
print cgm_start_us
.endc
.end
