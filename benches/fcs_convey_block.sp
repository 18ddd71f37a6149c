fcs_convey_block: current gain of the conveyor, gnx and gnz driven by fcs_fast, x held at 1.5 V, z into its load
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/convey_bias.spice
.include $ROOT/build/netlist/fcs_fast.spice
.include $ROOT/build/netlist/follower_load.spice
.include $ROOT/build/netlist/zclamp.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 1.5
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100

* fcs_fast sees y on one input and y + vd on the other, so that it drives gnx and gnz apart
vd xf ysrc 0
rxf xf xfg 1k

* follower_load with sp and sn held at y, where its common-mode amplifier keeps them
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xrails vdd vss iref vb2 rn rn rp rp vbc1x vbc1c vbc2c vcn vcp convey_bias
xfast vdd vss y xfg gnx gnz vbfn vbfp vfcp vfcn fcs_fast
xload vdd vss y y y gpx gpz iref vb2 tgn vfcp vfcn cm cm follower_load

* x held at 1.5 V by the follower loop, about 20 Ohm, with the photodiode returned there
vxq xq 0 1.5
rx x xq 20
rpd x xq 1meg
cpd x xq 2p

* z into the integrator's input, as in the ai bench, with the clamp on it
rz z zref 1k
cz z 0 1p
vzref zref 0 1.25
xclamp vdd vss z vrst iref vb2 cfb cfb zclamp

* both sensed into the cell's pins
vxsense x xpin 0
vzsense z zpin 0
xdut vdd vss gnx gnz gpx gpz xpin zpin rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey

.control
set num_threads=1

* the drive that takes the x current over the photocurrent range, 0 to 50 uA into x
dc vd -30m 30m 0.25m
unlet iz_dark iz_light vd_dark vd_light
meas dc vd_dark when i(vxsense) = 0
meas dc vd_light when i(vxsense) = 50u
meas dc iz_dark find i(vzsense) when i(vxsense) = 0
meas dc iz_light find i(vzsense) when i(vxsense) = 50u
if length(iz_dark) = 0 or length(iz_light) = 0 or length(vd_dark) = 0 or length(vd_light) = 0
  echo "error: the drive does not take x over 0 to 50 uA"
else
  let current_gain = (iz_light - iz_dark) / 50u
  let drive_mv = (vd_light - vd_dark) * 1e3
  print current_gain drive_mv
end
.endc
.end
