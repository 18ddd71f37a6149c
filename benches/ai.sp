ai: dc current gain of the conveyor, photocurrent 0 to 50 uA
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

* photodiode model returned to the y potential
vpd pdret 0 1.5
ipd pdret xin dc 0
rpd xin pdret 1meg
cpd xin pdret 2p
vxsense xin x 0

* bench load on z
vzsense z zload 0
rz zload zref 1k
cz zload 0 1p
vzref zref 0 1.25

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

dc ipd 0 50u 1u
let ix = i(vxsense)
let iz = -i(vzsense)
let n = length(ix) - 1
let ai = (iz[n] - iz[0]) / (ix[n] - ix[0])
print ai
let dev = iz - iz[0] - ai * (ix - ix[0])
let nonlin_pct = 100 * vecmax(abs(dev)) / abs(iz[n] - iz[0])
echo "nonlinearity_pct = $&nonlin_pct"
.endc
.end
