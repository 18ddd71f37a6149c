clamp: z clamp current against the z voltage, dark, with the core biased
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

vpd pdret 0 1.5
rpd x pdret 1meg
cpd x pdret 2p

* z forced through a low resistance, swept over the clamp's turn-on
vz zdrive 0 1.25
rzdrive zdrive z 10

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
save v(z) @n.xcore.xclamp.xmcl.nsg13_hv_nmos[ids]
dc vz 1.5 2.1 5m
* only mcl draws current from z
let iclamp = @n.xcore.xclamp.xmcl.nsg13_hv_nmos[ids]
let vzpin = v(z)
meas dc leak find iclamp when vzpin = 1.75
meas dc onset find vzpin when iclamp = 50u rise = 1
let clamp_leak_na = abs(leak) * 1e9
let clamp_onset_v = onset
print clamp_leak_na clamp_onset_v
.endc
.end
