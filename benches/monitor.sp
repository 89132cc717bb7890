TARMON monitor: rail through the code-16 threshold and back at 20 mV/us
.include spice/tarmon_core.spice
.include spice/tarmon.spice

* rail, core and clock
vrail rail_source 0 pwl(0 3.15 2u 3.15 17u 2.85 32u 3.15)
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
tran 10n 32u
wrdata monitor.txt v(rail) v(flag) v(core)
.endc
.end
