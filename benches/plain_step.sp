TARMON plain_step: decision delay and sign of the conventional strong arm at small and large overdrive, core current
.param vid=1m

* core supply, and a separate one for the latch
vsupply supply 0 dc {vdd}
rsupply supply core 1
vload_supply load_supply 0 dc {vdd}
rload_supply load_supply load 1

* inputs at 1.0 V through stand-ins of the divider tap and its twin
vtap tap_source 0 dc {1.0+vid/2}
rtap tap_source inp 89k
ctap inp 0 1p
vref ref_source 0 dc {1.0-vid/2}
rref ref_source inn 89k
cref inn 0 1p

* clock and bias
vclock clock_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclock clock_source clk 50
ibias 0 ibias dc 1u
rbias ibias 0 10meg
cbias ibias 0 1p

xcomp core 0 clk inp inn tail outp outn strongarm_plain

* the mirror only biases the out_latch, so its tail output goes to the load supply
xmirror load 0 ibias load aux tail_mirror

* the out_latch as load, on its own supply so that the comparator current is seen alone
vreference reference_source 0 dc 1.0
rreference reference_source vref 10k
creference vref 0 2p
xlatch load 0 outp outn vref aux flag out_latch
cflag flag 0 20f

.control
let level = @vsupply[dc]
let half = level/2

* five cycles at each overdrive, measured in the fifth
foreach case 1 2 3 4 5 6
  if $case = 1
    set name = p1mv
    set waves = plain_step_p1mv.txt
    alterparam vid=1m
  end
  if $case = 2
    set name = m1mv
    set waves = plain_step_m1mv.txt
    alterparam vid=-1m
  end
  if $case = 3
    set name = p10mv
    alterparam vid=10m
  end
  if $case = 4
    set name = m10mv
    alterparam vid=-10m
  end
  if $case = 5
    set name = p0p5mv
    alterparam vid=0.5m
  end
  if $case = 6
    set name = m0p5mv
    alterparam vid=-0.5m
  end
  reset
  tran 20p 560n
  meas tran outp_final find v(outp) at=545n
  meas tran outn_final find v(outn) at=545n
  let decision_$name = (outp_final - outn_final)/level
  print decision_$name
  if outp_final > outn_final
    meas tran delay trig v(clk) val=$&half rise=5 targ v(outn) val=$&half fall=1 td=500n
    meas tran winner_min min v(outp) from=500n to=550n
  else
    meas tran delay trig v(clk) val=$&half rise=5 targ v(outp) val=$&half fall=1 td=500n
    meas tran winner_min min v(outn) from=500n to=550n
  end
  let delay_ns_$name = delay*1e9
  let winner_dip_v_$name = winner_min
  print delay_ns_$name winner_dip_v_$name

  if $case = 1
    meas tran core_average avg i(vsupply) from=100n to=500n
    let comparator_ua = -1e6*core_average
    print comparator_ua
  end
  if $case < 3
    set wr_singlescale
    set wr_vecnames
    wrdata $waves v(clk) v(outp) v(outn) v(xcomp.p) v(xcomp.q) v(tail) v(flag)
  end
end
.endc
.end
