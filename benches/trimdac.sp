trimdac: y-to-x offset over all 64 trim codes
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100

* trim pins driven through 1 kOhm, set code by code below
vtrim5 drive5 0 0
vtrim4 drive4 0 0
vtrim3 drive3 0 0
vtrim2 drive2 0 0
vtrim1 drive1 0 0
vtrim0 drive0 0 0
rtrim5 drive5 trim5 1k
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

vpd pdret 0 1.5
rpd x pdret 1meg
cpd x pdret 2p
rz z zref 1k
vzref zref 0 1.25

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
* one operating point a code, because a dc sweep over the bits falls back to the transient op at nearly every step
let offset = vector(64)
let mlp = vector(64)
let mln = vector(64)
let gpcm = vector(64)
let supply = @vdd[dc]
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = supply * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let offset[code] = (v(x) - v(y)) * 1e3
  let mlp[code] = @n.xcore.xfollower.xload.xmlp.nsg13_hv_nmos[ids] * 1e6
  let mln[code] = @n.xcore.xfollower.xload.xmln.nsg13_hv_nmos[ids] * 1e6
  let gpcm[code] = (v(xcore.gpx) + v(xcore.gpz)) / 2
  let code = code + 1
end

* slow-path load current and the pmos gate nodes' common mode against the code
foreach code 0 32 63
  let a = mlp[$code]
  let b = mln[$code]
  let c = gpcm[$code]
  echo "code $code: m_l currents $&a uA and $&b uA, gpx/gpz common mode $&c V"
end

* offsets for measure/staircase.py (post script)
* wrdata silently writes nothing for a 64-point vector of an op plot, so the offsets are copied
* to a plot of their own with the code as scale
setplot new
let trim_code = vector(64)
setscale trim_code
let offset_mv = offset
set wr_singlescale
set wr_vecnames
wrdata trimdac.txt offset_mv
.endc
.end
