v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1700 -640 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1700 -600 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1400 -640 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 1400 -600 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1700 -560 0 0 {name=p5 lab=SENP}
C {devices/ipin.sym} -1700 -520 0 0 {name=p6 lab=SENN}
C {devices/ipin.sym} -1700 -480 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -1700 -440 0 0 {name=p8 lab=VG5}
C {devices/iopin.sym} -1640 -780 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1640 560 0 0 {name=p10 lab=VSS}
N -1140 -690 -1140 -780 {lab=VDD}
N -1140 -630 -1140 -580 {lab=XP}
N -1140 -580 -1140 -530 {lab=XP}
N -1140 -470 -1140 -420 {lab=OUTP}
N -1140 -420 -1140 -370 {lab=OUTP}
N -980 -690 -980 -780 {lab=VDD}
N -980 -630 -980 -580 {lab=XP}
N -980 -580 -980 -530 {lab=XP}
N -980 -470 -980 -420 {lab=OUTP}
N -980 -420 -980 -370 {lab=OUTP}
N -1140 -310 -1140 -260 {lab=SP}
N -980 -310 -980 -260 {lab=SP}
N -1140 -580 -1060 -580 {lab=XP}
N -1060 -580 -980 -580 {lab=XP}
N -1140 -420 -1060 -420 {lab=OUTP}
N -1060 -420 -980 -420 {lab=OUTP}
N -1140 -260 -1100 -260 {lab=SP}
N -1100 -260 -1060 -260 {lab=SP}
N -1060 -260 -980 -260 {lab=SP}
N -1060 -260 -1060 -210 {lab=SP}
N -1060 -150 -1060 -130 {lab=SP1}
N -1060 -130 -1060 -110 {lab=SP1}
N -1060 -50 -1060 560 {lab=VSS}
N -1100 -180 -1120 -180 {lab=VG5}
N -1120 -180 -1120 -80 {lab=VG5}
N -1120 -80 -1100 -80 {lab=VG5}
N -820 -300 -840 -300 {lab=INP}
N -780 -270 -780 -250 {lab=FP1}
N -780 -250 -780 -230 {lab=FP1}
N -820 -200 -840 -200 {lab=INP}
N -780 -170 -780 -150 {lab=FP2}
N -780 -150 -780 -130 {lab=FP2}
N -820 -100 -840 -100 {lab=INP}
N -780 -70 -780 -50 {lab=FP3}
N -780 -50 -780 -30 {lab=FP3}
N -820 0 -840 0 {lab=INP}
N -780 30 -780 50 {lab=FP}
N -780 50 -780 70 {lab=FP}
N -820 100 -840 100 {lab=VG5}
N -780 130 -780 150 {lab=FP5}
N -780 150 -780 170 {lab=FP5}
N -820 200 -840 200 {lab=VG5}
N -780 230 -780 250 {lab=FP6}
N -780 250 -780 270 {lab=FP6}
N -820 300 -840 300 {lab=VG5}
N -780 330 -780 350 {lab=FP7}
N -780 350 -780 370 {lab=FP7}
N -820 400 -840 400 {lab=VG5}
N -840 -300 -840 -200 {lab=INP}
N -840 -200 -840 -100 {lab=INP}
N -840 -100 -840 0 {lab=INP}
N -840 100 -840 200 {lab=VG5}
N -840 200 -840 300 {lab=VG5}
N -840 300 -840 400 {lab=VG5}
N -780 -330 -780 -440 {lab=A}
N -780 430 -780 560 {lab=VSS}
N -600 -270 -600 -300 {lab=B}
N -600 -210 -600 -170 {lab=TP}
N -440 -270 -440 -300 {lab=B}
N -440 -210 -440 -170 {lab=TP}
N -280 -270 -280 -300 {lab=A}
N -280 -210 -280 -170 {lab=TP}
N -120 -270 -120 -300 {lab=A}
N -120 -210 -120 -170 {lab=TP}
N -600 -300 -520 -300 {lab=B}
N -520 -300 -440 -300 {lab=B}
N -280 -300 -200 -300 {lab=A}
N -200 -300 -120 -300 {lab=A}
N -200 -300 -200 -440 {lab=A}
N -600 -170 -520 -170 {lab=TP}
N -520 -170 -440 -170 {lab=TP}
N -440 -170 -360 -170 {lab=TP}
N -360 -170 -280 -170 {lab=TP}
N -280 -170 -120 -170 {lab=TP}
N -360 -170 -360 -130 {lab=TP}
N -400 -100 -420 -100 {lab=VG5}
N -360 -70 -360 -50 {lab=TP1}
N -360 -50 -360 -30 {lab=TP1}
N -400 0 -420 0 {lab=VG5}
N -360 30 -360 50 {lab=TP2}
N -360 50 -360 70 {lab=TP2}
N -400 100 -420 100 {lab=VG5}
N -360 130 -360 150 {lab=TP3}
N -360 150 -360 170 {lab=TP3}
N -400 200 -420 200 {lab=VG5}
N -420 -100 -420 0 {lab=VG5}
N -420 0 -420 100 {lab=VG5}
N -420 100 -420 200 {lab=VG5}
N -360 230 -360 560 {lab=VSS}
N -1140 500 -1140 560 {lab=VSS}
N -980 500 -980 560 {lab=VSS}
N -700 500 -700 560 {lab=VSS}
N -520 500 -520 560 {lab=VSS}
N 1140 -690 1140 -780 {lab=VDD}
N 1140 -630 1140 -580 {lab=XN}
N 1140 -580 1140 -530 {lab=XN}
N 1140 -470 1140 -420 {lab=OUTN}
N 1140 -420 1140 -370 {lab=OUTN}
N 980 -690 980 -780 {lab=VDD}
N 980 -630 980 -580 {lab=XN}
N 980 -580 980 -530 {lab=XN}
N 980 -470 980 -420 {lab=OUTN}
N 980 -420 980 -370 {lab=OUTN}
N 1140 -310 1140 -260 {lab=SN}
N 980 -310 980 -260 {lab=SN}
N 1140 -580 1060 -580 {lab=XN}
N 1060 -580 980 -580 {lab=XN}
N 1140 -420 1060 -420 {lab=OUTN}
N 1060 -420 980 -420 {lab=OUTN}
N 1140 -260 1100 -260 {lab=SN}
N 1100 -260 1060 -260 {lab=SN}
N 1060 -260 980 -260 {lab=SN}
N 1060 -260 1060 -210 {lab=SN}
N 1060 -150 1060 -130 {lab=SN1}
N 1060 -130 1060 -110 {lab=SN1}
N 1060 -50 1060 560 {lab=VSS}
N 1100 -180 1120 -180 {lab=VG5}
N 1120 -180 1120 -80 {lab=VG5}
N 1120 -80 1100 -80 {lab=VG5}
N 820 -300 840 -300 {lab=INN}
N 780 -270 780 -250 {lab=FN1}
N 780 -250 780 -230 {lab=FN1}
N 820 -200 840 -200 {lab=INN}
N 780 -170 780 -150 {lab=FN2}
N 780 -150 780 -130 {lab=FN2}
N 820 -100 840 -100 {lab=INN}
N 780 -70 780 -50 {lab=FN3}
N 780 -50 780 -30 {lab=FN3}
N 820 0 840 0 {lab=INN}
N 780 30 780 50 {lab=FN}
N 780 50 780 70 {lab=FN}
N 820 100 840 100 {lab=VG5}
N 780 130 780 150 {lab=FN5}
N 780 150 780 170 {lab=FN5}
N 820 200 840 200 {lab=VG5}
N 780 230 780 250 {lab=FN6}
N 780 250 780 270 {lab=FN6}
N 820 300 840 300 {lab=VG5}
N 780 330 780 350 {lab=FN7}
N 780 350 780 370 {lab=FN7}
N 820 400 840 400 {lab=VG5}
N 840 -300 840 -200 {lab=INN}
N 840 -200 840 -100 {lab=INN}
N 840 -100 840 0 {lab=INN}
N 840 100 840 200 {lab=VG5}
N 840 200 840 300 {lab=VG5}
N 840 300 840 400 {lab=VG5}
N 780 -330 780 -440 {lab=A}
N 780 430 780 560 {lab=VSS}
N 600 -270 600 -300 {lab=B}
N 600 -210 600 -170 {lab=TN}
N 440 -270 440 -300 {lab=B}
N 440 -210 440 -170 {lab=TN}
N 280 -270 280 -300 {lab=A}
N 280 -210 280 -170 {lab=TN}
N 120 -270 120 -300 {lab=A}
N 120 -210 120 -170 {lab=TN}
N 600 -300 520 -300 {lab=B}
N 520 -300 440 -300 {lab=B}
N 280 -300 200 -300 {lab=A}
N 200 -300 120 -300 {lab=A}
N 200 -300 200 -440 {lab=A}
N 600 -170 520 -170 {lab=TN}
N 520 -170 440 -170 {lab=TN}
N 440 -170 360 -170 {lab=TN}
N 360 -170 280 -170 {lab=TN}
N 280 -170 120 -170 {lab=TN}
N 360 -170 360 -130 {lab=TN}
N 400 -100 420 -100 {lab=VG5}
N 360 -70 360 -50 {lab=TN1}
N 360 -50 360 -30 {lab=TN1}
N 400 0 420 0 {lab=VG5}
N 360 30 360 50 {lab=TN2}
N 360 50 360 70 {lab=TN2}
N 400 100 420 100 {lab=VG5}
N 360 130 360 150 {lab=TN3}
N 360 150 360 170 {lab=TN3}
N 400 200 420 200 {lab=VG5}
N 420 -100 420 0 {lab=VG5}
N 420 0 420 100 {lab=VG5}
N 420 100 420 200 {lab=VG5}
N 360 230 360 560 {lab=VSS}
N 1140 500 1140 560 {lab=VSS}
N 980 500 980 560 {lab=VSS}
N 700 500 700 560 {lab=VSS}
N 520 500 520 560 {lab=VSS}
N -280 -690 -280 -780 {lab=VDD}
N -280 -630 -280 -580 {lab=A}
N -280 -580 -280 -440 {lab=A}
N -320 -660 -340 -660 {lab=A}
N -340 -660 -340 -580 {lab=A}
N -340 -580 -280 -580 {lab=A}
N -80 -690 -80 -780 {lab=VDD}
N -80 -630 -80 -580 {lab=B}
N -80 -580 -40 -580 {lab=B}
N -40 -580 0 -580 {lab=B}
N 0 -580 0 -660 {lab=B}
N -40 -660 0 -660 {lab=B}
N 0 -660 40 -660 {lab=B}
N 80 -690 80 -780 {lab=VDD}
N 80 -630 80 -440 {lab=A}
N -780 -440 -520 -440 {lab=A}
N -520 -440 -280 -440 {lab=A}
N -280 -440 -200 -440 {lab=A}
N -200 -440 80 -440 {lab=A}
N 80 -440 200 -440 {lab=A}
N 200 -440 520 -440 {lab=A}
N 520 -440 780 -440 {lab=A}
N -60 500 -60 560 {lab=VSS}
N 60 500 60 560 {lab=VSS}
N -1640 -780 -1140 -780 {lab=VDD}
N -1140 -780 -980 -780 {lab=VDD}
N -980 -780 -280 -780 {lab=VDD}
N -280 -780 -80 -780 {lab=VDD}
N -80 -780 80 -780 {lab=VDD}
N 80 -780 980 -780 {lab=VDD}
N 980 -780 1140 -780 {lab=VDD}
N 1140 -780 1240 -780 {lab=VDD}
N -1640 560 -1140 560 {lab=VSS}
N -1140 560 -1060 560 {lab=VSS}
N -1060 560 -980 560 {lab=VSS}
N -980 560 -780 560 {lab=VSS}
N -780 560 -700 560 {lab=VSS}
N -700 560 -520 560 {lab=VSS}
N -520 560 -360 560 {lab=VSS}
N -360 560 -60 560 {lab=VSS}
N -60 560 60 560 {lab=VSS}
N 60 560 360 560 {lab=VSS}
N 360 560 520 560 {lab=VSS}
N 520 560 700 560 {lab=VSS}
N 700 560 780 560 {lab=VSS}
N 780 560 980 560 {lab=VSS}
N 980 560 1060 560 {lab=VSS}
N 1060 560 1140 560 {lab=VSS}
N 1140 560 1240 560 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -660 0 0 {name=ML1P
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="OUTP load, two 2/2 units exactly twice MD. L=2 keeps the node A pole near 15 MHz and the cascode gives the output resistance. 8 um2 per load keeps the load share of the unit offset near 10 mV sigma."
}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -500 0 0 {name=MC1P
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="OUTP cascode, two 2/2 units at the load current density. The gate on VSS puts XP one V_SG above ground, which leaves both load devices saturated from 1.62 to 1.98 V with the output 50 mV above VCM. It raises A_vo above 100."
}
C {devices/lab_pin.sym} -1180 -660 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -1140 -660 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -1180 -500 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -1140 -500 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -660 0 0 {name=ML2P
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="second unit of the OUTP load, see ML1P"
}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -500 0 0 {name=MC2P
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="second unit of the OUTP cascode, see MC1P"
}
C {devices/lab_pin.sym} -1020 -660 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -980 -660 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -1020 -500 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -980 -500 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -340 0 0 {name=M1PA
L=1
W=1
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
comment="input device of the OUTP half, gate on INN. M1P is two W=1 L=1 pieces in parallel, the W=2 L=1 of the bias replica, so that M1P and M1N can be drawn in common centroid. The narrower pieces lower A_vo from 140 to 115 at tt."
}
C {devices/lab_pin.sym} -1180 -340 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} -1140 -340 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -340 0 0 {name=M1PB
L=1
W=1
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
comment="second piece of M1P, see M1PA"
}
C {devices/lab_pin.sym} -1020 -340 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} -980 -340 0 1 {name=l12 lab=VSS}
C {devices/lab_wire.sym} -1060 -580 0 0 {name=l13 lab=XP}
C {devices/lab_wire.sym} -1060 -420 0 0 {name=l14 lab=OUTP}
C {devices/lab_wire.sym} -1100 -260 0 0 {name=l15 lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -180 0 0 {name=M5PA
L=2
W=0.6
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
comment="triode degeneration of M1P, first of two 0.6/2 pieces in series that stand for the 0.6/4 of the bias replica, so that M5P and M5N can be drawn in common centroid. Series pieces keep the gate area and so the capacitance at SP, where two 0.6/8 pieces in parallel raise the phase lead at 2 MHz from 0.5 to 1.9 degrees."
}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -80 0 0 {name=M5PB
L=2
W=0.6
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
comment="second piece of M5P, see M5PA"
}
C {devices/lab_pin.sym} -1060 -180 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -1060 -80 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -1060 -130 0 1 {name=l18 lab=SP1}
C {devices/lab_pin.sym} -1120 -180 0 0 {name=l19 lab=VG5}
C {sky130_fd_pr/nfet_01v8.sym} -800 -300 0 0 {name=MFP1
L=1
W=2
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
comment="CMFF replica of the INP half, top of four M1 copies in series over four M5 copies in series, a quarter of I_h by device count. Stacking keeps the ratio within 3.5% at every corner, where one 2/4 device over one 0.6/16 device is 12 to 15% off."
}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -780 -250 0 1 {name=l21 lab=FP1}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=MFP2
L=1
W=2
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
comment="M1 copy, second of four in series, see MFP1"
}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -780 -150 0 1 {name=l23 lab=FP2}
C {sky130_fd_pr/nfet_01v8.sym} -800 -100 0 0 {name=MFP3
L=1
W=2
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
comment="M1 copy, third of four in series, see MFP1"
}
C {devices/lab_pin.sym} -780 -100 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l25 lab=FP3}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MFP4
L=1
W=2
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
comment="M1 copy, last of four in series, see MFP1"
}
C {devices/lab_pin.sym} -780 0 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -780 50 0 1 {name=l27 lab=FP}
C {sky130_fd_pr/nfet_01v8.sym} -800 100 0 0 {name=MFP5
L=4
W=0.6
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
comment="M5 copy, first of four in series, a quarter of the M5 conductance by device count, see MFP1"
}
C {devices/lab_pin.sym} -780 100 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -780 150 0 1 {name=l29 lab=FP5}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=MFP6
L=4
W=0.6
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
comment="M5 copy, second of four in series, see MFP5"
}
C {devices/lab_pin.sym} -780 200 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -780 250 0 1 {name=l31 lab=FP6}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=MFP7
L=4
W=0.6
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
comment="M5 copy, third of four in series, see MFP5"
}
C {devices/lab_pin.sym} -780 300 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -780 350 0 1 {name=l33 lab=FP7}
C {sky130_fd_pr/nfet_01v8.sym} -800 400 0 0 {name=MFP8
L=4
W=0.6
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
comment="M5 copy, last of four in series, see MFP5"
}
C {devices/lab_pin.sym} -780 400 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -840 -300 0 0 {name=l35 lab=INP}
C {devices/lab_pin.sym} -840 100 0 0 {name=l36 lab=VG5}
C {sky130_fd_pr/nfet_01v8.sym} -620 -240 0 0 {name=MSPA
L=1
W=1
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
comment="CMFB sense of OUTP, a copy of M1 source-coupled to MRP, in the same two W=1 pieces as M1P so that both pairs can be drawn in common centroid. A plain copy adds only about 8 fF to the output node, where a copy scaled by L to a tenth of I_h would add about 95 fF."
}
C {devices/lab_pin.sym} -640 -240 0 0 {name=l37 lab=SENP}
C {devices/lab_pin.sym} -600 -240 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -460 -240 0 0 {name=MSPB
L=1
W=1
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
comment="second piece of MSP, see MSPA"
}
C {devices/lab_pin.sym} -480 -240 0 0 {name=l39 lab=SENP}
C {devices/lab_pin.sym} -440 -240 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MRPA
L=1
W=1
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
comment="CMFB reference on VCM, matched to MSPA. It pulls from node A what MPU pushes when SENP equals VCM."
}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l41 lab=VCM}
C {devices/lab_pin.sym} -280 -240 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -240 0 0 {name=MRPB
L=1
W=1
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
comment="second piece of MRP, see MRPA"
}
C {devices/lab_pin.sym} -160 -240 0 0 {name=l43 lab=VCM}
C {devices/lab_pin.sym} -120 -240 0 1 {name=l44 lab=VSS}
C {devices/lab_wire.sym} -520 -300 0 0 {name=l45 lab=B}
C {devices/lab_wire.sym} -520 -170 0 0 {name=l46 lab=TP}
C {sky130_fd_pr/nfet_01v8.sym} -380 -100 0 0 {name=MTP1
L=15
W=0.6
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
comment="tail of the OUTP pair, a copy of M5 scaled by L to 60 um in four 15 um pieces in series, because the kit bins stop at 20 um and an even count lets both tails be drawn in common centroid. The pair then carries about I_h/10."
}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -360 -50 0 1 {name=l48 lab=TP1}
C {sky130_fd_pr/nfet_01v8.sym} -380 0 0 0 {name=MTP2
L=15
W=0.6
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
comment="second tail piece, see MTP1"
}
C {devices/lab_pin.sym} -360 0 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} -360 50 0 1 {name=l50 lab=TP2}
C {sky130_fd_pr/nfet_01v8.sym} -380 100 0 0 {name=MTP3
L=15
W=0.6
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
comment="third tail piece, see MTP1"
}
C {devices/lab_pin.sym} -360 100 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -360 150 0 1 {name=l52 lab=TP3}
C {sky130_fd_pr/nfet_01v8.sym} -380 200 0 0 {name=MTP4
L=15
W=0.6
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
comment="last tail piece, see MTP1"
}
C {devices/lab_pin.sym} -360 200 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l54 lab=VG5}
C {devices/capa.sym} -1140 470 0 0 {name=CXP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="load to cascode, short strap"}
C {devices/lab_pin.sym} -1140 440 0 0 {name=l55 lab=XP}
C {devices/capa.sym} -980 470 0 0 {name=CSP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="M1 to M5 strap, the only internal node of the differential path"}
C {devices/lab_pin.sym} -980 440 0 0 {name=l56 lab=SP}
C {devices/capa.sym} -700 470 0 0 {name=CFP
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="joint of the two stacks, short strap"}
C {devices/lab_pin.sym} -700 440 0 0 {name=l57 lab=FP}
C {devices/capa.sym} -520 470 0 0 {name=CTP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="pair sources to the tail"}
C {devices/lab_pin.sym} -520 440 0 0 {name=l58 lab=TP}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -660 0 1 {name=ML1N
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="OUTN load, matched to ML1P"
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -500 0 1 {name=MC1N
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="OUTN cascode, matched to MC1P"
}
C {devices/lab_pin.sym} 1180 -660 0 1 {name=l59 lab=A}
C {devices/lab_pin.sym} 1140 -660 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1140 -500 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 1 {name=ML2N
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="second unit of the OUTN load, see ML1P"
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 1 {name=MC2N
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="second unit of the OUTN cascode, see MC1P"
}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l63 lab=A}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -340 0 1 {name=M1NA
L=1
W=1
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
comment="input device of the OUTN half, gate on INP, matched to M1PA"
}
C {devices/lab_pin.sym} 1180 -340 0 1 {name=l67 lab=INP}
C {devices/lab_pin.sym} 1140 -340 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 1 {name=M1NB
L=1
W=1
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
comment="second piece of M1N, see M1PA"
}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l69 lab=INP}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l70 lab=VSS}
C {devices/lab_wire.sym} 1060 -580 0 0 {name=l71 lab=XN}
C {devices/lab_wire.sym} 1060 -420 0 0 {name=l72 lab=OUTN}
C {devices/lab_wire.sym} 1100 -260 0 0 {name=l73 lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -180 0 1 {name=M5NA
L=2
W=0.6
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
comment="triode degeneration of M1N, matched to M5PA"
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -80 0 1 {name=M5NB
L=2
W=0.6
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
comment="second piece of M5N, see M5PA"
}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l76 lab=SN1}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l77 lab=VG5}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 1 {name=MFN1
L=1
W=2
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
comment="CMFF replica of the INN half, matched to the MFP stack"
}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l79 lab=FN1}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 1 {name=MFN2
L=1
W=2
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
comment="M1 copy, second of four in series, see MFP1"
}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l81 lab=FN2}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 1 {name=MFN3
L=1
W=2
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
comment="M1 copy, third of four in series, see MFP1"
}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l83 lab=FN3}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 1 {name=MFN4
L=1
W=2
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
comment="M1 copy, last of four in series, see MFP1"
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 780 50 0 0 {name=l85 lab=FN}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 1 {name=MFN5
L=4
W=0.6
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
comment="M5 copy, first of four in series, see MFP5"
}
C {devices/lab_pin.sym} 780 100 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 780 150 0 0 {name=l87 lab=FN5}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 1 {name=MFN6
L=4
W=0.6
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
comment="M5 copy, second of four in series, see MFP5"
}
C {devices/lab_pin.sym} 780 200 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 780 250 0 0 {name=l89 lab=FN6}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 1 {name=MFN7
L=4
W=0.6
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
comment="M5 copy, third of four in series, see MFP5"
}
C {devices/lab_pin.sym} 780 300 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 780 350 0 0 {name=l91 lab=FN7}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 1 {name=MFN8
L=4
W=0.6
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
comment="M5 copy, last of four in series, see MFP5"
}
C {devices/lab_pin.sym} 780 400 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l93 lab=INN}
C {devices/lab_pin.sym} 840 100 0 1 {name=l94 lab=VG5}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 1 {name=MSNA
L=1
W=1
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
comment="CMFB sense of OUTN, matched to MSPA"
}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l95 lab=SENN}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 1 {name=MSNB
L=1
W=1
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
comment="second piece of MSN, see MSPA"
}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l97 lab=SENN}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 1 {name=MRNA
L=1
W=1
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
comment="CMFB reference on VCM, matched to MRPA"
}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l99 lab=VCM}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -240 0 1 {name=MRNB
L=1
W=1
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
comment="second piece of MRN, see MRPA"
}
C {devices/lab_pin.sym} 160 -240 0 1 {name=l101 lab=VCM}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l102 lab=VSS}
C {devices/lab_wire.sym} 520 -300 0 0 {name=l103 lab=B}
C {devices/lab_wire.sym} 520 -170 0 0 {name=l104 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 1 {name=MTN1
L=15
W=0.6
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
comment="tail of the OUTN pair, matched to MTP1"
}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l106 lab=TN1}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 1 {name=MTN2
L=15
W=0.6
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
comment="second tail piece, see MTP1"
}
C {devices/lab_pin.sym} 360 0 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 360 50 0 0 {name=l108 lab=TN2}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 1 {name=MTN3
L=15
W=0.6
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
comment="third tail piece, see MTP1"
}
C {devices/lab_pin.sym} 360 100 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 360 150 0 0 {name=l110 lab=TN3}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 1 {name=MTN4
L=15
W=0.6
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
comment="last tail piece, see MTP1"
}
C {devices/lab_pin.sym} 360 200 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l112 lab=VG5}
C {devices/capa.sym} 1140 470 0 0 {name=CXN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="load to cascode, short strap"}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l113 lab=XN}
C {devices/capa.sym} 980 470 0 0 {name=CSN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="M1 to M5 strap, the only internal node of the differential path"}
C {devices/lab_pin.sym} 980 440 0 1 {name=l114 lab=SN}
C {devices/capa.sym} 700 470 0 0 {name=CFN
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="joint of the two stacks, short strap"}
C {devices/lab_pin.sym} 700 440 0 1 {name=l115 lab=FN}
C {devices/capa.sym} 520 470 0 0 {name=CTN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="pair sources to the tail"}
C {devices/lab_pin.sym} 520 440 0 1 {name=l116 lab=TN}
C {sky130_fd_pr/pfet_01v8.sym} -300 -660 0 0 {name=MD
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="CMFF diode, one 2/2 unit. It carries the two quarter-current replicas, half of I_h, so each two-unit load copies the input common-mode current of its half."
}
C {devices/lab_pin.sym} -280 -660 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -60 -660 0 1 {name=MB
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="CMFB sense diode, the load unit again. Its V_SG stays low enough at 1.62 V and -40 C to keep the sense devices saturated."
}
C {devices/lab_pin.sym} -80 -660 0 0 {name=l118 lab=VDD}
C {devices/lab_wire.sym} -40 -580 0 0 {name=l119 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 60 -660 0 0 {name=MPU
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="copies MB 1:1 into node A, so the push equals the reference pull when the output common mode is at VCM"
}
C {devices/lab_pin.sym} 80 -660 0 1 {name=l120 lab=VDD}
C {devices/lab_wire.sym} -520 -440 0 0 {name=l121 lab=A}
C {devices/lab_wire.sym} 520 -440 0 0 {name=l122 lab=A}
C {devices/capa.sym} -60 470 0 0 {name=CA
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="node A runs to five PMOS gates and five drains across the cell"}
C {devices/lab_pin.sym} -60 440 0 0 {name=l123 lab=A}
C {devices/capa.sym} 60 470 0 0 {name=CB
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="node B, two gates and three drains"}
C {devices/lab_pin.sym} 60 440 0 1 {name=l124 lab=B}
T {yarnel_ota, CMFF and CMFB transconductor unit} -1640 -960 0 0 0.5 0.5 {}
T {Every size has its reason in the device's comment attribute. The OUTP half is on the left and the OUTN half, its mirror image, on the right.} -1640 -900 0 0 0.3 0.3 {}
T {loads, gates on A} -1500 -680 0 0 0.3 0.3 {}
T {cascodes, gates on VSS} -1500 -520 0 0 0.3 0.3 {}
T {input pieces, gates on INN} -1500 -360 0 0 0.3 0.3 {}
T {M5 degeneration, gates on VG5} -1500 -150 0 0 0.3 0.3 {}
T {CMFF replica on INP} -860 -390 0 0 0.3 0.3 {}
T {CMFB pair on SENP and VCM} -640 -350 0 0 0.3 0.3 {}
T {CMFB tail} -640 20 0 0 0.3 0.3 {}
T {MD: CMFF diode, node A} -420 -740 0 0 0.3 0.3 {}
T {MB: CMFB diode, node B. MPU copies it into A.} -100 -740 0 0 0.3 0.3 {}
T {wire loads, dropped from LVS} -1500 460 0 0 0.3 0.3 {}
T {The nodes inside the series stacks (FP1..FP7, FN1..FN7, SP1, SN1, TP1..TP3, TN1..TN3) carry no estimated wire load.} -1640 600 0 0 0.25 0.25 {}
T {Placed by xschem/draw/draw_ota.py. Edit the script, not this file.} -1640 640 0 0 0.25 0.25 {}
