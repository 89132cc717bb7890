TARMON powerup: 10 us core ramp from 0 V with a healthy and a low rail
.include spice/tarmon_core.spice
.include spice/tarmon.spice

.param low=0
.param rail_level={vrail*(1-low) + 2.85*low}

* rail, core and a clock that follows the core
vrail rail_source 0 dc {rail_level}
rrail rail_source rail 1
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply core 1
vphase phase 0 pulse(0 1 50n 1n 1n 49n 100n)
bclock clock_source 0 v=v(phase)*v(supply)
rclock clock_source clk 50

* reference and bias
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

* monitoring, so hysteresis is on
rtrim_run trim_run 0 1k

xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag tarmon
cflag flag 0 20f

.save v(core) v(flag) v(xdut.xlatch.hold_b)

* klu runs this deck about a sixth faster than sparse, with the same figures
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 10n 14u
wrdata powerup_healthy.txt v(core) v(flag) v(xdut.xlatch.hold_b)
destroy all
alterparam low=1
reset
tran 10n 14u
wrdata powerup_low.txt v(core) v(flag) v(xdut.xlatch.hold_b)
.endc
.end
