* yarnel bench fixtures

* Drive the trim pins as static CMOS levels through 1 kohm, as a tester or a
* register bank would. The codes are parameters so that one session can step them.
.subckt yarnel_pins F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS f0code=0 qcode=0
Ef5 f5 VSS VDD VSS {floor(f0code/32) - 2*floor(f0code/64)}
Ef4 f4 VSS VDD VSS {floor(f0code/16) - 2*floor(f0code/32)}
Ef3 f3 VSS VDD VSS {floor(f0code/8) - 2*floor(f0code/16)}
Ef2 f2 VSS VDD VSS {floor(f0code/4) - 2*floor(f0code/8)}
Ef1 f1 VSS VDD VSS {floor(f0code/2) - 2*floor(f0code/4)}
Ef0 f0 VSS VDD VSS {f0code - 2*floor(f0code/2)}
Eq4 q4 VSS VDD VSS {floor(qcode/16) - 2*floor(qcode/32)}
Eq3 q3 VSS VDD VSS {floor(qcode/8) - 2*floor(qcode/16)}
Eq2 q2 VSS VDD VSS {floor(qcode/4) - 2*floor(qcode/8)}
Eq1 q1 VSS VDD VSS {floor(qcode/2) - 2*floor(qcode/4)}
Eq0 q0 VSS VDD VSS {qcode - 2*floor(qcode/2)}
Rf5 f5 F0_5 1k
Rf4 f4 F0_4 1k
Rf3 f3 F0_3 1k
Rf2 f2 F0_2 1k
Rf1 f1 F0_1 1k
Rf0 f0 F0_0 1k
Rq4 q4 Q_4 1k
Rq3 q3 Q_3 1k
Rq2 q2 Q_2 1k
Rq1 q1 Q_1 1k
Rq0 q0 Q_0 1k
.ends yarnel_pins

* Load each output with the comparator's input, 0.5 pF.
.subckt yarnel_load OUTP OUTN
Cp OUTP 0 0.5p
Cn OUTN 0 0.5p
.ends yarnel_load

* Production tester source: 50 ohm per side, AC-coupled through 10 nF, driven
* differentially by the tone on node TONE (single-ended against ground).
.subckt yarnel_tester INP INN TONE
Ep sp 0 TONE 0 0.5
En sn 0 TONE 0 -0.5
Rsp sp cp 50
Rsn sn cn 50
Ccp cp INP 10n
Ccn cn INN 10n
.ends yarnel_tester

* Drive the trim pins through 1 kohm from nodes that the deck's own sources set, so that a
* control loop can step the codes with alter and nothing is parsed again.
.subckt yarnel_pin_drivers F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 Q_4 Q_3 Q_2 Q_1 Q_0
+ D5 D4 D3 D2 D1 D0 E4 E3 E2 E1 E0
Rf5 D5 F0_5 1k
Rf4 D4 F0_4 1k
Rf3 D3 F0_3 1k
Rf2 D2 F0_2 1k
Rf1 D1 F0_1 1k
Rf0 D0 F0_0 1k
Rq4 E4 Q_4 1k
Rq3 E3 Q_3 1k
Rq2 E2 Q_2 1k
Rq1 E1 Q_1 1k
Rq0 E0 Q_0 1k
.ends yarnel_pin_drivers
