trimdac_staircase: 64 offsets of known steps, written as the trimdac bench writes them
* offsets rise by 0.55 mV a code, but by 0.7 mV from code 20 to 21 and by 0.4 mV from code 40 to 41
v1 a 0 1
r1 a 0 1k

.control
set num_threads=1
let offset = vector(64) * 0.55 - 17.6
op
let code = 21
while code < 64
  let offset[code] = offset[code] + 0.15
  let code = code + 1
end
let code = 41
while code < 64
  let offset[code] = offset[code] - 0.15
  let code = code + 1
end

setplot new
let trim_code = vector(64)
setscale trim_code
let offset_mv = offset
set wr_singlescale
set wr_vecnames
wrdata trimdac.txt offset_mv
.endc
.end
