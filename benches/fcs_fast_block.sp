fcs_fast block: transconductance from y - x into gnx and gnz, tails on the constant-gm lines, conveyor inputs as load
* bias cell and next stage from their schematics
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/follower_load.spice
.include $ROOT/build/netlist/convey_bias.spice
.include $ROOT/build/netlist/fcs_convey.spice

.param yv = 1.5

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg

* y and x through 1 kOhm, as the core benches drive y; the signal goes on x alone so that the
* bias cell's y replicas stay quiet
vy ysrc 0 {yv}
ry ysrc y 1k
vx xsrc 0 {yv} ac 1
rx xsrc x 1k

xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xdut vdd vss y x gnxd gnzd vbfn vbfp vfcp vfcn fcs_fast
vgnx gnxd gnx 0
vgnz gnzd gnz 0

* next stage: the follower load's current sources and m_l, and the conveyor on its rails.
* sp and sn are held at y, where the common-mode amplifier keeps them, to take the slow path out,
* and the conveyor's x at y, where the loop keeps it
xload vdd vss y sp sn gpx gpz iref vb2 tgn vfcp vfcn cm cm follower_load
vsp sp ysrc 0
vsn sn ysrc 0
xrails vdd vss iref vb2 rn rn rp rp vbc1x vbc1c vbc2c vcn vcp convey_bias
xconvey vdd vss gnx gnz gpx gpz xc z rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey
vxc xc ysrc 0
rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
optran 1 1 1 5n 100u 0

* g_f per drain: i(vgnz) - i(vgnx) is twice the current that y - x moves in each drain.
* f_gn is where the gnx - gnz swing per volt of y - x is 3 dB down, the gn pole in this load
ac dec 40 1e5 1e10
let vin = v(y) - v(x)
let gf = abs((i(vgnz) - i(vgnx)) / (2 * vin))
let zb = abs((v(gnz) - v(gnx)) / vin)
unlet gdc g10 zdc fgn
meas ac gdc find gf at=1e5
meas ac g10 find gf at=10e6
meas ac zdc find zb at=1e5
if length(zdc) > 0
  let level = zdc / sqrt(2)
  meas ac fgn when zb = level fall = 1
end
if length(gdc) = 0 or length(g10) = 0 or length(fgn) = 0
  echo "error: g_f or the gn pole not found"
else
  let g_f_ms = g10 * 1e3
  let g_f_dc_ms = gdc * 1e3
  let f_gn_mhz = fgn / 1e6
  print g_f_ms g_f_dc_ms f_gn_mhz
end
.endc
.end
