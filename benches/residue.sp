TARMON residue: tap less reference at the decision instant, codes 0, 16 and 31
.include spice/tarmon_core.spice
.include spice/tarmon.spice

* each code sits at its own nominal threshold, so tap and ref are both near 1 V
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param code={b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4}
.param level={3.0 + (15.5 - code)*0.006}

vrail rail_source 0 dc {level}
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

vcode0 code_source0 0 dc {b0*vdd}
vcode1 code_source1 0 dc {b1*vdd}
vcode2 code_source2 0 dc {b2*vdd}
vcode3 code_source3 0 dc {b3*vdd}
vcode4 code_source4 0 dc {b4*vdd}
rcode0 code_source0 code0 1k
rcode1 code_source1 code1 1k
rcode2 code_source2 code2 1k
rcode3 code_source3 code3 1k
rcode4 code_source4 code4 1k

* trim_run high keeps hysteresis off, as in the search, so an asserted flag leaves the string alone
rtrim_run trim_run core 1k

xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag tarmon
cflag flag 0 20f

.save v(xdut.tap) v(xdut.ref)

* klu runs this deck about a sixth faster than sparse, with the same figures
.options klu
.control
* decision instants just before the rising edges of cycles 8 and 9
tran 0.2n 1u
let difference = v(xdut.tap) - v(xdut.ref)
meas tran dc_difference find difference at=0
meas tran edge8 find difference at=849.5n
meas tran edge9 find difference at=949.5n
let residue_c0_mv = 500*(edge8 + edge9) - 1000*dc_difference
print residue_c0_mv
destroy all
alterparam b4=1
reset
tran 0.2n 1u
let difference = v(xdut.tap) - v(xdut.ref)
meas tran dc_difference find difference at=0
meas tran edge8 find difference at=849.5n
meas tran edge9 find difference at=949.5n
let residue_c16_mv = 500*(edge8 + edge9) - 1000*dc_difference
print residue_c16_mv
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
tran 0.2n 1u
let difference = v(xdut.tap) - v(xdut.ref)
meas tran dc_difference find difference at=0
meas tran edge8 find difference at=849.5n
meas tran edge9 find difference at=949.5n
let residue_c31_mv = 500*(edge8 + edge9) - 1000*dc_difference
print residue_c31_mv
.endc
.end
