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

* device contributions, referred to x by the transfer from ipd to v(z)
let transfer = onoise_spectrum / inoise_spectrum
echo "noise contributions at 1 MHz referred to x, pA/rtHz:"
let part = onoise_n.xcore.xconvey.xmtn.nsg13_hv_nmos / transfer * 1e12
echo "  xconvey.xmtn $&part"
let part = onoise_n.xcore.xconvey.xmtp.nsg13_hv_pmos / transfer * 1e12
echo "  xconvey.xmtp $&part"
let part = onoise_n.xcore.xconvey.xrtn.nr1 / transfer * 1e12
echo "  xconvey.xrtn $&part"
let part = onoise_n.xcore.xconvey.xrtp.nr1 / transfer * 1e12
echo "  xconvey.xrtp $&part"
let part = onoise_n.xcore.xconvey.xmrn.nsg13_hv_nmos / transfer * 1e12
echo "  xconvey.xmrn $&part"
let part = onoise_n.xcore.xconvey.xmrp.nsg13_hv_pmos / transfer * 1e12
echo "  xconvey.xmrp $&part"
let part = onoise_n.xcore.xconvey.xrrn.nr1 / transfer * 1e12
echo "  xconvey.xrrn $&part"
let part = onoise_n.xcore.xconvey.xrrp.nr1 / transfer * 1e12
echo "  xconvey.xrrp $&part"
let part = onoise_n.xcore.xconvey.xmmid.nsg13_hv_nmos / transfer * 1e12
echo "  xconvey.xmmid $&part"
let part = onoise_n.xcore.xconvey.xrfn.nr1 / transfer * 1e12
echo "  xconvey.xrfn $&part"
let part = onoise_n.xcore.xconvey.xrfp.nr1 / transfer * 1e12
echo "  xconvey.xrfp $&part"
let part = onoise_n.xcore.xconvey.xmn1.nsg13_hv_nmos / transfer * 1e12
echo "  xconvey.xmn1 $&part"
let part = onoise_n.xcore.xconvey.xmp1.nsg13_hv_pmos / transfer * 1e12
echo "  xconvey.xmp1 $&part"
let part = onoise_n.xcore.xconvey.xmcnz.nsg13_hv_nmos / transfer * 1e12
echo "  xconvey.xmcnz $&part"
let part = onoise_n.xcore.xconvey.xmcpz.nsg13_hv_pmos / transfer * 1e12
echo "  xconvey.xmcpz $&part"
let part = onoise_n.xcore.xconvey.xmdnp.nsg13_hv_nmos / transfer * 1e12
echo "  xconvey.xmdnp $&part"
let part = onoise_n.xcore.xconvey.xmdpp.nsg13_hv_pmos / transfer * 1e12
echo "  xconvey.xmdpp $&part"
let part = onoise_n.xcore.xrails.xmf2.nsg13_hv_nmos / transfer * 1e12
echo "  xrails.xmf2 $&part"
let part = onoise_n.xcore.xrails.xmrp.nsg13_hv_pmos / transfer * 1e12
echo "  xrails.xmrp $&part"
let part = onoise_n.xcore.xfollower.xfast.xmn1.nsg13_hv_nmos / transfer * 1e12
echo "  xfollower.xfast.xmn1 $&part"
let part = onoise_n.xcore.xfollower.xfast.xmp1.nsg13_hv_pmos / transfer * 1e12
echo "  xfollower.xfast.xmp1 $&part"
let part = onoise_n.xcore.xfollower.xgain.xmn1.nsg13_hv_nmos / transfer * 1e12
echo "  xfollower.xgain.xmn1 $&part"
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
