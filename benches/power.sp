power: idle supply power of the whole channel, dark, reset asserted
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/netlist/ccii_channel.spice
.include $ROOT/benches/core_fixture.inc
.include $ROOT/benches/channel_fixture.inc

vrstdrive rstsrc 0 {vdd}
rrst rstsrc rst 1k
ipd pdret x dc 0

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
tran 1n 2u
meas tran supply_a avg i(vdd) from=1u to=2u
meas tran supply_v avg v(vdd) from=1u to=2u
let power_mw = -supply_a * supply_v * 1e3
print power_mw
.endc
.end
