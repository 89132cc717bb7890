v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {conventional strong arm, for comparison} 40 -700 0 0 0.5 0.5 {}
T {clk low: s1..s5 on, m7 off, p, q and the outputs held at vdd, no current in the pair
clk high: m7 on, switches off, the pair discharges p and q and the latch regenerates
the comparator's cell without its static tail, r1, r2 and c1
tail is the pair's common source, brought out for probing only} 40 -660 0 0 0.25 0.25 {}
T {precharge} 120 -590 0 0 0.3 0.3 {}
T {latch and input pair} 460 -590 0 0 0.3 0.3 {}
T {no c1: it sets the preamplifier's noise
bandwidth, and a conventional strong arm has none} 700 -110 0 0 0.2 0.2 {}
T {reset} 1180 -590 0 0 0.3 0.3 {}
T {clock buffer} 100 -40 0 0 0.3 0.3 {}
N 200 -430 220 -430 {lab=p}
N 220 -460 280 -460 {lab=vdd}
N 960 -460 1020 -460 {lab=vdd}
N 440 -500 440 -470 {lab=vdd}
N 800 -500 800 -470 {lab=vdd}
N 440 -410 440 -380 {lab=outn}
N 440 -380 440 -350 {lab=outn}
N 440 -380 520 -380 {lab=outn}
N 800 -410 800 -380 {lab=outp}
N 800 -380 800 -350 {lab=outp}
N 720 -380 800 -380 {lab=outp}
N 400 -440 400 -380 {lab=outp}
N 400 -380 400 -320 {lab=outp}
N 370 -380 400 -380 {lab=outp}
N 840 -440 840 -380 {lab=outn}
N 840 -380 840 -320 {lab=outn}
N 840 -380 870 -380 {lab=outn}
N 440 -440 540 -440 {lab=vdd}
N 700 -440 800 -440 {lab=vdd}
N 440 -320 540 -320 {lab=vss}
N 700 -320 800 -320 {lab=vss}
N 440 -290 440 -260 {lab=p}
N 440 -260 440 -230 {lab=p}
N 800 -290 800 -260 {lab=q}
N 800 -260 800 -230 {lab=q}
N 370 -200 400 -200 {lab=inp}
N 840 -200 870 -200 {lab=inn}
N 440 -200 540 -200 {lab=vss}
N 700 -200 800 -200 {lab=vss}
N 440 -170 440 -140 {lab=tail}
N 440 -140 620 -140 {lab=tail}
N 620 -140 800 -140 {lab=tail}
N 800 -170 800 -140 {lab=tail}
N 620 -140 620 -110 {lab=tail}
N 560 -80 580 -80 {lab=clkd}
N 620 -80 650 -80 {lab=vss}
N 620 -50 620 -20 {lab=vss}
N 1220 -460 1280 -460 {lab=vdd}
N 1420 -460 1480 -460 {lab=vdd}
N 1640 -460 1700 -460 {lab=vdd}
N 160 70 160 80 {lab=clkb}
N 160 80 160 90 {lab=clkb}
N 120 40 120 80 {lab=clk}
N 120 80 120 120 {lab=clk}
N 100 80 120 80 {lab=clk}
N 160 80 240 80 {lab=clkb}
N 240 80 320 80 {lab=clkb}
N 160 40 220 40 {lab=vdd}
N 160 120 220 120 {lab=vss}
N 360 70 360 80 {lab=clkd}
N 360 80 360 90 {lab=clkd}
N 320 40 320 80 {lab=clkb}
N 320 80 320 120 {lab=clkb}
N 360 80 440 80 {lab=clkd}
N 360 40 420 40 {lab=vdd}
N 360 120 420 120 {lab=vss}
C {devices/iopin.sym} 40 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -490 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -460 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 40 -430 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 40 -400 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} 40 -370 0 1 {name=p6 lab=tail}
C {devices/opin.sym} 40 -340 0 1 {name=p7 lab=outp}
C {devices/opin.sym} 40 -310 0 1 {name=p8 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MS1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l1 lab=clkd}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l4 lab=p}
T {s1, s2: 0.42/0.15, minimum, p and q
settle to vdd well within the precharge} 120 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -460 0 1 {name=MS2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l7 lab=clkd}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l10 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 420 -440 0 0 {name=M5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 820 -440 0 1 {name=M6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {m5, m6: 2/0.5, as in
the comparator} 460 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 800 -500 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 370 -380 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 870 -380 0 1 {name=l20 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 420 -320 0 0 {name=M3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 820 -320 0 1 {name=M4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {m3, m4: 2/0.5, as in
the comparator} 870 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l23 lab=p}
C {devices/lab_pin.sym} 800 -260 0 1 {name=l24 lab=q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 0 {name=M1
W=20
L=1.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -200 0 1 {name=M2
W=20
L=1.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {m1, m2: the comparator's
pair, 20/1.35 lvt} 880 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 370 -200 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l26 lab=inn}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l29 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {m7: 1/0.15, the comparator's
clocked tail, alone} 420 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -80 0 0 {name=l30 lab=clkd}
C {devices/lab_pin.sym} 650 -80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=MS3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l33 lab=clkd}
C {devices/lab_pin.sym} 1220 -490 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=MS4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l37 lab=clkd}
C {devices/lab_pin.sym} 1420 -490 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -460 0 0 {name=MS5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -460 0 0 {name=l41 lab=clkd}
C {devices/lab_pin.sym} 1640 -490 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 1640 -430 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l44 lab=vdd}
T {s3, s4: minimum pull-ups, the
equalizer s5 does the reset} 1180 -400 0 0 0.2 0.2 {}
T {s5: minimum, clears
the last decision} 1600 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 40 0 0 {name=M8
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 140 120 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 340 40 0 0 {name=M10
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 80 0 0 {name=l57 lab=clk}
C {devices/lab_pin.sym} 160 10 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 160 150 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 40 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 220 120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 240 80 0 1 {name=l62 lab=clkb}
C {devices/lab_pin.sym} 360 10 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 360 150 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 420 40 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 420 120 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 440 80 0 1 {name=l67 lab=clkd}
T {two inverters, the second
drives about 10 ff of gates} 100 180 0 0 0.2 0.2 {}
