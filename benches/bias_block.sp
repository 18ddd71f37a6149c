bias_block: fcs_fast tail current from the constant-gm line, 10 uA of IREF, every line loaded by what it drives
.include $ROOT/build/netlist/fcs_fast.spice

vdd vdd 0 {vdd}
vss vss 0 0
vsense vss vssb 0
xdut vdd vssb iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias

* reference current and y as in the core benches
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k

* fcs_fast on vbfn and vbfp, both inputs at y, gnx/gnz and the cascode gates held at their level.
* its supply pin carries its pmos tail current alone
vfast vdd vddf 0
xfast vddf vss yf yf gnx gnz vbfn vbfp vfcp vfcn fcs_fast
vyf yf 0 {yv}
vgnx gnx 0 1.45
vgnz gnz 0 1.45
vfcp vfcp 0 0.45
vfcn vfcn 0 1.95

* the other lines with a fcs_gain pmos tail on vb2, the conveyor's mmid on vbt,
* the dac reference on vbdac and a cascode pair on each of vbc1 and vbc2
xltg tg vb2 vdd vdd sg13_hv_pmos w=28u l=1u ng=4 m=1
vltg tg 0 2.6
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
let vbf_tail_ua = i(vfast) * 1e6
let vb2_gain = i(vltg) / (2.8 * 10u)
* everything the block draws, iref included, leaves at its vss pin
let bias_ua = -i(vsense) * 1e6
print vbf_tail_ua vb2_gain bias_ua
.endc
.end
