v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 160 -130 160 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=F0_5 dir=in}
L 7 -150 10 -130 10 {}
T {F0_5} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=F0_4 dir=in}
L 7 -150 30 -130 30 {}
T {F0_4} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=F0_3 dir=in}
L 7 -150 50 -130 50 {}
T {F0_3} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=F0_2 dir=in}
L 7 -150 70 -130 70 {}
T {F0_2} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=F0_1 dir=in}
L 7 -150 90 -130 90 {}
T {F0_1} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=F0_0 dir=in}
L 7 -150 110 -130 110 {}
T {F0_0} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=VCM dir=out}
L 7 -150 130 -130 130 {}
T {VCM} -125 126 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VG5 dir=out}
L 7 150 10 130 10 {}
T {VG5} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VG5R dir=in}
L 7 150 30 130 30 {}
T {VG5R} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=IQ dir=inout}
L 7 150 50 130 50 {}
T {IQ} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=VBB dir=out}
L 7 150 70 130 70 {}
T {VBB} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=VDD dir=inout}
L 7 150 90 130 90 {}
T {VDD} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VSS dir=inout}
L 7 150 110 130 110 {}
T {VSS} 125 106 0 1 0.2 0.2 {}
T {@symname} -70 165 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
