* ccii_core: follower loop, conveyor with its current-input rails, bias, trim dac and z clamp
* vrst sets the z clamp's level, so that the clamp turns on at the same z at every supply
* pin iref is the nmos reference diode, so it doubles as vb1
* vbfg, rns, rps and the clamp's fbs are sense lines of the local loops, joined here
.subckt ccii_core vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y x sp sn gnx gnz gpx gpz iref vb2 vbc1 vbc2 vbfn vbfp tgn follower
xrails vdd vss iref vb2 rn rn rp rp vbc1x vbc1c vbc2c vcn vcp convey_bias
xconvey vdd vss gnx gnz gpx gpz x z rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vrst iref vb2 cfb cfb zclamp
.ends ccii_core
