TARMON residue over all 32 codes: rail threshold level and spacing from tap less reference at the decision instant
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
* the rail level of code c is nominal(c) less three times tap minus reference at the
* decision instant, averaged over the edges of cycles 8 and 9
let level_error_mv = vector(32)
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  tran 1n 1u
  let difference = v(xdut.tap) - v(xdut.ref)
  meas tran edge8 find difference at=849.5n
  meas tran edge9 find difference at=949.5n
  let level_error_mv[code] = -1500*(edge8 + edge9)
  destroy all
  let code = code + 1
end

* spacing error: each step less its nominal 6 mV
let spacing_error_mv = vector(31)
let index = 0
while index < 31
  let spacing_error_mv[index] = level_error_mv[index] - level_error_mv[index + 1]
  let index = index + 1
end
let spacing_mean_mv = mean(spacing_error_mv)
let spacing_sigma_mv = sqrt(mean((spacing_error_mv - spacing_mean_mv)^2))
let spacing_max_mv = vecmax(spacing_error_mv)
let spacing_min_mv = vecmin(spacing_error_mv)
let level_error_c0_mv = level_error_mv[0]
let level_error_c16_mv = level_error_mv[16]
let level_error_c31_mv = level_error_mv[31]
print spacing_mean_mv spacing_sigma_mv spacing_max_mv spacing_min_mv
print level_error_c0_mv level_error_c16_mv level_error_c31_mv
.endc
.end
