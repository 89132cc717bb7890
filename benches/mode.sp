TARMON mode: hysteresis off in the trim search, on when trim_run falls and through power-up
.include spice/tarmon_core.spice
.include spice/tarmon.spice

* levels around the nominal falling threshold of code 16, set for the search case and altered for the others
.param vf=2.997
.param level0={vf+0.020} level1={vf-0.020} level2={vf+0.020} level3={vf+0.020}
.param step1=1u step2=2.5u step3=4u
.param run_start={vdd} run_end={vdd} run_fall=1.02u
.param ramp=0

* rail, core and a clock that follows the core
vrail rail_source 0 pwl(0 {level0} {step1} {level0} {step1+50n} {level1} {step2} {level1} {step2+50n} {level2}
+ {step3} {level2} {step3+50n} {level3})
rrail rail_source rail 1
vsupply supply 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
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

* trim_run; a fall lands in precharge, 20 ns after the clock falls
vtrim_run trim_run_source 0 pwl(0 {run_start} {run_fall} {run_start} {run_fall+1n} {run_end})
rtrim_run trim_run_source trim_run 1k

xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag tarmon
cflag flag 0 20f

.save v(rail) v(trim_run) v(flag) v(core) v(xdut.xlatch.hold_b) v(xdut.xdivider.hyst)

* klu runs this deck about a sixth faster than sparse, with the same figures
.options klu
.control
set wr_singlescale
set wr_vecnames

* trim search: a dip from 20 mV above the threshold to 20 mV below and back
tran 10n 4.5u
wrdata mode_search.txt v(rail) v(trim_run) v(flag) v(core) v(xdut.xlatch.hold_b) v(xdut.xdivider.hyst)
destroy all

* from 20 mV above the threshold to 5 mV below in the search, then trim_run falls and the rail rises 25 and 75 mV above
alterparam level1={vf-0.005}
alterparam level2={vf+0.025}
alterparam level3={vf+0.075}
alterparam step1=0.5u
alterparam step2=2u
alterparam step3=4u
alterparam run_fall=1.52u
alterparam run_end=0
reset
tran 10n 5.5u
wrdata mode_exit.txt v(rail) v(trim_run) v(flag) v(core) v(xdut.xlatch.hold_b) v(xdut.xdivider.hyst)
destroy all

* power-up with the rail between the two thresholds and trim_run low
alterparam level0={vf+0.025}
alterparam level1={vf+0.025}
alterparam level2={vf+0.025}
alterparam level3={vf+0.025}
alterparam run_start=0
alterparam ramp=1
reset
tran 10n 13u
wrdata mode_powerup.txt v(rail) v(trim_run) v(flag) v(core) v(xdut.xlatch.hold_b) v(xdut.xdivider.hyst)
.endc
.end
