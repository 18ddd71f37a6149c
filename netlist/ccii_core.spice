* ccii_core: follower loop, conveyor with its current-input rails, bias, trim dac and z clamp
* pin iref is the nmos reference diode, so it doubles as vb1
* vbfg and rns are sense lines of the constant-gm cell and the rn follower, joined here
.subckt ccii_core vdd vss iref y x z trim5 trim4 trim3 trim2 trim1 trim0
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y x sp sn bp bn iref vb2 vbc1 vbc2 vbfn vbfp follower
xrails vdd vss iref vb2 rn rn rp vbc1x vbc1c vbc2c vcl vcn vcp convey_bias
xconvey vdd vss bp bn x z rn rp vbc1x vbc1c vbc2c vcn vcp vbt fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vcl zclamp
.ends ccii_core
