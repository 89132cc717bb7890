v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vrail dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=code1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=code2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=code3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=code4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=flag dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=trim_run dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=tap dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ref dir=out}
P 4 5 -80 -100 80 -100 80 140 -80 140 -80 -100 {}
L 4 -100 -80 -80 -80 {}
T {vrail} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {vref} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {code0} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {code1} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {code2} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {code3} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {code4} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {flag} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {trim_run} -75 114 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {tap} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {ref} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 -125 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.25 0.25 {}
