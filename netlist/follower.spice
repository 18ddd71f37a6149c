* follower: fcs_gain and fcs_fast in parallel on (y, x), with their load
* fcs_fast drives the conveyor's nmos gate nodes gnx and gnz, the load's m_l its pmos gate nodes gpx
* and gpz; tgn is the conveyor's nmos tail line, which sets m_l's tail
* cmo and cmi of the load are its common-mode amplifier output and load gates, joined here
.subckt follower vdd vss y x sp sn gnx gnz gpx gpz vb1 vb2 vbc1 vbc2 vbfn vbfp tgn
xgain vdd vss y x sp sn vb1 vb2 vbc1 vbc2 fcs_gain
xfast vdd vss y x gnx gnz vbfn vbfp vfcp vfcn fcs_fast
xload vdd vss y sp sn gpx gpz vb1 vb2 tgn vfcp vfcn cm cm follower_load
.ends follower
