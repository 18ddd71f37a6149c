zoffset: dark z current at z = 1.25 V, the conveyor tail imbalance that the integrator collects
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

vpd pdret 0 1.5
rpd x pdret 1meg
cpd x pdret 2p

* z held at the reset level by a low-impedance bench source
vzsense z zref 0
vzref zref 0 1.25 ac 1

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
op
let z_offset_ua = -i(vzsense) * 1e6
print z_offset_ua

* capacitance of the core's z node, which the integrator's cap_cmim is sized against
ac lin 1 1e6 1e6
let z_node_pf = abs(imag(i(vzsense))) / (2 * pi * 1e6) * 1e12
echo "z node capacitance $&z_node_pf pF"
.endc
.end
