trim operating point
.include ${header}
.include ${netlist}
${includes}
${temperature}
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current into IREF, sunk by the macro
iref vdd iref 10u
riref vdd iref 100meg

* input and photodiode, returned to the Y potential
vy ysrc 0 {yv}
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100
vpd pdret 0 1.5
rpd x pdret 1meg
cpd x pdret 2p

* output load
vz zref 0 1.25
rz z zref 1k
cz z 0 1p

* trim code
vt5 t5 0 ${trim5}
rt5 t5 trim5 1k
vt4 t4 0 ${trim4}
rt4 t4 trim4 1k
vt3 t3 0 ${trim3}
rt3 t3 trim3 1k
vt2 t2 0 ${trim2}
rt2 t2 trim2 1k
vt1 t1 0 ${trim1}
rt1 t1 trim1 1k
vt0 t0 0 ${trim0}
rt0 t0 trim0 1k

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
op
let offset_mv = (v(x)-v(y))*1000
print offset_mv
${save}
.endc
.end
