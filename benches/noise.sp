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

xcore vdd vss iref y x z trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
op
noise v(z) ipd lin 1 1e6 1e6 1
setplot noise1
let in_pa_rthz = inoise_spectrum * 1e12
print in_pa_rthz

* contributions of the devices in cells still simulated from their schematic (a drawn cell is
* extracted, and its devices are renumbered), referred to x by the transfer from ipd to v(z)
let transfer = onoise_spectrum / inoise_spectrum
echo "noise contributions at 1 MHz referred to x, pA/rtHz:"
let part = onoise_n.xcore.xrails.xmf2.nsg13_hv_nmos / transfer * 1e12
echo "  xrails.xmf2 $&part"
let part = onoise_n.xcore.xrails.xmrp.nsg13_hv_pmos / transfer * 1e12
echo "  xrails.xmrp $&part"
let part = onoise_n.xcore.xfollower.xload.xmlp.nsg13_hv_nmos / transfer * 1e12
echo "  xfollower.xload.xmlp $&part"
let part = onoise_n.xcore.xfollower.xload.xmrp.nsg13_hv_pmos / transfer * 1e12
echo "  xfollower.xload.xmrp $&part"
let part = onoise_n.xcore.xclamp.xmcl.nsg13_hv_nmos / transfer * 1e12
echo "  xclamp.xmcl $&part"
let part = onoise_n.xcore.xclamp.xmcs.nsg13_hv_pmos / transfer * 1e12
echo "  xclamp.xmcs $&part"
let part = onoise_rpd / transfer * 1e12
echo "  photodiode shunt rpd $&part"
.endc
.end
