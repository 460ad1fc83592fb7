yarnel_inbias block testbench

.options num_threads=1
* Gear integration, because with the trapezoidal rule VCMI rang by hundreds
* of millivolts after the end of the boost at a 1 us step
.options method=gear

* filter common mode from a replica of one unit half at I_h and V_R
ib 0 vcm dc 1.65u
vsr sr 0 0.15
xr1 vcm vcm sr 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 sr vg5 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
bvg vg5 0 v = 0.9 + 0.5*tanh(2e9*i(vsr))

* Buffer VCM and VG5 into the block, because the charge that the timer kicks
* into their gates makes the ideal servo ring.
evcm vcmb 0 vcm 0 1
evg5 vg5b 0 vg5 0 1

* Start from a supply ramp, because ngspice finds no operating point for the
* timer latch at slow. The checks below confirm that the boost is over.
vdd vdd 0 pwl 0 0 1u {vdd}

* each pin on the tester's 50 ohm and 10 nF, then 1 uA into each pin in turn
rtp tp 0 50
rtn tn 0 50
ctp tp inp 10n
ctn tn inn 10n
iinp 0 inp pwl 0 0 9m 0 9.001m 1u 12m 1u 12.001m 0
iinn 0 inn pwl 0 0 12m 0 12.001m 1u
xdut inp inn vcmi vcmb vg5b vdd 0 yarnel_inbias

.control
tran 2u 15m
* end of the boost: BOOST, which closes the pin switches, falls through half the supply
let half_supply = vecmax(v(vdd)) / 2
meas tran boost_end when v(xdut.boost)=half_supply fall=1
meas tran vr_dc find v(sr) at=8.99m
meas tran vcm_dc find v(vcm) at=8.99m
meas tran vcmi_dc find v(vcmi) at=8.99m
meas tran inp_early find v(inp) at=8.0m
meas tran inp_open find v(inp) at=8.99m
meas tran inn_open find v(inn) at=8.99m
meas tran inp_on find v(inp) at=11.99m
meas tran vcmi_p find v(vcmi) at=11.99m
meas tran inn_on find v(inn) at=14.99m
meas tran vcmi_n find v(vcmi) at=14.99m
if abs(vr_dc - 0.15) > 1e-3
  echo "Error: replica source is not at V_R"
  quit 1
end
if abs(inp_open - inp_early) > 0.5e-3
  echo "Error: the pins are still moving at 9 ms"
  quit 1
end

* pins' DC level against VCM, the worse pin
let offset_p = (inp_open - vcm_dc) * 1000
let offset_n = (inn_open - vcm_dc) * 1000
let pin_offset_mv = offset_p
if abs(offset_n) > abs(offset_p)
  let pin_offset_mv = offset_n
end

* resistance of each pin resistor; a closed switch would read about 1 kohm
let r_inp_k = (inp_on - vcmi_p) / 1e-6 / 1000
let r_inn_k = (inn_on - vcmi_n) / 1e-6 / 1000
if r_inp_k < 10 | r_inn_k < 10
  echo "Error: a pin switch is still closed after the boost"
  quit 1
end
echo vcm = $&vcm_dc
echo vcmi = $&vcmi_dc
echo pin_offset_mv = $&pin_offset_mv
echo r_inp_k = $&r_inp_k
echo r_inn_k = $&r_inn_k
let boost_end_us = boost_end * 1e6
echo boost_end_us = $&boost_end_us
.endc
.end
