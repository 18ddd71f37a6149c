loop: follower loop transconductance, from the x sense gates to the conveyor's x-side current
.include $ROOT/netlist/follower.spice
.include $ROOT/benches/core_fixture.inc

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

* sp and sn free for the first run, then held at their operating point by sources behind 1 mOhm
* to take the slow path out of the second run
vsphold sphold 0 1.5
rsphold sp sphold 1e12
vsnhold snhold 0 1.5
rsnhold sn snhold 1e12

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

* g is the transconductance from the sense gates into x: the fast path alone with sp and sn held,
* then both paths. f_z is where the slow path's part equals g_hf, f_high where the fast path is 3 dB down
foreach light 0 50u
  alter rsphold = 1e12
  alter rsnhold = 1e12
  alter ipd dc = $light
  op
  let spop = v(sp)
  let snop = v(sn)
  set spheld = "$&spop"
  set snheld = "$&snop"
  ac dec 40 1e5 2e9
  let gall = -i(vconvey) / v(xs)
  set allplot = $curplot
  alter vsphold dc = $spheld
  alter vsnhold dc = $snheld
  alter rsphold = 1e-3
  alter rsnhold = 1e-3
  ac dec 40 1e5 2e9
  let gfast = -i(vconvey) / v(xs)
  let slow = abs({$allplot}.gall - gfast)
  let fast = abs(gfast)
  let total = abs({$allplot}.gall)

  * a failed meas keeps the old vector, so clear it first and check it after
  unlet ghf g1m gslow5 fhigh
  meas ac ghf find fast at=10e6
  meas ac g1m find total at=1e6
  meas ac gslow5 find slow at=5e6
  if length(ghf) > 0 and length(g1m) > 0 and length(gslow5) > 0
    let level = ghf / sqrt(2)
    meas ac fhigh when fast = level fall = 1
  end
  if length(fhigh) = 0
    echo "error: loop figures not found at $light A"
  else
    * the g_hf_sigma row takes the dark g_hf alone
    if $light = 0
      set tag = ""
    else
      set tag = "_lit"
    end
    let g_1mhz{$tag}_ms = g1m * 1e3
    let f_z{$tag}_mhz = 5 * gslow5 / ghf
    let f_high{$tag}_mhz = fhigh / 1e6
    let g_hf{$tag}_ms = ghf * 1e3
    echo "photocurrent $light A"
    print g_hf{$tag}_ms f_z{$tag}_mhz f_high{$tag}_mhz g_1mhz{$tag}_ms
  end
  destroy all
end
.endc
.end
