TARMON noise: input-referred comparator noise during preamplification, an estimate from .noise
* ngspice has no periodic noise analysis, so the noise is taken from .noise with the clock
* held low and divided by the static gain: an estimate of the noise at the decision instant.

* core supply, and a separate one for the stand-in loads
vsupply supply 0 dc {vdd}
rsupply supply core 1
vload_supply load_supply 0 dc {vdd}
rload_supply load_supply load 1

* inputs at 1.0 V through stand-ins of the divider tap and its twin. Their resistors are made
* noiseless because the kT/C of the two input networks is carried by the model on its own.
vtap tap_source 0 dc 1.0 ac 1
rtap tap_source inp 89k noisy=0
ctap inp 0 1p
vref ref_source 0 dc 1.0
rref ref_source inn 89k noisy=0
cref inn 0 1p

* clock held low, bias
vclock clock_source 0 dc 0
rclock clock_source clk 50
ibias 0 ibias dc 1u
rbias ibias 0 10meg
cbias ibias 0 1p

xcomp core 0 clk inp inn tail outp outn comparator
xmirror core 0 ibias tail aux tail_mirror

* stand-in for the core check tail on aux
vfollower follower_gate 0 dc 1.0
xaux_load load follower_gate aux 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stand-ins for the out_latch detectors
xdetp_p detp outp load load sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp_n detp outp 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn_p detn outn load load sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetn_n detn outn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* poly resistor check: a lone load resistor of the comparator and an ideal one, each fed by a test current
itest_poly 0 poly dc 1u ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 L=200 mult=1
itest_ideal 0 ideal dc 1u ac 1
rideal ideal 0 200k

.options sparse
.control

op
let poly_ohm = v(poly)/1u

ac dec 50 1k 10g
let gain = mag((v(xcomp.p) - v(xcomp.q))/(v(inp) - v(inn)))
meas ac static_gain find gain at=1k

noise v(xcomp.p, xcomp.q) vtap dec 20 1k 10g
setplot noise2
let output_noise_mv = 1e3*onoise_total
let input_noise_mv = output_noise_mv/ac1.static_gain
print output_noise_mv input_noise_mv

* the poly resistor must show the thermal noise of its resistance
noise v(poly) itest_poly dec 10 10k 10meg
noise v(ideal) itest_ideal dec 10 10k 10meg
let poly_noise_ratio = noise3.onoise_spectrum[20]/(noise5.onoise_spectrum[20]*sqrt(op1.poly_ohm/200k))
print poly_noise_ratio
.endc
.end
