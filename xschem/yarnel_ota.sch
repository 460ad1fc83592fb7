v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yarnel_ota, CMFF and CMFB transconductor unit} -520 -620 0 0 0.5 0.5 {}
T {Every size has its reason in the device's comment attribute.} -520 -570 0 0 0.3 0.3 {}
T {loads, CMFF diode, CMFB mirror} -20 -540 0 0 0.3 0.3 {}
T {cascodes, gates on VSS} -20 -320 0 0 0.3 0.3 {}
T {input halves} 60 -140 0 0 0.3 0.3 {}
T {CMFF replica stacks} 360 -140 0 0 0.3 0.3 {}
T {CMFB pairs and tails} -20 800 0 0 0.3 0.3 {}
T {wire loads, dropped from LVS} -20 1430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -480 -460 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -480 -420 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -380 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -480 -300 0 0 {name=p5 lab=SENP}
C {devices/ipin.sym} -480 -260 0 0 {name=p6 lab=SENN}
C {devices/ipin.sym} -480 -220 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -480 -180 0 0 {name=p8 lab=VG5}
C {devices/iopin.sym} -480 -140 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -480 -100 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=ML1P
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
C {devices/lab_pin.sym} 20 -480 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=ML2P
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
C {devices/lab_pin.sym} 220 -480 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l8 lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=MD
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
C {devices/lab_pin.sym} 420 -480 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MB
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
C {devices/lab_pin.sym} 620 -480 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l16 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=MPU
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
C {devices/lab_pin.sym} 820 -480 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l20 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=ML1N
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
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l24 lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=ML2N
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
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l28 lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MC1P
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l29 lab=XP}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l32 lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MC2P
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
C {devices/lab_pin.sym} 220 -280 0 1 {name=l33 lab=XP}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l36 lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MC1N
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
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l40 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MC2N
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
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l41 lab=XN}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l44 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MFP1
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=l61 lab=A}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l62 lab=INP}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l64 lab=FP1}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MFP2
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
C {devices/lab_pin.sym} 420 20 0 1 {name=l65 lab=FP1}
C {devices/lab_pin.sym} 380 50 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 420 50 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 420 80 0 1 {name=l68 lab=FP2}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MFP3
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
C {devices/lab_pin.sym} 420 120 0 1 {name=l69 lab=FP2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l70 lab=INP}
C {devices/lab_pin.sym} 420 150 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l72 lab=FP3}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MFP4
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l73 lab=FP3}
C {devices/lab_pin.sym} 380 250 0 0 {name=l74 lab=INP}
C {devices/lab_pin.sym} 420 250 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 280 0 1 {name=l76 lab=FP}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MFP5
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
C {devices/lab_pin.sym} 420 320 0 1 {name=l77 lab=FP}
C {devices/lab_pin.sym} 380 350 0 0 {name=l78 lab=VG5}
C {devices/lab_pin.sym} 420 350 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 420 380 0 1 {name=l80 lab=FP5}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MFP6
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
C {devices/lab_pin.sym} 420 420 0 1 {name=l81 lab=FP5}
C {devices/lab_pin.sym} 380 450 0 0 {name=l82 lab=VG5}
C {devices/lab_pin.sym} 420 450 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 420 480 0 1 {name=l84 lab=FP6}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MFP7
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
C {devices/lab_pin.sym} 420 520 0 1 {name=l85 lab=FP6}
C {devices/lab_pin.sym} 380 550 0 0 {name=l86 lab=VG5}
C {devices/lab_pin.sym} 420 550 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 420 580 0 1 {name=l88 lab=FP7}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MFP8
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
C {devices/lab_pin.sym} 420 620 0 1 {name=l89 lab=FP7}
C {devices/lab_pin.sym} 380 650 0 0 {name=l90 lab=VG5}
C {devices/lab_pin.sym} 420 650 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 420 680 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MFN1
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
C {devices/lab_pin.sym} 720 -80 0 1 {name=l93 lab=A}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l94 lab=INN}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l96 lab=FN1}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MFN2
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
C {devices/lab_pin.sym} 720 20 0 1 {name=l97 lab=FN1}
C {devices/lab_pin.sym} 680 50 0 0 {name=l98 lab=INN}
C {devices/lab_pin.sym} 720 50 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 720 80 0 1 {name=l100 lab=FN2}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MFN3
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
C {devices/lab_pin.sym} 720 120 0 1 {name=l101 lab=FN2}
C {devices/lab_pin.sym} 680 150 0 0 {name=l102 lab=INN}
C {devices/lab_pin.sym} 720 150 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 720 180 0 1 {name=l104 lab=FN3}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MFN4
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
C {devices/lab_pin.sym} 720 220 0 1 {name=l105 lab=FN3}
C {devices/lab_pin.sym} 680 250 0 0 {name=l106 lab=INN}
C {devices/lab_pin.sym} 720 250 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 720 280 0 1 {name=l108 lab=FN}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MFN5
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
C {devices/lab_pin.sym} 720 320 0 1 {name=l109 lab=FN}
C {devices/lab_pin.sym} 680 350 0 0 {name=l110 lab=VG5}
C {devices/lab_pin.sym} 720 350 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 720 380 0 1 {name=l112 lab=FN5}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MFN6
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
C {devices/lab_pin.sym} 720 420 0 1 {name=l113 lab=FN5}
C {devices/lab_pin.sym} 680 450 0 0 {name=l114 lab=VG5}
C {devices/lab_pin.sym} 720 450 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 720 480 0 1 {name=l116 lab=FN6}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MFN7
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
C {devices/lab_pin.sym} 720 520 0 1 {name=l117 lab=FN6}
C {devices/lab_pin.sym} 680 550 0 0 {name=l118 lab=VG5}
C {devices/lab_pin.sym} 720 550 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 720 580 0 1 {name=l120 lab=FN7}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=MFN8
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
C {devices/lab_pin.sym} 720 620 0 1 {name=l121 lab=FN7}
C {devices/lab_pin.sym} 680 650 0 0 {name=l122 lab=VG5}
C {devices/lab_pin.sym} 720 650 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 720 680 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=M1PA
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
C {devices/lab_pin.sym} 120 -80 0 1 {name=l200 lab=OUTP}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l201 lab=INN}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l203 lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M1PB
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l204 lab=OUTP}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l205 lab=INN}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l207 lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M5PA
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
C {devices/lab_pin.sym} 120 20 0 1 {name=l208 lab=SP}
C {devices/lab_pin.sym} 80 50 0 0 {name=l209 lab=VG5}
C {devices/lab_pin.sym} 120 50 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 120 80 0 1 {name=l211 lab=SP1}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M5PB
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
C {devices/lab_pin.sym} 120 120 0 1 {name=l212 lab=SP1}
C {devices/lab_pin.sym} 80 150 0 0 {name=l213 lab=VG5}
C {devices/lab_pin.sym} 120 150 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 120 180 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=M1NA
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
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l216 lab=OUTN}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l217 lab=INP}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l219 lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M1NB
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
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l220 lab=OUTN}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l221 lab=INP}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l223 lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=M5NA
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
C {devices/lab_pin.sym} 1120 20 0 1 {name=l224 lab=SN}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l225 lab=VG5}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l227 lab=SN1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M5NB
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
C {devices/lab_pin.sym} 1120 120 0 1 {name=l228 lab=SN1}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l229 lab=VG5}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSPA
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l232 lab=B}
C {devices/lab_pin.sym} -20 900 0 0 {name=l233 lab=SENP}
C {devices/lab_pin.sym} 20 900 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l235 lab=TP}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MSPB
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
C {devices/lab_pin.sym} 120 870 0 1 {name=l236 lab=B}
C {devices/lab_pin.sym} 80 900 0 0 {name=l237 lab=SENP}
C {devices/lab_pin.sym} 120 900 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 120 930 0 1 {name=l239 lab=TP}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MRPA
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
C {devices/lab_pin.sym} 220 870 0 1 {name=l240 lab=A}
C {devices/lab_pin.sym} 180 900 0 0 {name=l241 lab=VCM}
C {devices/lab_pin.sym} 220 900 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 220 930 0 1 {name=l243 lab=TP}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MRPB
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
C {devices/lab_pin.sym} 320 870 0 1 {name=l244 lab=A}
C {devices/lab_pin.sym} 280 900 0 0 {name=l245 lab=VCM}
C {devices/lab_pin.sym} 320 900 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 320 930 0 1 {name=l247 lab=TP}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MSNA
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
C {devices/lab_pin.sym} 520 870 0 1 {name=l248 lab=B}
C {devices/lab_pin.sym} 480 900 0 0 {name=l249 lab=SENN}
C {devices/lab_pin.sym} 520 900 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 520 930 0 1 {name=l251 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MSNB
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
C {devices/lab_pin.sym} 620 870 0 1 {name=l252 lab=B}
C {devices/lab_pin.sym} 580 900 0 0 {name=l253 lab=SENN}
C {devices/lab_pin.sym} 620 900 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 620 930 0 1 {name=l255 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MRNA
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
C {devices/lab_pin.sym} 720 870 0 1 {name=l256 lab=A}
C {devices/lab_pin.sym} 680 900 0 0 {name=l257 lab=VCM}
C {devices/lab_pin.sym} 720 900 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 720 930 0 1 {name=l259 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MRNB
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
C {devices/lab_pin.sym} 820 870 0 1 {name=l260 lab=A}
C {devices/lab_pin.sym} 780 900 0 0 {name=l261 lab=VCM}
C {devices/lab_pin.sym} 820 900 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 820 930 0 1 {name=l263 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MTP1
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
C {devices/lab_pin.sym} 120 970 0 1 {name=l264 lab=TP}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l265 lab=VG5}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l267 lab=TP1}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MTP2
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
C {devices/lab_pin.sym} 120 1070 0 1 {name=l268 lab=TP1}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l269 lab=VG5}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l271 lab=TP2}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MTP3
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
C {devices/lab_pin.sym} 120 1170 0 1 {name=l272 lab=TP2}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l273 lab=VG5}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l275 lab=TP3}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MTP4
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
C {devices/lab_pin.sym} 120 1270 0 1 {name=l276 lab=TP3}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l277 lab=VG5}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MTN1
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
C {devices/lab_pin.sym} 620 970 0 1 {name=l280 lab=TN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l281 lab=VG5}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l283 lab=TN1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MTN2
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
C {devices/lab_pin.sym} 620 1070 0 1 {name=l284 lab=TN1}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l285 lab=VG5}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l287 lab=TN2}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MTN3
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
C {devices/lab_pin.sym} 620 1170 0 1 {name=l288 lab=TN2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l289 lab=VG5}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l291 lab=TN3}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MTN4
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
C {devices/lab_pin.sym} 620 1270 0 1 {name=l292 lab=TN3}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l293 lab=VG5}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l295 lab=VSS}
C {devices/capa.sym} 0 1520 0 0 {name=CA
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="node A runs to five PMOS gates and five drains across the cell"}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l165 lab=A}
C {devices/lab_pin.sym} 0 1550 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 120 1520 0 0 {name=CB
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="node B, two gates and three drains"}
C {devices/lab_pin.sym} 120 1490 0 0 {name=l167 lab=B}
C {devices/lab_pin.sym} 120 1550 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 240 1520 0 0 {name=CXP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="load to cascode, short strap"}
C {devices/lab_pin.sym} 240 1490 0 0 {name=l169 lab=XP}
C {devices/lab_pin.sym} 240 1550 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 360 1520 0 0 {name=CXN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="load to cascode, short strap"}
C {devices/lab_pin.sym} 360 1490 0 0 {name=l171 lab=XN}
C {devices/lab_pin.sym} 360 1550 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 480 1520 0 0 {name=CSP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="M1 to M5 strap, the only internal node of the differential path"}
C {devices/lab_pin.sym} 480 1490 0 0 {name=l173 lab=SP}
C {devices/lab_pin.sym} 480 1550 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 600 1520 0 0 {name=CSN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="M1 to M5 strap, the only internal node of the differential path"}
C {devices/lab_pin.sym} 600 1490 0 0 {name=l175 lab=SN}
C {devices/lab_pin.sym} 600 1550 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 720 1520 0 0 {name=CFP
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="joint of the two stacks, short strap"}
C {devices/lab_pin.sym} 720 1490 0 0 {name=l177 lab=FP}
C {devices/lab_pin.sym} 720 1550 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 840 1520 0 0 {name=CFN
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="joint of the two stacks, short strap"}
C {devices/lab_pin.sym} 840 1490 0 0 {name=l179 lab=FN}
C {devices/lab_pin.sym} 840 1550 0 0 {name=l180 lab=VSS}
C {devices/capa.sym} 960 1520 0 0 {name=CTP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="pair sources to the tail"}
C {devices/lab_pin.sym} 960 1490 0 0 {name=l181 lab=TP}
C {devices/lab_pin.sym} 960 1550 0 0 {name=l182 lab=VSS}
C {devices/capa.sym} 1080 1520 0 0 {name=CTN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
comment="pair sources to the tail"}
C {devices/lab_pin.sym} 1080 1490 0 0 {name=l183 lab=TN}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l184 lab=VSS}
T {The nodes inside the series stacks (FP1..FP7, FN1..FN7, SP1, SN1, TP1..TP3, TN1..TN3) carry no estimated wire load.} -20 1580 0 0 0.25 0.25 {}
