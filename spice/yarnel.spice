* yarnel macro

* The blocks, with each block's supply, each CMFB sense node and each servo
* loop on a pin of its own. The macro below ties them, and the power and
* stability benches open them.
.subckt yarnel_blocks INP INN OUTP OUTN F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 Q_4 Q_3 Q_2 Q_1 Q_0
+ BPP BPN LPP LPN SBPP SBPN SLPP SLPN VG5 VG5R VG5Q VG5QR
+ VDD_BIAS VDD_QDAC VDD_CORE VDD_BUF VSS

* bias, f0 DAC and f0 servo
xbias F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 VCM VG5 VG5R IQ VBB VDD_BIAS VSS yarnel_bias

* Q DAC and its servo
xqdac Q_4 Q_3 Q_2 Q_1 Q_0 IQ VCM VG5Q VG5QR VDD_QDAC VSS yarnel_qdac

* biquad core
xcore INP INN BPP BPN LPP LPN SBPP SBPN SLPP SLPN VCM VG5 VG5Q VDD_CORE VSS yarnel_core

* output followers
xbuf BPP BPN OUTP OUTN VBB VDD_BUF VSS yarnel_buf

* input pin bias, VCMI, the pin resistors and their boost after power-up
xinbias INP INN VCMI VCM VG5 VDD_BIAS VSS yarnel_inbias

* wire loads, left out of LVS
Cwire_vcm VCM VSS 20f
Cwire_vg5 VG5 VSS 50f
Cwire_vg5q VG5Q VSS 10f
Cwire_iq IQ VSS 10f
Cwire_vbb VBB VSS 10f
Cwire_inp INP VSS 20f
Cwire_inn INN VSS 20f
Cwire_outp OUTP VSS 10f
Cwire_outn OUTN VSS 10f
.ends yarnel_blocks

.subckt yarnel INP INN OUTP OUTN F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS
xblocks INP INN OUTP OUTN F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 Q_4 Q_3 Q_2 Q_1 Q_0
+ BPP BPN LPP LPN BPP BPN LPP LPN VG5 VG5 VG5Q VG5Q
+ VDD VDD VDD VDD VSS yarnel_blocks
.ends yarnel
