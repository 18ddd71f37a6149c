* follower: fcs_gain and fcs_fast in parallel on (y, x), with their load
.subckt follower vdd vss y x sp sn bp bn vb1 vb2 vbc1 vbc2 vbcm
xgain vdd vss y x sp sn vb1 vb2 vbc1 vbc2 fcs_gain
xfast vdd vss y x bp bn vb1 vb2 fcs_fast
xload vdd vss sp sn bp bn vb1 vbcm follower_load
.ends follower
