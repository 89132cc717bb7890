TARMON mirror_sweep: tail mirror compliance, aux current and cascode gate disturbance

* core supply
vsupply supply 0 dc {vdd}
rsupply supply core 1

* mirror for the dc sweep, tail and aux held by sources
ibias 0 ibias dc 1u
rbias ibias 0 10meg
cbias ibias 0 1p
vbias_sense ibias bias_pin dc 0
xmirror core 0 bias_pin tail aux tail_mirror
vtail tail 0 dc 0.5
vaux aux 0 dc 0.5

* mirror for the transient, loaded by a stand-in of the comparator: the input pair at a
* 1.0 V input level with its load resistors, and the clocked tail device
ibias_clocked 0 ibias_clocked dc 1u
rbias_clocked ibias_clocked 0 10meg
cbias_clocked ibias_clocked 0 1p
xclocked_mirror core 0 ibias_clocked tail_clocked aux_clocked tail_mirror
vaux_clocked aux_clocked 0 dc 0.5
vinput pair_gate 0 dc 1.0
xload_p core drain_p 0 sky130_fd_pr__res_high_po_0p35 L=200 mult=1
xload_n core drain_n 0 sky130_fd_pr__res_high_po_0p35 L=200 mult=1
xpair_p drain_p pair_gate tail_clocked 0 sky130_fd_pr__nfet_01v8_lvt L=1.35 W=20 nf=4 ad=2.9 as=4.35 pd=12.58 ps=18.87
xpair_n drain_n pair_gate tail_clocked 0 sky130_fd_pr__nfet_01v8_lvt L=1.35 W=20 nf=4 ad=2.9 as=4.35 pd=12.58 ps=18.87
vclock clock_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclock clock_source clk 50
xclocked tail_clocked clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control

* compliance of the tail output
dc vtail 0 1 5m
let tail_current = -i(vtail)
let input_current = i(vbias_sense)
meas dc tail_at_0v3 find tail_current at=0.3
meas dc tail_at_0v5 find tail_current at=0.5
meas dc input_at_0v5 find input_current at=0.5
let aux_sink = -i(vaux)
meas dc aux_current find aux_sink at=0.5
let tail_90 = 0.9*tail_at_0v5
meas dc tail_compliance_v when tail_current=$&tail_90 rise=1
let tail_ua_0v3 = 1e6*tail_at_0v3
let tail_ua_0v5 = 1e6*tail_at_0v5
let tail_ratio_0v3 = tail_at_0v3/4u
let tail_ratio_0v5 = tail_at_0v5/4u
let input_ua = 1e6*input_at_0v5
let mirror_ratio_0v3 = tail_at_0v3/(4*input_at_0v5)
let aux_ua = 1e6*aux_current
print tail_ua_0v3 tail_ua_0v5 tail_ratio_0v3 tail_ratio_0v5
print input_ua mirror_ratio_0v3 aux_ua

* tail pulled to ground in every evaluation, ten cycles
tran 50p 1.1u
let aux_sink = -i(vaux_clocked)
meas tran cascode_gate_pp pp v(ibias_clocked) from=700n to=1.1u
meas tran bottom_gate_pp pp v(xclocked_mirror.bg) from=700n to=1.1u
meas tran aux_max max aux_sink from=700n to=1.1u
meas tran aux_min min aux_sink from=700n to=1.1u
meas tran aux_mean avg aux_sink from=700n to=1.1u
let cascode_gate_mv = 1e3*cascode_gate_pp
let bottom_gate_mv = 1e3*bottom_gate_pp
let aux_ripple_pct = 100*(aux_max - aux_min)/aux_mean
print cascode_gate_mv bottom_gate_mv aux_ripple_pct
set wr_singlescale
set wr_vecnames
wrdata mirror_sweep.txt v(clk) v(tail_clocked) v(ibias_clocked) v(xclocked_mirror.bg) i(vaux_clocked)
.endc
.end
