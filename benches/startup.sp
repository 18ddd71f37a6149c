startup: supply ramp from 0 V in 10 us with iref and y present, reset asserted
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/netlist/ccii_channel.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 10u 10u)
riref vdd iref 10meg
vy ysrc 0 1.5
ry ysrc y 1k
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
tran 20n 120u uic
let xerror = abs(v(x) - v(y))
let zerror = abs(v(z) - v(vrst))
let outside = (xerror gt 1m) or (zerror gt 5m)
let n = length(time) - 1
if outside[n] gt 0
  echo "not settled at the end of the run"
else
  let last = 0
  let k = 0
  while k <= n
    if outside[k] gt 0
      let last = k
    end
    let k = k + 1
  end
  let settle_us = (time[last + 1] - 10u) * 1e6
  if settle_us lt 0
    echo "settled before the supply reached its final value"
    let settle_us = 0
  end
  print settle_us
end
.endc
.end
