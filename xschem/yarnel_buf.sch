v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -620 -320 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -620 -280 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 560 -320 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 560 -280 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -620 -240 0 0 {name=p5 lab=VBB}
C {devices/iopin.sym} -560 -420 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -560 0 0 0 {name=p7 lab=VSS}
N -200 -350 -200 -420 {lab=VDD}
N -200 -290 -200 -230 {lab=OUTP}
N -200 -230 -200 -170 {lab=OUTP}
N -200 -230 -260 -230 {lab=OUTP}
N -260 -230 -320 -230 {lab=OUTP}
N -320 -170 -320 0 {lab=VSS}
N -200 -110 -200 0 {lab=VSS}
N 200 -350 200 -420 {lab=VDD}
N 200 -290 200 -230 {lab=OUTN}
N 200 -230 200 -170 {lab=OUTN}
N 200 -230 260 -230 {lab=OUTN}
N 260 -230 320 -230 {lab=OUTN}
N 320 -170 320 0 {lab=VSS}
N 200 -110 200 0 {lab=VSS}
N -160 -140 0 -140 {lab=VBB}
N 0 -140 160 -140 {lab=VBB}
N 0 -140 0 -80 {lab=VBB}
N -560 -420 -200 -420 {lab=VDD}
N -200 -420 200 -420 {lab=VDD}
N 200 -420 400 -420 {lab=VDD}
N -560 0 -320 0 {lab=VSS}
N -320 0 -200 0 {lab=VSS}
N -200 0 200 0 {lab=VSS}
N 200 0 320 0 {lab=VSS}
N 320 0 400 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -320 0 0 {name=MFP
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
C {sky130_fd_pr/nfet_01v8.sym} -180 -140 0 1 {name=MSP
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
C {devices/lab_pin.sym} -240 -320 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -200 -320 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l3 lab=VSS}
C {devices/lab_wire.sym} -260 -230 0 0 {name=l4 lab=OUTP}
C {devices/capa.sym} -320 -200 0 0 {name=CWP
m=1
value=5f
lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -320 0 1 {name=MFN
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -140 0 0 {name=MSN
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
C {devices/lab_pin.sym} 240 -320 0 1 {name=l5 lab=INN}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 260 -230 0 0 {name=l8 lab=OUTN}
C {devices/capa.sym} 320 -200 0 0 {name=CWN
m=1
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l9 lab=VBB}
T {yarnel output buffer} -560 -600 0 0 0.5 0.5 {}
T {Low-threshold followers, 40/1: wide enough to sit near
weak inversion, so that the output common mode stays
about 0.3 V with the sinks saturated (10/1 gave 0.24 V),
and 40 um2 keeps their VT mismatch under 1 mV a side.
The gate load on the BP node is about 60 fF.} -560 60 0 0 0.2 0.2 {}
T {Sinks are ten times the W=2 L=2 diode that
makes VBB, drawn as one 20/2 device so that the
mismatch draw matches its area (15 uA a side).} 60 60 0 0 0.2 0.2 {}
T {CWP and CWN: wire loads,
left out of LVS} -500 -300 0 0 0.2 0.2 {}
T {Placed by xschem/draw/draw_buf.py. Edit the script, not this file.} -560 200 0 0 0.2 0.2 {}
