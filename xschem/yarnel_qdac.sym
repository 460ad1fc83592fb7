v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 140 -130 140 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=Q_4 dir=in}
L 7 -150 10 -130 10 {}
T {Q_4} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=Q_3 dir=in}
L 7 -150 30 -130 30 {}
T {Q_3} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=Q_2 dir=in}
L 7 -150 50 -130 50 {}
T {Q_2} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=Q_1 dir=in}
L 7 -150 70 -130 70 {}
T {Q_1} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=Q_0 dir=in}
L 7 -150 90 -130 90 {}
T {Q_0} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=IQ dir=inout}
L 7 -150 110 -130 110 {}
T {IQ} -125 106 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VCM dir=in}
L 7 150 10 130 10 {}
T {VCM} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VG5Q dir=out}
L 7 150 30 130 30 {}
T {VG5Q} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VG5QR dir=in}
L 7 150 50 130 50 {}
T {VG5QR} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=VDD dir=inout}
L 7 150 70 130 70 {}
T {VDD} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=VSS dir=inout}
L 7 150 90 130 90 {}
T {VSS} 125 86 0 1 0.2 0.2 {}
T {@symname} -70 145 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
