* ccii_core: follower loop, conveyor, bias and trim dac
* pin iref is the nmos reference diode, so it doubles as vb1
.subckt ccii_core vdd vss iref y x z trim5 trim4 trim3 trim2 trim1 trim0
xbias vdd vss iref vb2 vbc1 vbc2 vbcm vbnz vbdac bias
xfollower vdd vss y x sp sn bp bn iref vb2 vbc1 vbc2 vbcm follower
xconvey vdd vss bp bn x z vbnz vb2 vbc1 vbc2 fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
.ends ccii_core
