v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yarnel output buffer} 0 -560 0 0 0.5 0.5 {}
T {Low-threshold followers, 40/1: wide enough to sit near
weak inversion, so that the output common mode stays
about 0.3 V with the sinks saturated (10/1 gave 0.24 V),
and 40 um2 keeps their VT mismatch under 1 mV a side.
The gate load on the BP node is about 60 fF.} 300 -470 0 0 0.2 0.2 {}
T {Sinks are ten times the W=2 L=2 diode that
makes VBB, drawn as one 20/2 device so that the
mismatch draw matches its area (15 uA a side).} 300 -170 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 40 -360 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=VBB}
C {devices/iopin.sym} 40 -280 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -420 0 0 {name=MFP
W=40
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -300 0 0 {name=MFN
W=40
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -180 0 0 {name=MSP
W=20
L=2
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
}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l10 lab=VBB}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -60 0 0 {name=MSN
W=20
L=2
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
}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l14 lab=VBB}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l16 lab=VSS}
C {devices/capa.sym} 600 -420 0 0 {name=CWP
m=1
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 700 -420 0 0 {name=CWN
m=1
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 700 -450 0 1 {name=l19 lab=OUTN}
C {devices/lab_pin.sym} 700 -390 0 1 {name=l20 lab=VSS}
T {wire loads, left out of LVS} 560 -500 0 0 0.2 0.2 {}
