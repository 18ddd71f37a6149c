headroom: v_ds - v_dsat of every signal device, z held at 1.2 and 1.75 V, dark and at 50 uA, then z on the clamp
.include {{header}}
.include {{netlist}}
{{includes}}

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

* z held by a bench source through 10 Ohm, which the last case raises to 1 MOhm
vz zdrive 0 1.2
rzdrive zdrive z 10

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

foreach level 1.2 1.75
  foreach light 0 50u
    alter vz dc = $level
    * the device figures below are those of the sweep's last point, at this photocurrent
    dc ipd 0 $light 1u
    alter ipd dc = $light
    echo "case z $level V, photocurrent $light A"
    * tails against their rails at the sweep's last point; a sweep of one point gives a scalar
    let tnv = v(xcore.xconvey.tn) - v(xcore.rn)
    let tpv = v(xcore.xconvey.tp) - v(xcore.rp)
    if length(tnv) > 1
      let tn_rn = tnv[length(tnv) - 1]
      let tp_rp = tpv[length(tpv) - 1]
    else
      let tn_rn = tnv
      let tp_rp = tpv
    end
    echo "rails $&tn_rn $&tp_rp"
{{probes}}
  end
end

* 50 uA with reset released: the clamp takes the z current, the z-side cascode must stay saturated.
* the clamp passes no current below its level, so z is let go from 1.9 V by sweeping its resistor up
* to 1 MOhm, which then carries a few tens of nA of the 50 uA
alter vz dc = 1.9
alter ipd dc = 50u
dc rzdrive 10 1meg 20k
let zclamped = v(z)[length(v(z)) - 1]
echo "z on the clamp $&zclamped V"
{{clamped}}
.endc
.end
