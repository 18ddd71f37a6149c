loop: follower loop transconductance, from the x sense gates to the conveyor's x-side current
.include $ROOT/netlist/follower.spice
.include $ROOT/benches/core_fixture.inc

* the core's blocks, with the x sense gates of the follower on their own node xs
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y xs sp sn bp bn iref vb2 vbc1 vbc2 vbfn vbfp follower
xrails vdd vss iref vb2 rn rn rp vbc1x vbc1c vbc2c vcl vcn vcp convey_bias
xconvey vdd vss bp bn xc z rn rp vbc1x vbc1c vbc2c vcn vcp vbt fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vcl zclamp

* series drive at the sense gates, dc loop closed; vconvey reads the x-side current
vinject xs x dc 0 ac 1
vconvey xc x 0

* ac shorts for sp and sn, altered to 1 F to take the slow path out of the second run
csp sp 0 1e-18
csn sn 0 1e-18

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
* dark only: the second run holds sp and sn with 1 F, which the transient fallback that light needs cannot settle
foreach light 0
  alter csp = 1e-18
  alter csn = 1e-18
  alter ipd dc = $light
  ac dec 40 1e5 2e9
  let gall = -i(vconvey) / v(xs)
  set allplot = $curplot
  alter csp = 1
  alter csn = 1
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
    let g_1mhz_ms = g1m * 1e3
    let f_z_mhz = 5 * gslow5 / ghf
    let f_high_mhz = fhigh / 1e6
    let g_hf_ms = ghf * 1e3
    print g_hf_ms
    echo "photocurrent $light A: |g(1 MHz)| $&g_1mhz_ms mS, f_z $&f_z_mhz MHz, fast path -3 dB at $&f_high_mhz MHz"
  end
  destroy all
end
.endc
.end
