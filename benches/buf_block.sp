yarnel_buf block testbench

.options num_threads=1

* filter common mode from a replica of one unit half at I_h and V_R
ib 0 vcm dc 1.65u
vsr sr 0 0.15
xr1 vcm vcm sr 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 sr vg5 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
bvg vg5 0 v = 0.9 + 0.5*tanh(2e9*i(vsr))
vdd vdd 0 {vdd}

* sink bias from the bias block's W=2 L=2 diode at 1.5 uA
ibb vdd vbb dc 1.5u
xbb vbb vbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer driven at VCM, each output on the comparator's 0.5 pF
ehold vin 0 vcm 0 1
vinp inp vin dc 0 ac 0.5
vinn inn vin dc 0 ac -0.5
xbuf inp inn outp outn vbb vdd 0 yarnel_buf
cop outp 0 0.5p
con outn 0 0.5p

.control
op
let vr_v = v(sr)
if abs(vr_v - 0.15) > 1e-3
  echo "error: replica source is not at V_R"
  quit 1
end
let vocm = (v(outp) + v(outn)) / 2
echo vcm = $&v(vcm)
echo vocm = $&vocm
destroy all

* differential gain at f0
ac lin 1 2meg 2meg
let gain = mag(v(outp) - v(outn))
echo gain = $&gain
.endc
.end
