model_check: the Verilog-A model with the fitted parameters, on the benches of the transistors
.include {{parameters}}
.include {{model}}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100

vtrim5 drive5 0 {vdd}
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
ipd pdret x dc 0 ac 1
rpd x pdret 1meg noisy=0
cpd x pdret 2p

vzsense z zload 0
rz zload zref 1k noisy=0
cz zload 0 1p
vzref zref 0 1.25

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* the model's own trim transfer over every code
let offset = vector(64)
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
  let code = code + 1
end
setplot new
let trim_code = vector(64)
setscale trim_code
let offset_mv = offset
wrdata model_check_trim.txt offset_mv

* back to code 32 for the current transfer
alter vtrim5 dc = $&supply
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
ac dec 40 1e4 2e9
let transfer = -i(vzsense)
let zx = v(x)
wrdata model_check_ac.txt transfer zx

noise v(z) ipd dec 5 1e3 1e7 1
setplot previous
let in_spectrum = inoise_spectrum
wrdata model_check_noise.txt in_spectrum
.endc
.end
