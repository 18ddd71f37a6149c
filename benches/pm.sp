pm: follower-loop phase margin, loop broken at the x sense gates (Tian), 10 pF and photodiode load
.include $ROOT/netlist/follower.spice
.include $ROOT/benches/core_fixture.inc

* the core's four blocks, with the x sense gates of the follower on their own node xs
xbias vdd vss iref vb2 vbc1 vbc2 vbfn vbfp vbt vbdac bias
xfollower vdd vss y xs sp sn bp bn iref vb2 vbc1 vbc2 vbfn vbfp follower
xrails vdd vss iref vb2 rn rp vbc1c vbc2c convey_bias
xconvey vdd vss bp bn x z rn rp vbc1c vbc2c vbt fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vbc2c zclamp

* probe: series voltage and shunt current injection at the break
vinject xs x dc 0 ac 1
iinject 0 xs dc 0 ac 0

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p
cstab x pdret 0

rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
* the 1 MOhm tail-filter lines defeat gmin and source stepping, so the operating point comes from a transient
optran 1 1 1 50n 200u 0

* 10 pF at x stands in for the photodiode in the stability row
foreach load 10 2
  if $load = 10
    alter rpd = 1e12
    alter cpd = 1e-18
    alter cstab = 10p
  else
    alter rpd = 1meg
    alter cpd = 2p
    alter cstab = 1e-18
  end
  foreach light 0 50u
    alter ipd dc = $light
    op
    alter vinject acmag = 1
    alter iinject acmag = 0
    ac dec 40 1e4 3e9
    let vdrive = v(x)
    let vsense = v(xs)
    set voltageplot = $curplot
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 40 1e4 3e9
    let ireturn = -i(vinject)
    let tv = -{$voltageplot}.vdrive / {$voltageplot}.vsense
    let ti = -ireturn / (ireturn + 1)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let gain = abs(loop)
    let phase = 180 / pi * cph(loop)
    meas ac crossover when gain = 1 fall = 1
    meas ac phase_at_crossover find phase when gain = 1 fall = 1
    let margin = 180 + phase_at_crossover
    let fu_mhz = crossover / 1e6
    echo "load $load pF, photocurrent $light A: crossover $&fu_mhz MHz"
    if $load = 10
      let pm_deg = margin
      print pm_deg
    else
      let pm_photodiode_deg = margin
      print pm_photodiode_deg
    end
    destroy all
  end
end
.endc
.end
