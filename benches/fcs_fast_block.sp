fcs_fast block: transconductance from y - x into bp and bn, tails on the constant-gm lines, conveyor inputs as load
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
xdut vdd vss y x bpd bnd vbfn vbfp fcs_fast
vbp bpd bp 0
vbn bnd bn 0

* next stage: the follower load's current sources and m_l, and the conveyor on its rails.
* sp and sn are held at y, where the common-mode amplifier keeps them, to take the slow path out,
* and the conveyor's x at y, where the loop keeps it
xload vdd vss y sp sn bp bn iref vb2 cm cm follower_load
vsp sp ysrc 0
vsn sn ysrc 0
xrails vdd vss iref vb2 rn rn rp vbc1x vbc1c vbc2c vcl vcn vcp convey_bias
xconvey vdd vss bp bn xc z rn rp vbc1x vbc1c vbc2c vcn vcp vbt fcs_convey
vxc xc ysrc 0
rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
optran 1 1 1 5n 100u 0

* g_f per drain: i(vbn) - i(vbp) is twice the current that y - x moves in each drain.
* f_b is where the bp - bn swing per volt of y - x is 3 dB down, the bp/bn pole in this load
ac dec 40 1e5 1e10
let vin = v(y) - v(x)
let gf = abs((i(vbn) - i(vbp)) / (2 * vin))
let zb = abs((v(bn) - v(bp)) / vin)
unlet gdc g10 zdc fb
meas ac gdc find gf at=1e5
meas ac g10 find gf at=10e6
meas ac zdc find zb at=1e5
if length(zdc) > 0
  let level = zdc / sqrt(2)
  meas ac fb when zb = level fall = 1
end
if length(gdc) = 0 or length(g10) = 0 or length(fb) = 0
  echo "error: g_f or the bp/bn pole not found"
else
  let g_f_ms = g10 * 1e3
  let g_f_dc_ms = gdc * 1e3
  let f_b_mhz = fb / 1e6
  print g_f_ms g_f_dc_ms f_b_mhz
end
.endc
.end
