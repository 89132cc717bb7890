TARMON out_latch: core check release on a slow core sweep and flag hold on a 10 us core ramp

* slow sweep, outputs precharged
vsweep sweep_source 0 pwl(0 1.2 200u 1.98 400u 1.2)
rsweep sweep_source sweep 1
routp_sweep sweep outp_sweep 3k
routn_sweep sweep outn_sweep 3k
xsweep sweep 0 outp_sweep outn_sweep vref bias_sweep flag_sweep out_latch
cflag_sweep flag_sweep 0 20f

* no bias current
routp_nobias sweep outp_nobias 3k
routn_nobias sweep outn_nobias 3k
xnobias sweep 0 outp_nobias outn_nobias vref bias_nobias flag_nobias out_latch
cflag_nobias flag_nobias 0 20f

* 10 us ramp from 0 V, every evaluation clears as with a healthy rail
vramp ramp_source 0 pwl(0 0 10u {vdd})
rramp ramp_source ramp 1
vphase phase 0 pulse(0 1 50n 2n 2n 46n 100n 140)
boutn_ramp outn_ramp_source 0 v=v(ramp)*(1-v(phase))
routp_ramp ramp outp_ramp 3k
routn_ramp outn_ramp_source outn_ramp 3k
xramp ramp 0 outp_ramp outn_ramp vref bias_ramp flag_ramp out_latch
cflag_ramp flag_ramp 0 20f

* reference
vreference reference_source 0 dc 1.0
rreference reference_source vref 10k
creference vref 0 2p

* a tail mirror for each latch, tails loaded by stand-in pairs
ibias_sweep 0 ibias_sweep dc 1u
rbias_sweep ibias_sweep 0 10meg
cbias_sweep ibias_sweep 0 1p
xmirror_sweep sweep 0 ibias_sweep tail_sweep bias_sweep tail_mirror
xpair_sweep sweep reference_source tail_sweep 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

rbias_nobias ibias_nobias 0 10meg
cbias_nobias ibias_nobias 0 1p
xmirror_nobias sweep 0 ibias_nobias tail_nobias bias_nobias tail_mirror
xpair_nobias sweep reference_source tail_nobias 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

ibias_ramp 0 ibias_ramp dc 1u
rbias_ramp ibias_ramp 0 10meg
cbias_ramp ibias_ramp 0 1p
xmirror_ramp ramp 0 ibias_ramp tail_ramp bias_ramp tail_mirror
xpair_ramp ramp reference_source tail_ramp 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
tran 10n 400u 0 40n

* release and engage
let sweep_half = v(sweep)/2
meas tran release_time when v(xsweep.hold)=sweep_half fall=1
meas tran engage_time when v(xsweep.hold)=sweep_half rise=1
meas tran release_v find v(sweep) at=$&release_time
meas tran engage_v find v(sweep) at=$&engage_time
let hysteresis_mv = 1000*(release_v - engage_v)
print hysteresis_mv

* hold without bias
let nobias_ratio = v(xnobias.hold)/v(sweep)
meas tran nobias_hold_min_ratio min nobias_ratio from=0 to=400u

* flag on the ramp
let ramp_half = v(ramp)/2
let flag_ratio = v(flag_ramp)/(v(ramp) + 1e-6)
meas tran ramp_0p9_time when v(ramp)=0.9 rise=1
meas tran ramp_release_time when v(xramp.hold)=ramp_half fall=1
meas tran ramp_release_v find v(ramp) at=$&ramp_release_time
meas tran ramp_min_ratio min flag_ratio from=$&ramp_0p9_time to=$&ramp_release_time
meas tran ramp_ratio_at_0p5 find flag_ratio when v(ramp)=0.5 rise=1
meas tran ramp_ratio_at_0p7 find flag_ratio when v(ramp)=0.7 rise=1
meas tran ramp_clear_time when v(flag_ramp)=ramp_half fall=1 from=$&ramp_0p9_time
meas tran ramp_clear_v find v(ramp) at=$&ramp_clear_time

set wr_singlescale
set wr_vecnames
wrdata release.txt v(sweep) v(xsweep.hold) v(xsweep.ready) v(xsweep.tap) v(xnobias.hold) v(ramp) v(flag_ramp) v(xramp.hold) v(outn_ramp)
.endc
.end
