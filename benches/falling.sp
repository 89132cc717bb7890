TARMON falling: flag delay after a 1 V/us fall, from the part's own static trip
.include spice/tarmon_core.spice
.include spice/tarmon.spice

* mode 0 is the slow ramp for the static trip, 1 mV a cycle over 50 mV either side of 3.000 V,
* where the nominal part's trip at code 16 lies within 5 mV at every corner; mode 1 a fast fall
* at a clock phase
.param mode=0 phase=0
.param fall_start={1u*(1-mode) + (600n + 25n*phase)*mode}
.param rail_start={3.05*(1-mode) + vrail*mode}
.param rail_end={2.95*(1-mode) + 2.70*mode}
.param fall_end={11u*(1-mode) + (fall_start + (rail_start-rail_end)*1u)*mode}

* rail, core and clock
vrail rail_source 0 pwl(0 {rail_start} {fall_start} {rail_start} {fall_end} {rail_end})
rrail rail_source rail 1
vsupply supply 0 dc {vdd}
rsupply supply core 1
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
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

.save v(rail) v(flag) v(core)

* klu runs this deck about a sixth faster than sparse, with the same figures
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 10n 11u
wrdata falling_slow.txt v(rail) v(flag) v(core)
destroy all
alterparam mode=1
alterparam phase=0
reset
tran 2n 2.5u
wrdata falling_phase0.txt v(rail) v(flag) v(core)
destroy all
alterparam phase=1
reset
tran 2n 2.5u
wrdata falling_phase1.txt v(rail) v(flag) v(core)
destroy all
alterparam phase=2
reset
tran 2n 2.5u
wrdata falling_phase2.txt v(rail) v(flag) v(core)
destroy all
alterparam phase=3
reset
tran 2n 2.5u
wrdata falling_phase3.txt v(rail) v(flag) v(core)
.endc
.end
