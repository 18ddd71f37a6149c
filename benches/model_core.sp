model_core: the core at its pins, dark and lit, for the model's parameters and the bandwidth it must match
.include {{header}}
.include {{netlist}}
{{includes}}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100

* trim pins driven through 1 kOhm, code 32 unless set below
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

* photodiode model; vxsense reads the current into x
vpd pdret 0 1.5
ipd pdret xin dc 0 ac 1
rpd xin pdret 1meg noisy=0
cpd xin pdret 2p
vxsense xin x 0

* bench load, noiseless so that only the macro is referred to x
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

* offset over the codes that set one bit each against code 32, and code 0
compose codes values 32 33 34 36 40 48 0
let offsets = vector(7)
let dark_z = vector(7)
let into_x = vector(7)
let index = 0
while index < 7
  let code = codes[index]
  let bit = 0
  while bit < 6
    let level = supply * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let offsets[index] = v(x) - v(y)
  let dark_z[index] = -i(vzsense)
  let into_x[index] = i(vxsense)
  let index = index + 1
end

* wrdata writes nothing for vectors of an op plot, so they are copied to a plot of their own
setplot new
let point = vector(7)
setscale point
let trim_code = codes
let offset_v = offsets
let z_current = dark_z
let x_current = into_x
wrdata model_trim.txt trim_code offset_v z_current x_current

* back to code 32
alter vtrim5 dc = $&supply
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0

* y to x, 10 mV up
let yv_base = @vy[dc]
let yv_up = yv_base + 0.01
dc vy $&yv_base $&yv_up 0.005
let y_in = v(y)
let x_out = v(x)
wrdata model_follow.txt y_in x_out

* conveyed dc current and r_x, dark to 50 uA
dc ipd 0 50u 5u
let ix = i(vxsense)
let iz = -i(vzsense)
let x_level = v(x)
wrdata model_convey.txt ix iz x_level

* current transfer and x impedance with the photodiode model
ac dec 40 1e4 2e9
let transfer = -i(vzsense)
let zx = v(x)
wrdata model_ac.txt transfer zx

* input-referred current noise
noise v(z) ipd dec 5 1e3 1e7 1
* the spectra are in the plot before the integrated noise
setplot previous
let in_spectrum = inoise_spectrum
wrdata model_noise.txt in_spectrum
.endc
.end
