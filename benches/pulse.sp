pulse: 100 ns pulses of 20 to 50 uA after a reset, then 50 uA held for 1 us, z read before the next reset
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/netlist/ccii_channel.spice
.include $ROOT/benches/core_fixture.inc
.include $ROOT/benches/channel_fixture.inc

* a 2 us cycle per pulse: reset to 1 us, pulse 500 ns after its release, z read 50 ns before and 150 ns after
vrstdrive rstsrc 0 pwl(0 {vdd}
+ 1u {vdd} 1.002u 0 2u 0 2.002u {vdd}
+ 3u {vdd} 3.002u 0 4u 0 4.002u {vdd}
+ 5u {vdd} 5.002u 0 6u 0 6.002u {vdd}
+ 7u {vdd} 7.002u 0 8u 0 8.002u {vdd}
+ 9u {vdd} 9.002u 0)
rrst rstsrc rst 1k

* 20, 30, 40 and 50 uA pulses, then 50 uA from 9.5 to 10.5 us, 2 ns edges
ipd pdret x pwl(0 0
+ 1.5u 0 1.502u 20u 1.6u 20u 1.602u 0
+ 3.5u 0 3.502u 30u 3.6u 30u 3.602u 0
+ 5.5u 0 5.502u 40u 5.6u 40u 5.602u 0
+ 7.5u 0 7.502u 50u 7.6u 50u 7.602u 0
+ 9.5u 0 9.502u 50u 10.5u 50u 10.502u 0)

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
tran 1n 11u 0 2n
let zrst = v(z) - v(vrst)

* readings
meas tran z20a find v(z) at=1.45u
meas tran z20b find v(z) at=1.75u
meas tran z30a find v(z) at=3.45u
meas tran z30b find v(z) at=3.75u
meas tran z40a find v(z) at=5.45u
meas tran z40b find v(z) at=5.75u
meas tran z50a find v(z) at=7.45u
meas tran z50b find v(z) at=7.75u
let read20 = z20b - z20a
let read30 = z30b - z30a
let read40 = z40b - z40a
let read50 = z50b - z50a
echo "readings of 20, 30, 40 and 50 uA: $&read20 $&read30 $&read40 $&read50 V"

* a larger pulse must read at least what the 20 uA pulse reads
let order30 = read30 - read20
let order40 = read40 - read20
let order50 = read50 - read20
let orders = vector(3)
let orders[0] = order30
let orders[1] = order40
let orders[2] = order50
let pulse_order_mv = 1e3 * vecmin(orders)

* z above the reset level while 50 uA is held and 500 ns after it ends
meas tran zlow min zrst from=9.51u to=11u
meas tran zhigh max v(z) from=9.5u to=11u
let hold_low_mv = 1e3 * zlow
echo "z during and after the 1 us hold: from $&hold_low_mv mV about vrst up to $&zhigh V"

print pulse_order_mv hold_low_mv
.endc
.end
