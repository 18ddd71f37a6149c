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

xcore vdd vss iref y x z trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* the 1 MOhm tail-filter lines defeat gmin and source stepping, so the operating point comes from a transient
optran 1 1 1 50n 200u 0

* headroom of every fcs pair device in the dark
op
echo "pair headroom (vds - vdsat, V) at 0 uA"
let h0 = @n.xcore.xfollower.xgain.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmn1.nsg13_hv_nmos[vdss]
echo "  xfollower.xgain.xmn1 $&h0"
let h1 = @n.xcore.xfollower.xgain.xmn2.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmn2.nsg13_hv_nmos[vdss]
echo "  xfollower.xgain.xmn2 $&h1"
let h2 = @n.xcore.xfollower.xfast.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xfast.xmn1.nsg13_hv_nmos[vdss]
echo "  xfollower.xfast.xmn1 $&h2"
let h3 = @n.xcore.xfollower.xfast.xmn2.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xfast.xmn2.nsg13_hv_nmos[vdss]
echo "  xfollower.xfast.xmn2 $&h3"
let h4 = @n.xcore.xconvey.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmn1.nsg13_hv_nmos[vdss]
echo "  xconvey.xmn1 $&h4"
let h5 = @n.xcore.xconvey.xmn2.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmn2.nsg13_hv_nmos[vdss]
echo "  xconvey.xmn2 $&h5"
let h6 = @n.xcore.xfollower.xgain.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmp1.nsg13_hv_pmos[vdss]
echo "  xfollower.xgain.xmp1 $&h6"
let h7 = @n.xcore.xfollower.xgain.xmp2.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmp2.nsg13_hv_pmos[vdss]
echo "  xfollower.xgain.xmp2 $&h7"
let h8 = @n.xcore.xfollower.xfast.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xfast.xmp1.nsg13_hv_pmos[vdss]
echo "  xfollower.xfast.xmp1 $&h8"
let h9 = @n.xcore.xfollower.xfast.xmp2.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xfast.xmp2.nsg13_hv_pmos[vdss]
echo "  xfollower.xfast.xmp2 $&h9"
let h10 = @n.xcore.xconvey.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmp1.nsg13_hv_pmos[vdss]
echo "  xconvey.xmp1 $&h10"
let h11 = @n.xcore.xconvey.xmp2.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmp2.nsg13_hv_pmos[vdss]
echo "  xconvey.xmp2 $&h11"
let worst = h0
if h1 < worst
  let worst = h1
end
if h2 < worst
  let worst = h2
end
if h3 < worst
  let worst = h3
end
if h4 < worst
  let worst = h4
end
if h5 < worst
  let worst = h5
end
if h6 < worst
  let worst = h6
end
if h7 < worst
  let worst = h7
end
if h8 < worst
  let worst = h8
end
if h9 < worst
  let worst = h9
end
if h10 < worst
  let worst = h10
end
if h11 < worst
  let worst = h11
end
echo "pair_headroom_v = $&worst"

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
