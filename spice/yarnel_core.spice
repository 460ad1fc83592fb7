* yarnel biquad core

* Unit pins: INP INN OUTP OUTN SENP SENN VCM VG5 VDD VSS. A unit that drives
* a node crossed also has its sense pins crossed, so SENP always follows OUTP.
.subckt yarnel_core INP INN BPP BPN LPP LPN SBPP SBPN SLPP SLPN VCM VG5 VG5Q VDD VSS

* input transconductor into BP
xgin INP INN BPP BPN SBPP SBPN VCM VG5 VDD VSS yarnel_ota

* damping, BP fed back to itself crossed
xgq BPP BPN BPN BPP SBPN SBPP VCM VG5Q VDD VSS yarnel_ota

* first integrator, BP into LP
* Units 4 to 7 of G1 and of G2 are crossed at input, output and sense, which
* keeps the sign and puts the P and N pins of the unit equally on each side.
xg1_0 BPP BPN LPP LPN SLPP SLPN VCM VG5 VDD VSS yarnel_ota
xg1_1 BPP BPN LPP LPN SLPP SLPN VCM VG5 VDD VSS yarnel_ota
xg1_2 BPP BPN LPP LPN SLPP SLPN VCM VG5 VDD VSS yarnel_ota
xg1_3 BPP BPN LPP LPN SLPP SLPN VCM VG5 VDD VSS yarnel_ota
xg1_4 BPN BPP LPN LPP SLPN SLPP VCM VG5 VDD VSS yarnel_ota
xg1_5 BPN BPP LPN LPP SLPN SLPP VCM VG5 VDD VSS yarnel_ota
xg1_6 BPN BPP LPN LPP SLPN SLPP VCM VG5 VDD VSS yarnel_ota
xg1_7 BPN BPP LPN LPP SLPN SLPP VCM VG5 VDD VSS yarnel_ota

* second integrator, LP back into BP inverted
xg2_0 LPP LPN BPN BPP SBPN SBPP VCM VG5 VDD VSS yarnel_ota
xg2_1 LPP LPN BPN BPP SBPN SBPP VCM VG5 VDD VSS yarnel_ota
xg2_2 LPP LPN BPN BPP SBPN SBPP VCM VG5 VDD VSS yarnel_ota
xg2_3 LPP LPN BPN BPP SBPN SBPP VCM VG5 VDD VSS yarnel_ota
xg2_4 LPN LPP BPP BPN SBPP SBPN VCM VG5 VDD VSS yarnel_ota
xg2_5 LPN LPP BPP BPN SBPP SBPN VCM VG5 VDD VSS yarnel_ota
xg2_6 LPN LPP BPP BPN SBPP SBPN VCM VG5 VDD VSS yarnel_ota
xg2_7 LPN LPP BPP BPN SBPP SBPN VCM VG5 VDD VSS yarnel_ota

* integrating capacitors, 4 x 1.0 pF per side, top plate (c0) on the node
xcbpp_0 BPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpp_1 BPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpp_2 BPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpp_3 BPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpn_0 BPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpn_1 BPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpn_2 BPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcbpn_3 BPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpp_0 LPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpp_1 LPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpp_2 LPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpp_3 LPP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpn_0 LPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpn_1 LPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpn_2 LPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xclpn_3 LPN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

.ends yarnel_core
