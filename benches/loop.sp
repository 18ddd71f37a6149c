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

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
* the 1 MOhm tail-filter lines defeat gmin and source stepping, so the operating point comes from a transient
optran 1 1 1 50n 200u 0

* g is the transconductance into x, so g_hf is its real part above f_z and below the higher poles
foreach light 0 50u
  alter ipd dc = $light
  op
  ac dec 40 1e5 2e9
  let g = i(vconvey) / v(xs)
  let gre = real(g)
  let gim = imag(g)
  * a failed meas keeps the old vector, so clear it first and check it after
  unlet ghf g1m gim1m gz fhigh
  meas ac ghf find gre at=50e6
  meas ac g1m find gre at=1e6
  meas ac gim1m find gim at=1e6
  meas ac gz find gim at=5e6
  if length(ghf) = 0 or length(g1m) = 0 or length(gim1m) = 0 or length(gz) = 0
    echo "error: loop transconductance not found at $light A"
  else
    let g_1mhz_ms = sqrt(g1m^2 + gim1m^2) * 1e3
    let f_z_mhz = 5 * abs(gz) / ghf
    let fast = abs(g + j(1) * ghf * f_z_mhz * 1e6 / frequency)
    let level = ghf / sqrt(2)
    meas ac fhigh when fast = level fall = last
    if $light = 0
      let g_hf_ms = ghf * 1e3
      print g_hf_ms
    else
      let g_hf_light_ms = ghf * 1e3
      print g_hf_light_ms
    end
    echo "photocurrent $light A: |g(1 MHz)| $&g_1mhz_ms mS, f_z $&f_z_mhz MHz"
    if length(fhigh) > 0
      let f_high_mhz = fhigh / 1e6
      echo "photocurrent $light A: higher poles -3 dB at $&f_high_mhz MHz"
    end
  end
  destroy all
end
.endc
.end
