v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
T {inp} -76 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {inn} -76 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {en} -76 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {trim0} -76 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {trim1} -76 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {trim2} -76 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {trim3} -76 54 0 0 0.2 0.2 {}
L 4 100 -60 80 -60 {}
T {outp} 76 -66 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
T {outn} 76 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {vcm} 76 -26 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
T {vss} 4 66 0 0 0.2 0.2 {}
T {@symname} -50 -100 0 0 0.3 0.3 {}
T {@name} -80 86 0 0 0.25 0.25 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vcm dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim3 dir=in}
