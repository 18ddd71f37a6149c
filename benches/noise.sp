noise: input-referred current noise at 1 MHz, from the z current into the bench load
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

vpd pdret 0 1.5
ipd pdret x dc 0 ac 1
rpd x pdret 1meg
cpd x pdret 2p

* the bench load is noiseless, so only the macro and the photodiode shunt are referred to x
rz z zref 1k noisy=0
cz z 0 1p
vzref zref 0 1.25

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
op
noise v(z) ipd lin 1 1e6 1e6 1
setplot noise1
let in_pa_rthz = inoise_spectrum * 1e12
print in_pa_rthz

* every device's noise for the post script, which lists the largest referred to x
set filetype=ascii
write noise_parts.raw all
.endc
.end
