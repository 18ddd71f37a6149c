fcs_gain_block: tail balance of fcs_gain into its follower load, y and x at 1.5 V
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/follower_load.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 1.5
ry ysrc y 1k
vx xsrc 0 1.5
rx xsrc x 1k

* the conveyor's pmos gate nodes that m_l drives, held near their quiescent level, and the
* conveyor's nmos tail line at its level at tt
vgq gq 0 1.75
xrgpx gpx gq vss rppd w=1u l=20u b=0
xrgpz gpz gq vss rppd w=1u l=20u b=0
vtgn tgn 0 0.95

* the cell's own supply pins, for its tail currents
vddsense vdd vddg 0
vsssense vssg vss 0
vspsense spd sp 0
vsnsense snd sn 0

xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xdut vddg vssg y x spd snd iref vb2 vbc1 vbc2 fcs_gain
xload vdd vss y sp sn gpx gpz iref vb2 tgn vfcp vfcn cm cm follower_load

.control
set num_threads=1
op
let tail_excess_ua = (i(vddsense) - i(vsssense)) * 1e6
let into_load_ua = (i(vspsense) + i(vsnsense)) * 1e6
print tail_excess_ua into_load_ua
print v(sp) v(sn)

* differential transconductance at balance
dc vx 1.495 1.505 0.005
let idiff = i(vspsense) - i(vsnsense)
let gm_g_us = (idiff[2] - idiff[0]) / 0.01 * 1e6
print gm_g_us
.endc
.end
