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
L 4 -70 62 -70 80 {}
L 4 -60 62 -60 80 {}
L 4 -50 62 -50 80 {}
L 4 -40 62 -40 80 {}
L 4 -30 62 -30 80 {}
L 4 -20 62 -20 80 {}
L 4 -10 62 -10 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -72.5 77.5 -67.5 82.5 {name=trim_sign dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=trim0 dir=in}
B 5 -52.5 77.5 -47.5 82.5 {name=trim1 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=trim2 dir=in}
B 5 -32.5 77.5 -27.5 82.5 {name=trim3 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=trim4 dir=in}
B 5 -12.5 77.5 -7.5 82.5 {name=trim5 dir=in}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
T {vcm} -55 15 0 0 0.15 0.15 {}
T {ibias} -55 35 0 0 0.15 0.15 {}
T {outp} 35 -22 0 0 0.15 0.15 {}
T {outn} 35 12 0 0 0.15 0.15 {}
T {vdd} 5 -65 0 0 0.15 0.15 {}
T {vss} 5 50 0 0 0.15 0.15 {}
T {trim_sign, trim0 to trim5} -75 85 0 0 0.1 0.1 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} 20 -80 0 0 0.2 0.2 {}
