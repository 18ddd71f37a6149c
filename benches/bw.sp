bw: current-transfer bandwidth, photodiode model at x, 1 kOhm || 1 pF at z
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

vpd pdret 0 1.5
ipd pdret x dc 0 ac 1
rpd x pdret 1meg
cpd x pdret 2p

* iz is the current out of the z pin into the bench load
vzsense z zload 0
rz zload zref 1k
cz zload 0 1p
vzref zref 0 1.25

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
op
ac dec 40 1e4 2e9
let transfer = abs(i(vzsense))
let level = transfer[0] / sqrt(2)
meas ac f3db when transfer = level fall = 1
let bw_mhz = f3db / 1e6
print bw_mhz
let peak_db = 20 * log10(vecmax(transfer) / transfer[0])
echo "peaking_db = $&peak_db"
.endc
.end
