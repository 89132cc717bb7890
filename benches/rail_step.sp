TARMON rail step: settling of the comparator's input difference after rail steps, code 16
.include spice/tarmon_core.spice
.include spice/tarmon.spice

* rail 3.030 V, then 18 mV down, 22 mV down through the trip and 22 mV back up
vrail rail_source 0 pwl(0 3.030 3u 3.030 3.001u 3.012 9u 3.012 9.001u 2.990 12u 2.990 12.001u 3.012 15u 3.012)
rrail rail_source rail 1
vsupply supply 0 dc {vdd}
rsupply supply core 1
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50

vreference reference_source 0 dc 1.0
rreference reference_source vref 10k
creference vref 0 2p
ibias 0 ibias dc 1u
rbias ibias 0 10meg
cbias ibias 0 1p

* code 16
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 core 1k

* trim_run high keeps hysteresis off, so the asserted stretch leaves the string alone
rtrim_run trim_run core 1k

xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag tarmon
cflag flag 0 20f

.save v(xdut.tap) v(xdut.ref)

.options klu
.control
tran 10n 15u
let difference = v(xdut.tap) - v(xdut.ref)

* input difference half a nanosecond before evaluations 32, 33 and 59 after the first step,
* and likewise after the second and the third; the ratio is the share left after one more cycle
meas tran down_a find difference at=3.2495u
meas tran down_b find difference at=3.3495u
meas tran down_end find difference at=5.9495u
meas tran through_a find difference at=9.2495u
meas tran through_b find difference at=9.3495u
meas tran through_end find difference at=11.9495u
meas tran up_a find difference at=12.2495u
meas tran up_b find difference at=12.3495u
meas tran up_end find difference at=14.9495u
let ratio_down = (down_b - down_end) / (down_a - down_end)
let ratio_through = (through_b - through_end) / (through_a - through_end)
let ratio_up = (up_b - up_end) / (up_a - up_end)
print ratio_down ratio_through ratio_up
.endc
.end
