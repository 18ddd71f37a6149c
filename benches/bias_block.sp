bias_block: supply current of the bias block and its line currents, 10 uA of IREF, lines loaded by the gates they drive

vdd vdd 0 {vdd}
vss vss 0 0
vsense vdd vddb 0
xdut vddb vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias

* reference current and y as in the core benches
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k

* loads: the tails and diodes on each line, drains held near their operating points
xltg tg vb2 vdd vdd sg13_hv_pmos w=28u l=1u ng=4 m=1
vltg tg 0 2.6
xlfp fp vbfp vdd vdd sg13_hv_pmos w=120u l=4u ng=12 m=1
vlfp fp 0 2.3
xlfn fn vbfn vss vss sg13_hv_nmos w=96u l=8u ng=12 m=1
vlfn fn 0 0.7
xlmid gpr vbt gnr vss sg13_hv_nmos w=34u l=2u ng=17 m=1
vlgpr gpr 0 1.6
vlgnr gnr 0 0.5
xldac dac vbdac vdd vdd sg13_hv_pmos w=32u l=8u ng=32 m=1
vldac dac 0 1.3
xlc1 d1 vbc1 s1 vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
vld1 d1 0 1.3
vls1 s1 0 0.6
xlc2 d2 vbc2 s2 vdd sg13_hv_pmos w=20u l=0.5u ng=2 m=1
vld2 d2 0 1.3
vls2 s2 0 2.2

.control
set num_threads=1
op
let supply_ua = -i(vsense) * 1e6
let iref_ua = 10
let bias_ua = supply_ua + iref_ua
let vb2_gain = -i(vltg) / (2.8 * 10u)
let vbf_tail_ua = -i(vlfp) * 1e6
let vbfn_tail_ua = i(vlfn) * 1e6
print bias_ua vb2_gain vbf_tail_ua vbfn_tail_ua
print v(vb2) v(vbc1) v(vbc2) v(vbfn) v(vbfp) v(vbt) v(vbdac) v(iref) v(xdut.cgr)
.endc
.end
