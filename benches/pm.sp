pm: follower-loop phase margin, loop broken at the x sense gates (Tian), 10 pF and photodiode load
.include $ROOT/netlist/follower.spice
.include $ROOT/benches/core_fixture.inc

* the core's four blocks, with the x sense gates of the follower on their own node xs
xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y xs sp sn gnx gnz gpx gpz iref vb2 vbc1 vbc2 vbfn vbfp tgn follower
xrails vdd vss iref vb2 rn rn rp rp vbc1x vbc1c vbc2c vcn vcp convey_bias
xconvey vdd vss gnx gnz gpx gpz x z rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vrst iref vb2 cfb cfb zclamp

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
set wr_singlescale
set wr_vecnames
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

* 10 pF at x stands in for the photodiode capacitance in the stability row, the 1 MOhm shunt stays
* as the only dc path at x besides the loop
* measure/loop.py combines the two runs into the loop gain and its margin (post script)
foreach light 0 50u
  alter ipd dc = $light
  foreach load 10 2
    if $load = 10
      alter cpd = 1e-18
      alter cstab = 10p
    else
      alter cpd = 2p
      alter cstab = 1e-18
    end
    alter vinject acmag = 1
    alter iinject acmag = 0
    ac dec 40 1e4 3e9
    set voltageplot = $curplot
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 40 1e4 3e9
    let sweep = real({$voltageplot}.frequency)
    let drive = {$voltageplot}.v(x)
    let sense = {$voltageplot}.v(xs)
    wrdata pm_{$load}pf_{$light}.txt sweep drive sense i(vinject)
    destroy all
  end
end
.endc
.end
