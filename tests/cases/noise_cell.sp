noise case: the netlist that names the devices of noise_known.raw
.subckt tail vdd vss g s
x1 s g vss vss sg13_hv_nmos w=20u l=2u ng=4 m=1
x2 s vss vss rppd w=2u l=40u m=1
.ends
xcore vdd vss bias out tail
rshunt out 0 1meg
.end
