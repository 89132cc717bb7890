mux path resistance of every code at tap levels 0.95, 1.00 and 1.05 V

* supplies and reference
vrail_source rail_source 0 {vrail}
rrail rail_source vrail 1
vdd_source vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vref_source vref_source 0 1.0
rvref vref_source vref 10k
cvref vref 0 2p

* code pins from logic
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k

* flag low and trim_run high, as in the search
rflag flag 0 1k
rtrim_run trim_run vdd 1k

xdivider vrail vdd 0 vref code0 code1 code2 code3 code4 flag trim_run tap ref divider

* comparator input gates and the route to them
vpair_source pair_source 0 0.5
vpair_drain pair_drain 0 1.3
xinput_tap pair_drain tap pair_source 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xinput_ref pair_drain ref pair_source 0 sky130_fd_pr__nfet_01v8_lvt L=2.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
cw_route_tap tap 0 20f
cw_route_ref ref 0 20f

* test currents
itap 0 tap 0
iref 0 ref 0

.control
let high = @vdd_source[dc]
set worst = 0
set best = 1e12
set spread = 0
set worst_code = -1
set worst_level = 0
set decoder_faults = 0

* small-signal resistance across the selected gate, from the tap to its string node
foreach level 0.95 1.00 1.05
  set level_worst = 0
  set level_best = 1e12
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let bits = $code
    foreach bit 0 1 2 3 4
      let value = bits - floor(bits / 2) * 2
      alter vcode{$bit} dc = value * high
      let bits = floor(bits / 2)
    end
    alter vrail_source dc = $level * (3.093 - 0.006 * $code)

    * one select line high, and its complement low, at every code
    if $level = 1.00
      op
      let wrong = 0
      foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
        let on = v(xdivider.select{$line}) gt high / 2
        let off = v(xdivider.select{$line}_b) gt high / 2
        if $line = $code
          let wrong = wrong + 1 - on + off
        else
          let wrong = wrong + on + 1 - off
        end
      end
      if wrong > 0
        let faults = $decoder_faults + 1
        set decoder_faults = "$&faults"
      end
    end

    tf v(tap, xdivider.node{$code}) itap
    let path = transfer_function
    if path > $worst
      set worst = "$&path"
      set worst_code = $code
      set worst_level = $level
    end
    if path < $best
      set best = "$&path"
    end
    if path > $level_worst
      set level_worst = "$&path"
    end
    if path < $level_best
      set level_best = "$&path"
    end
  end
  let width = $level_worst - $level_best
  if width > $spread
    set spread = "$&width"
  end
end
let rmux_max_kohm = $worst / 1000
let rmux_min_kohm = $best / 1000
let rmux_spread_kohm = $spread / 1000
let rmux_worst_code = $worst_code
let rmux_worst_tap_v = $worst_level
let decoder_faults = $decoder_faults
print rmux_max_kohm rmux_min_kohm rmux_spread_kohm rmux_worst_code rmux_worst_tap_v decoder_faults

* the always-on twin gate at the same levels
set twin_worst = 0
foreach level 0.95 1.00 1.05
  alter vref_source dc = $level
  tf v(ref, xdivider.twin) iref
  let path = transfer_function
  if path > $twin_worst
    set twin_worst = "$&path"
  end
end
let rtwin_gate_max_kohm = $twin_worst / 1000
print rtwin_gate_max_kohm
.endc

.end
