cmloop: local loops, a tian probe at each sense line: sp/sn common mode, rn and rp rails, clamp level, constant-gm cell
.include $ROOT/benches/core_fixture.inc

* the core's leaves, with the five sense lines on nodes of their own
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfg vbt vbdac bias
xgain vdd vss y x sp sn iref vb2 vbc1 vbc2 fcs_gain
xfast vdd vss y x gnx gnz vbfn vbfp vfcp vfcn fcs_fast
xload vdd vss y sp sn gpx gpz iref vb2 tgn vfcp vfcn cmo cmi follower_load
xrails vdd vss iref vb2 rn rns rp rps vbc1x vbc1c vbc2c vcn vcp convey_bias
xconvey vdd vss gnx gnz gpx gpz x z rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vrst iref vb2 lv lvs zclamp

* probes: series voltage from driver to sense line, shunt current into the sense line
vcm cmi cmo dc 0 ac 0
icm 0 cmi dc 0 ac 0
vrn rns rn dc 0 ac 0
irn 0 rns dc 0 ac 0
vrp rps rp dc 0 ac 0
irp 0 rps dc 0 ac 0
vlv lvs lv dc 0 ac 0
ilv 0 lvs dc 0 ac 0
vgm vbfg vbfp dc 0 ac 0
igm 0 vbfg dc 0 ac 0

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

* measure/bench.py combines each pair of runs into the loop gain (post script)
foreach light 0 50u
  alter ipd dc = $light
  op
  alter vcm acmag = 1
  ac dec 20 1e3 3e9
  set voltageplot = $curplot
  alter vcm acmag = 0
  alter icm acmag = 1
  ac dec 20 1e3 3e9
  alter icm acmag = 0
  let sweep = real({$voltageplot}.frequency)
  let drive = {$voltageplot}.v(cmo)
  let sense = {$voltageplot}.v(cmi)
  wrdata cmloop_cm_{$light}.txt sweep drive sense i(vcm)
  destroy all

  * the rail followers and the clamp level servo, each driving a node whose sense line is its name with s
  foreach probe rn rp lv
    alter v{$probe} acmag = 1
    ac dec 20 1e3 3e9
    set voltageplot = $curplot
    alter v{$probe} acmag = 0
    alter i{$probe} acmag = 1
    ac dec 20 1e3 3e9
    alter i{$probe} acmag = 0
    let sweep = real({$voltageplot}.frequency)
    let drive = {$voltageplot}.v({$probe})
    let sense = {$voltageplot}.v({$probe}s)
    wrdata cmloop_{$probe}_{$light}.txt sweep drive sense i(v{$probe})
    destroy all
  end

  alter vgm acmag = 1
  ac dec 20 1e3 3e9
  set voltageplot = $curplot
  alter vgm acmag = 0
  alter igm acmag = 1
  ac dec 20 1e3 3e9
  alter igm acmag = 0
  let sweep = real({$voltageplot}.frequency)
  let drive = {$voltageplot}.v(vbfp)
  let sense = {$voltageplot}.v(vbfg)
  wrdata cmloop_gm_{$light}.txt sweep drive sense i(vgm)
  destroy all
end
.endc
.end
