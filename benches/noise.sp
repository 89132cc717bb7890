TARMON noise: input-referred comparator noise during preamplification, an estimate from .noise
* ngspice has no periodic noise analysis, so the noise is taken from .noise with the clock
* held low and divided by the static gain: an estimate of the noise at the decision instant.

* the binding figure is on the schematic leaves, renamed copies that stay schematic when
* the core is drawn; the drawn core, extracted, is printed beside it as information
.include build/xschem/comparator_schematic.spice
.include build/xschem/tail_mirror_schematic.spice
.include build/xschem/out_latch_schematic.spice

* core supply, and a separate one for the latches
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
vtap_drawn tap_drawn_source 0 dc 1.0 ac 1
rtap_drawn tap_drawn_source inp_drawn 89k noisy=0
ctap_drawn inp_drawn 0 1p
vref_drawn ref_drawn_source 0 dc 1.0
rref_drawn ref_drawn_source inn_drawn 89k noisy=0
cref_drawn inn_drawn 0 1p

* clock held low, bias, reference
vclock clock_source 0 dc 0
rclock clock_source clk 50
ibias 0 ibias dc 1u
rbias ibias 0 10meg
cbias ibias 0 1p
ibias_drawn 0 ibias_drawn dc 1u
rbias_drawn ibias_drawn 0 10meg
cbias_drawn ibias_drawn 0 1p
vreference reference_source 0 dc 1.0
rreference reference_source vref 10k
creference vref 0 2p

* schematic core with its out_latch
xcomp core 0 clk inp inn tail outp outn comparator_schematic
xmirror core 0 ibias tail aux tail_mirror_schematic
xlatch load 0 outp outn vref aux flag out_latch_schematic
cflag flag 0 20f

* drawn core with its out_latch
xcomp_drawn core 0 clk inp_drawn inn_drawn tail_drawn outp_drawn outn_drawn comparator
xmirror_drawn core 0 ibias_drawn tail_drawn aux_drawn tail_mirror
xlatch_drawn load 0 outp_drawn outn_drawn vref aux_drawn flag_drawn out_latch
cflag_drawn flag_drawn 0 20f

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
let gain_drawn = mag((v(xcomp_drawn.p) - v(xcomp_drawn.q))/(v(inp_drawn) - v(inn_drawn)))
meas ac static_gain_drawn find gain_drawn at=1k

noise v(xcomp.p, xcomp.q) vtap dec 20 1k 10g
setplot noise2
let output_noise_mv = 1e3*onoise_total
let input_noise_mv = output_noise_mv/ac1.static_gain
print output_noise_mv input_noise_mv

noise v(xcomp_drawn.p, xcomp_drawn.q) vtap_drawn dec 20 1k 10g
setplot noise4
let output_noise_drawn_mv = 1e3*onoise_total
let input_noise_extracted_estimate_mv = output_noise_drawn_mv/ac1.static_gain_drawn
print input_noise_extracted_estimate_mv

* the poly resistor must show the thermal noise of its resistance
noise v(poly) itest_poly dec 10 10k 10meg
noise v(ideal) itest_ideal dec 10 10k 10meg
let poly_noise_ratio = noise5.onoise_spectrum[20]/(noise7.onoise_spectrum[20]*sqrt(op1.poly_ohm/200k))
print poly_noise_ratio
.endc
.end
