v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=outn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=bias dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=flag dir=out}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {outp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {outn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vref} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {bias} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {flag} 75 -6 0 1 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.3 0.3 {}
T {@name} 85 -105 0 0 0.25 0.25 {}
