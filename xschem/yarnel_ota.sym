v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=SENP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SENN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCM dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VG5 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 60 -110 0 0 0.2 0.2 {}
T {INP} -75 -66 0 0 0.2 0.2 {}
T {INN} -75 -46 0 0 0.2 0.2 {}
T {OUTP} 75 -66 0 1 0.2 0.2 {}
T {OUTN} 75 -46 0 1 0.2 0.2 {}
T {SENP} -75 -6 0 0 0.2 0.2 {}
T {SENN} -75 14 0 0 0.2 0.2 {}
T {VCM} -75 54 0 0 0.2 0.2 {}
T {VG5} -75 74 0 0 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
