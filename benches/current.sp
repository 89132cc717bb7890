TARMON current: rail and core current at a healthy rail, 20 cycles after settling
.include spice/tarmon_core.spice
.include spice/tarmon.spice

* rail, core and clock
vrail rail_source 0 dc {vrail}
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

xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 flag tarmon
cflag flag 0 20f

.save i(vrail) i(vsupply) i(vclock) v(flag)
.control
tran 1n 2.55u
meas tran rail_average avg i(vrail) from=0.55u to=2.55u
meas tran core_average avg i(vsupply) from=0.55u to=2.55u
meas tran clock_average avg i(vclock) from=0.55u to=2.55u
let rail_ua = -1e6*rail_average
let core_ua = -1e6*core_average
let clock_ua = -1e6*clock_average
print rail_ua core_ua clock_ua
.endc
.end
