v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 60 -20 {}
L 4 -60 70 60 20 {}
L 4 60 -20 60 20 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -80 0 -45 {}
L 4 0 45 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
T {vcm} -55 15 0 0 0.15 0.15 {}
T {ibias} -55 35 0 0 0.15 0.15 {}
T {outp} 35 -22 0 0 0.15 0.15 {}
T {outn} 35 12 0 0 0.15 0.15 {}
T {vdd} 5 -65 0 0 0.15 0.15 {}
T {vss} 5 50 0 0 0.15 0.15 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} 20 -80 0 0 0.2 0.2 {}
