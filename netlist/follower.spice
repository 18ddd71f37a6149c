* follower: fcs_gain and fcs_fast in parallel on (y, x), with their load
* cmo and cmi of the load are its common-mode amplifier output and load gates, joined here
.subckt follower vdd vss y x sp sn bp bn vb1 vb2 vbc1 vbc2 vbfn vbfp
xgain vdd vss y x sp sn vb1 vb2 vbc1 vbc2 fcs_gain
xfast vdd vss y x bp bn vbfn vbfp fcs_fast
xload vdd vss y sp sn bp bn vb1 vb2 cm cm follower_load
.ends follower
