v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {low-voltage cascode mirror, 1 : 4 into tail and 1 : 1 into aux} 40 -620 0 0 0.5 0.5 {}
T {r0 lifts the cascode gates (ibias) above the bottom gates (bg), so the
bottom devices keep about 0.14 v and the outputs comply down to 0.2 v} 40 -580 0 0 0.25 0.25 {}
T {input} 160 -500 0 0 0.3 0.3 {}
T {tail, four units} 560 -500 0 0 0.3 0.3 {}
T {aux} 1180 -500 0 0 0.3 0.3 {}
T {decoupling} 1360 -500 0 0 0.3 0.3 {}
N 220 -470 220 -450 {lab=ibias}
N 180 -420 200 -420 {lab=vss}
N 220 -390 220 -360 {lab=bg}
N 220 -360 220 -330 {lab=bg}
N 220 -360 250 -360 {lab=bg}
N 160 -300 180 -300 {lab=ibias}
N 220 -270 220 -210 {}
N 220 -300 240 -300 {lab=vss}
N 160 -180 180 -180 {lab=bg}
N 220 -150 220 -130 {lab=vss}
N 220 -180 240 -180 {lab=vss}
N 340 -300 360 -300 {lab=ibias}
N 400 -350 400 -330 {lab=tail}
N 400 -270 400 -210 {}
N 400 -300 420 -300 {lab=vss}
N 340 -180 360 -180 {lab=bg}
N 400 -150 400 -130 {lab=vss}
N 400 -180 420 -180 {lab=vss}
N 540 -300 560 -300 {lab=ibias}
N 600 -350 600 -330 {lab=tail}
N 600 -270 600 -210 {}
N 600 -300 620 -300 {lab=vss}
N 540 -180 560 -180 {lab=bg}
N 600 -150 600 -130 {lab=vss}
N 600 -180 620 -180 {lab=vss}
N 740 -300 760 -300 {lab=ibias}
N 800 -350 800 -330 {lab=tail}
N 800 -270 800 -210 {}
N 800 -300 820 -300 {lab=vss}
N 740 -180 760 -180 {lab=bg}
N 800 -150 800 -130 {lab=vss}
N 800 -180 820 -180 {lab=vss}
N 940 -300 960 -300 {lab=ibias}
N 1000 -350 1000 -330 {lab=tail}
N 1000 -270 1000 -210 {}
N 1000 -300 1020 -300 {lab=vss}
N 940 -180 960 -180 {lab=bg}
N 1000 -150 1000 -130 {lab=vss}
N 1000 -180 1020 -180 {lab=vss}
N 1160 -300 1180 -300 {lab=ibias}
N 1220 -350 1220 -330 {lab=aux}
N 1220 -270 1220 -210 {}
N 1220 -300 1240 -300 {lab=vss}
N 1160 -180 1180 -180 {lab=bg}
N 1220 -150 1220 -130 {lab=vss}
N 1220 -180 1240 -180 {lab=vss}
C {devices/iopin.sym} 40 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -490 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -460 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 40 -430 0 1 {name=p4 lab=tail}
C {devices/iopin.sym} 40 -400 0 1 {name=p5 lab=aux}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -420 0 0 {name=R0
L=140
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {r0: 140k, 0.14 v
at 1 ua} 360 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 250 -360 0 1 {name=l3 lab=bg}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MC0
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MB0
W=4
L=2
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
C {devices/lab_pin.sym} 160 -300 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l6 lab=bg}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=MC1
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -180 0 0 {name=MB1
W=4
L=2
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
C {devices/lab_pin.sym} 340 -300 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 340 -180 0 0 {name=l12 lab=bg}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -300 0 0 {name=MC2
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -180 0 0 {name=MB2
W=4
L=2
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
C {devices/lab_pin.sym} 540 -300 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 600 -350 0 0 {name=l16 lab=tail}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l18 lab=bg}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=MC3
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -180 0 0 {name=MB3
W=4
L=2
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
C {devices/lab_pin.sym} 740 -300 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 800 -350 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l24 lab=bg}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=MC4
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=MB4
W=4
L=2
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
C {devices/lab_pin.sym} 940 -300 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l28 lab=tail}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l30 lab=bg}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MC5
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MB5
W=4
L=2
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
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l34 lab=aux}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l36 lab=bg}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l38 lab=vss}
T {mc0..mc5: cascodes, 4/1,
saturated from 0.2 v} 160 -80 0 0 0.2 0.2 {}
T {mb0..mb5: 4/2, near weak inversion
at 1 ua, vdsat under 0.1 v} 560 -80 0 0 0.2 0.2 {}
T {each unit is its own instance
so that each draws its own mismatch} 1000 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -300 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 1380 -270 0 0 {name=l40 lab=vss}
T {c1: 0.5 pf holds the cascode
gate when tail drops to 0 v} 1340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -300 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l41 lab=bg}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l42 lab=vss}
T {c2: 1 pf holds bg against the
bottom devices' kick, aux ripple
near 10 %} 1340 -180 0 0 0.2 0.2 {}
