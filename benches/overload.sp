overload: 50 uA for 20 us with reset released, 1 us reset, then the 20 uA, 100 ns pulse integrated
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/netlist/ccii_channel.spice
.include $ROOT/benches/core_fixture.inc
.include $ROOT/benches/channel_fixture.inc

* reset released at 1 us, asserted 21 to 22 us, 1 ns edges
vrstdrive rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0)
rrst rstsrc rst 1k

* overload 1 to 21 us, then the pulse 50 ns after the reset is released
ipd pdret x pwl(0 0 1u 0 1.001u 50u 21u 50u 21.001u 0 22.05u 0 22.051u 20u 22.151u 20u 22.152u 0)

* replica of the integrator's cap_cmim over the pulse window, as in the channel bench
vreplica replicatop replica 0
xreplica replica 0 cap_cmim w=51.2u l=51.2u
ireplica 0 replicatop pwl(0 0 22.05u 0 22.051u 20u 22.151u 20u 22.152u 0)
rreplica replica 0 1g

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
tran 2n 22.3u
let xerror = v(x) - v(y)
meas tran xy_overload_max max xerror from=1.5u to=21u
meas tran xy_overload_min min xerror from=1.5u to=21u
meas tran z_overload max v(z) from=1.5u to=21u
meas tran zbefore find v(z) at=22.045u
meas tran zafter find v(z) at=22.201u
meas tran rbefore find v(replica) at=22.045u
meas tran rafter find v(replica) at=22.201u
let xy_max_mv = xy_overload_max * 1e3
let xy_min_mv = xy_overload_min * 1e3
echo "x - y during the overload: $&xy_min_mv to $&xy_max_mv mV, z up to $&z_overload V"
let charge = 20u * 100n
let creplica = charge / (rafter - rbefore)
let swing_4pf_v = (zafter - zbefore) * creplica / 3.94045p
print swing_4pf_v
.endc
.end
