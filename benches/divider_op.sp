divider operating points at codes 0, 16 and 31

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

* flag and trim_run from logic, hysteresis off until the flag is raised
vflag flag_source 0 0
rflag flag_source flag 1k
vtrim_run trim_run_source 0 0
rtrim_run trim_run_source trim_run 1k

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

* test currents for the thevenin resistances and capacitances
itap 0 tap dc 0 ac 1
iref 0 ref dc 0 ac 1

.control
let high = @vdd_source[dc]

* codes at the corner's own temperature
foreach code 0 16 31
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = bits - floor(bits / 2) * 2
    alter vcode{$bit} dc = level * high
    let bits = floor(bits / 2)
  end
  op
  let threshold = v(ref) * v(vrail) / v(tap)
  let nominal = 3.000 + (15.5 - $code) * 0.006
  let error_code{$code}_mv = (threshold - nominal) * 1000
  print error_code{$code}_mv
  set threshold{$code} = "$&threshold"
  if $code = 16
    let ratio_code16 = v(vrail) / v(tap)
    let rail_ua = -i(vrail_source) * 1e6
    let core_na = -i(vdd_source) * 1e9
    print ratio_code16 rail_ua core_na
    tf v(tap) itap
    let rth_tap_kohm = transfer_function / 1000
    print rth_tap_kohm
    tf v(ref) iref
    let rth_ref_kohm = transfer_function / 1000
    let rtwin_kohm = rth_ref_kohm - 10
    print rth_ref_kohm rtwin_kohm
    ac lin 1 10meg 10meg
    let cap_tap_pf = imag(1 / v(tap)) / (2 * pi * 1e7) * 1e12
    let cap_ref_pf = imag(1 / v(ref)) / (2 * pi * 1e7) * 1e12
    print cap_tap_pf cap_ref_pf
  end
end
let step_mean_mv = ($threshold0 - $threshold31) / 31 * 1000
print step_mean_mv

* rising thresholds with the flag high, and the switch against R_h
op
let rh_ohm = v(xdivider.foot) / (-i(vrail_source))
set rh_ohm = "$&rh_ohm"
alter vflag dc = high
foreach code 0 16 31
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = bits - floor(bits / 2) * 2
    alter vcode{$bit} dc = level * high
    let bits = floor(bits / 2)
  end
  op
  let threshold = v(ref) * v(vrail) / v(tap)
  set rising{$code} = "$&threshold"
  if $code = 16
    let switch_share_pct = 100 * v(xdivider.foot) / (-i(vrail_source)) / $rh_ohm
    print switch_share_pct
  end
end
let hysteresis_code0_mv = ($rising0 - $threshold0) * 1000
let hysteresis_code16_mv = ($rising16 - $threshold16) * 1000
let hysteresis_code31_mv = ($rising31 - $threshold31) * 1000
print hysteresis_code0_mv hysteresis_code16_mv hysteresis_code31_mv
alter vflag dc = 0

* the same codes at both ends of the temperature range
foreach temperature -40 27 125
  option temp = $temperature
  if $temperature = -40
    set tag = cold
  end
  if $temperature = 27
    set tag = room
  end
  if $temperature = 125
    set tag = hot
  end
  foreach code 0 16 31
    let bits = $code
    foreach bit 0 1 2 3 4
      let level = bits - floor(bits / 2) * 2
      alter vcode{$bit} dc = level * high
      let bits = floor(bits / 2)
    end
    op
    let threshold = v(ref) * v(vrail) / v(tap)
    let nominal = 3.000 + (15.5 - $code) * 0.006
    let error_code{$code}_{$tag}_mv = (threshold - nominal) * 1000
    print error_code{$code}_{$tag}_mv
    if $code = 16
      let rail_{$tag}_ua = -i(vrail_source) * 1e6
      let tap_drop_{$tag}_uv = (v(xdivider.node16) - v(tap)) * 1e6
      let ref_drop_{$tag}_uv = (1.0 - v(ref)) * 1e6
      print rail_{$tag}_ua tap_drop_{$tag}_uv ref_drop_{$tag}_uv
    end
  end
end
.endc

.end
