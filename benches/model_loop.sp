model_loop: follower loop admittance and conveyor transfer, dark, for the model's parameters
.include {{header}}
.include {{netlist}}
{{includes}}

* the core's blocks, with the x sense gates of the follower on their own node xs
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y xs sp sn gnx gnz gpx gpz iref vb2 vbc1 vbc2 vbfn vbfp tgn follower
xrails vdd vss iref vb2 rn rn rp rp vbc1x vbc1c vbc2c vcn vcp convey_bias
xconvey vdd vss gnx gnz gpx gpz xc z rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vrst iref vb2 cfb cfb zclamp

* series drive at the sense gates, dc loop closed; vconvey reads the x-side current
vinject xs x dc 0 ac 1
vconvey xc x 0

* ac shorts for sp and sn, altered to 1 F to take the slow path out of the second run
csp sp 0 1e-18
csn sn 0 1e-18

vpd pdret 0 1.5
rpd x pdret 1meg
cpd x pdret 2p

vzsense z zload 0
rz zload zref 1k
cz zload 0 1p
vzref zref 0 1.25

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
set wr_singlescale
set wr_vecnames
* dark only, so the operating point needs no transient
ac dec 20 1e5 2e9
let g_all = -i(vconvey) / v(xs)
let conveyed = i(vzsense) / i(vconvey)
wrdata model_loop_all.txt g_all conveyed
alter csp = 1
alter csn = 1
ac dec 20 1e5 2e9
let g_fast = -i(vconvey) / v(xs)
wrdata model_loop_fast.txt g_fast
.endc
.end
