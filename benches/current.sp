TARMON current: rail and core current with the trim logic in kit cells, 10 cycles idle and 20 cycles of a search
.include spice/tarmon_core.spice
.include spice/tarmon.spice
.include build/logic/tarmon_trim.spice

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

* code_in at 16
rcode_in0 code_in0 0 1k
rcode_in1 code_in1 0 1k
rcode_in2 code_in2 0 1k
rcode_in3 code_in3 0 1k
rcode_in4 code_in4 core 1k

* reset released in the second clock high, trim_run raised in the low phase before the edge at 1.65 us
vreset reset_source 0 pwl(0 0 170n 0 171n {vdd})
rreset reset_source rst_n 1k
vtrim trim_source 0 pwl(0 0 1.62u 0 1.621u {vdd})
rtrim trim_source trim_run 1k

xlogic clk rst_n trim_run flag code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done
+ core 0 tarmon_trim
xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag tarmon
cflag flag 0 20f

* at the default reltol of 1e-3 the kit's flip-flops were seen to lose their state at clock
* edges. 3e-4 holds them, and moves the currents by under 0.5 % from 1e-4 for a third less CPU.
.options reltol=3e-4
* klu runs this deck in 0.59 of the CPU of sparse, with the same currents to four digits
.options klu

.save i(vrail) i(vsupply) i(vclock) v(core) v(flag) v(trim_run) v(code0) v(code1) v(code2) v(code3) v(code4)
.control
tran 1n 4.15u 0 10n
meas tran rail_idle avg i(vrail) from=0.55u to=1.55u
meas tran core_idle avg i(vsupply) from=0.55u to=1.55u
meas tran clock_idle avg i(vclock) from=0.55u to=1.55u
meas tran rail_search avg i(vrail) from=2.15u to=4.15u
meas tran core_search avg i(vsupply) from=2.15u to=4.15u
* code 16 from code_in while idle, then the trial of bit 4 for 24 cycles and of bit 3, as the flag stays low
let half = v(core)/2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
meas tran idle_code find code at=1.5u
meas tran first_code find code at=4.0u
meas tran second_code find code at=4.14u

let rail_idle_ua = -1e6*rail_idle
let rail_search_ua = -1e6*rail_search
let core_idle_ua = -1e6*core_idle
let core_search_ua = -1e6*core_search
let clock_idle_ua = -1e6*clock_idle
let rail_ua = rail_idle_ua
if rail_search_ua > rail_ua
  let rail_ua = rail_search_ua
end
let core_ua = core_idle_ua
if core_search_ua > core_ua
  let core_ua = core_search_ua
end
print rail_idle_ua rail_search_ua core_idle_ua core_search_ua clock_idle_ua
wrdata current.txt code v(flag) v(trim_run) i(vsupply) i(vrail)

* a logic that lost its state leaves the rows unmeasured
if (idle_code eq 16) and (first_code eq 16) and (second_code eq 8)
  print rail_ua core_ua
else
  echo "the logic did not step its code as the RTL does"
end
.endc
.end
