TARMON out_latch: set, hold, clear and small-overdrive cycles from Strong-Arm-like outputs
.param dip=0.7

* core, reference and bias
vsupply supply 0 dc {vdd}
rsupply supply core 1
vreference reference_source 0 dc 1.0
rreference reference_source vref 10k
creference vref 0 2p
ibias 0 ibias dc 1u
rbias ibias 0 10meg
cbias ibias 0 1p

* tail mirror, tail loaded by a stand-in pair
vpair pair_supply 0 dc {vdd}
xmirror core 0 ibias tail bias tail_mirror
xpair pair_supply reference_source tail 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* comparator outputs, 100 ns cycles with evaluation from 50 ns
* cycle 1 clears, 2-3 set, 4-5 decide nothing, 6-8 dip both outputs, 9-10 clear,
* 11-12 decide nothing, 13-15 dip both, 16 sets and 17 clears after a 20 ns dip
vp_top p0 0 dc {vdd}
vp_loser1 p1 p0 pulse(0 {dip-vdd} 150n 2n 3n 0.5n 100n 1)
vp_set p2 p1 pulse(0 {-vdd} 250n 3n 2n 45n 100n 2)
vp_small1 p3 p2 pulse(0 {dip-vdd} 650n 2n 3n 20n 100n 2)
vp_small2 p4 p3 pulse(0 {dip+0.05-vdd} 850n 2n 3n 20n 100n 1)
vp_loser2 p5 p4 pulse(0 {dip-vdd} 950n 2n 3n 0.5n 100n 2)
vp_small3 p6 p5 pulse(0 {dip-vdd} 1350n 2n 3n 20n 100n 2)
vp_small4 p7 p6 pulse(0 {dip+0.05-vdd} 1550n 2n 3n 20n 100n 1)
vp_slow_dip p8 p7 pulse(0 {dip-vdd} 1650n 2n 2n 46n 100n 1)
vp_slow_set p9 p8 pulse(0 {-dip} 1672n 2n 2n 24n 100n 1)
vp_slow_loser p10 p9 pulse(0 {dip-vdd} 1750n 2n 3n 20n 100n 1)
routp p10 outp 3k

vn_top n0 0 dc {vdd}
vn_clear1 n1 n0 pulse(0 {-vdd} 150n 3n 2n 45n 100n 1)
vn_loser1 n2 n1 pulse(0 {dip-vdd} 250n 2n 3n 0.5n 100n 2)
vn_small1 n3 n2 pulse(0 {dip-vdd} 650n 2n 3n 20n 100n 1)
vn_small2 n4 n3 pulse(0 {dip+0.05-vdd} 750n 2n 3n 20n 100n 1)
vn_small3 n5 n4 pulse(0 {dip-vdd} 850n 2n 3n 20n 100n 1)
vn_clear2 n6 n5 pulse(0 {-vdd} 950n 3n 2n 45n 100n 2)
vn_small4 n7 n6 pulse(0 {dip-vdd} 1350n 2n 3n 20n 100n 1)
vn_small5 n8 n7 pulse(0 {dip+0.05-vdd} 1450n 2n 3n 20n 100n 1)
vn_small6 n9 n8 pulse(0 {dip-vdd} 1550n 2n 3n 20n 100n 1)
vn_slow_loser n10 n9 pulse(0 {dip-vdd} 1650n 2n 3n 20n 100n 1)
vn_slow_dip n11 n10 pulse(0 {dip-vdd} 1750n 2n 2n 46n 100n 1)
vn_slow_clear n12 n11 pulse(0 {-dip} 1772n 2n 2n 24n 100n 1)
routn n12 outn 3k

xlatch core 0 outp outn vref bias flag out_latch
cflag flag 0 20f

* probe latch
vprobe_supply probe_supply 0 dc {vdd}
vprobe probe 0 dc {vdd} ac 1
rprobe probe_supply probe_n 1k
ibias_probe 0 ibias_probe dc 1u
rbias_probe ibias_probe 0 10meg
cbias_probe ibias_probe 0 1p
xmirror_probe probe_supply 0 ibias_probe tail_probe bias_probe tail_mirror
xpair_probe pair_supply reference_source tail_probe 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe probe_supply 0 probe probe_n vref bias_probe flag_probe out_latch
cflag_probe flag_probe 0 20f

.control
let level = @vsupply[dc]
let half = level/2
tran 0.1n 1.9u 0 0.2n

* flag after each phase
meas tran flag_after_first_clear find v(flag) at=240n
meas tran flag_after_set find v(flag) at=400n
meas tran flag_after_hold1 find v(flag) at=600n
meas tran flag_after_overdrive1 find v(flag) at=900n
meas tran flag_after_clear find v(flag) at=1100n
meas tran flag_after_hold2 find v(flag) at=1300n
meas tran flag_after_overdrive2 find v(flag) at=1600n
meas tran flag_after_slow_set find v(flag) at=1700n
meas tran flag_after_slow_clear find v(flag) at=1800n

* glitch while nothing may change
meas tran flag_low_while_set min v(flag) from=400n to=900n
meas tran flag_high_while_clear max v(flag) from=1100n to=1600n
let glitch_mv = 1000*(flag_after_set - flag_low_while_set)
if 1000*(flag_high_while_clear - flag_after_clear) > glitch_mv
  let glitch_mv = 1000*(flag_high_while_clear - flag_after_clear)
end
print glitch_mv

* idle current
meas tran idle_set_current avg i(vsupply) from=500n to=600n
meas tran idle_clear_current avg i(vsupply) from=1200n to=1300n
let idle_set_ua = -1e6*idle_set_current
let idle_clear_ua = -1e6*idle_clear_current
print idle_set_ua idle_clear_ua

* set and clear delay
meas tran set_delay trig v(outp) val=$&half fall=1 td=240n targ v(flag) val=$&half rise=1 td=240n
meas tran clear_delay trig v(outn) val=$&half fall=1 td=940n targ v(flag) val=$&half fall=1 td=940n
let set_delay_ns = set_delay*1e9
let clear_delay_ns = clear_delay*1e9
print set_delay_ns clear_delay_ns
set wr_singlescale
set wr_vecnames
wrdata latch_step.txt v(outp) v(outn) v(flag) v(xlatch.low_p) v(xlatch.low_n) v(xlatch.set_b) v(xlatch.clear_b)

* detector threshold, 5 mV steps because a dc point of this deck costs about 50 ms
dc vprobe 0.2 1.0 5m
meas dc detector_switch_v when v(xprobe.low_p)=$&half
let detector_switch_ratio = detector_switch_v/level
print detector_switch_ratio

* outp capacitance while precharged
ac lin 1 1meg 1meg
let outp_cap_ff = -imag(i(vprobe))/(2*pi*1e6)*1e15
print outp_cap_ff
.endc
.end
