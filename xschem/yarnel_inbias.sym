v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 100 -130 100 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=INP dir=inout}
L 7 -150 10 -130 10 {}
T {INP} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=INN dir=inout}
L 7 -150 30 -130 30 {}
T {INN} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VCMI dir=out}
L 7 -150 50 -130 50 {}
T {VCMI} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VCM dir=in}
L 7 -150 70 -130 70 {}
T {VCM} -125 66 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VG5 dir=in}
L 7 150 10 130 10 {}
T {VG5} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VDD dir=inout}
L 7 150 30 130 30 {}
T {VDD} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VSS dir=inout}
L 7 150 50 130 50 {}
T {VSS} 125 46 0 1 0.2 0.2 {}
T {@symname} -70 105 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
