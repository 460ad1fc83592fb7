yarnel_core node capacitance testbench

.options num_threads=1

* ideal bias replica for VCM and VG5, as in the unit testbench
ib 0 vcm dc 1.65u
vsr sr 0 0.15
xr1 vcm vcm sr 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 sr vg5 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
bvg vg5 0 v = 0.9 + 0.5*tanh(2e9*i(vsr))
vdd vdd 0 {vdd}

* core with every node held at a copy of VCM, sense pins tied as in the macro
* The holding sources sink the units' output currents, so they hang on a
* buffered copy to keep those currents out of the replica. VCM is held at
* AC ground too, because a layout that couples unequally into it would
* otherwise move every held node and misread the side differences. GQ
* shares VG5, so every unit carries I_h.
cvcm vcm 0 1u
ehold vcmh 0 vcm 0 1
vbpp bpp vcmh dc 0 ac 0
vbpn bpn vcmh dc 0 ac 0
vlpp lpp vcmh dc 0 ac 0
vlpn lpn vcmh dc 0 ac 0
xcore vcm vcm bpp bpn lpp lpn bpp bpn lpp lpn vcm vg5 vg5 vdd 0 yarnel_core

* reference, four stand-alone MIM units of the same size
vref cref 0 dc 0 ac 1
xcr0 cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcr1 cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcr2 cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xcr3 cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

.control
op
let vr_v = v(sr)
echo vcm = $&v(vcm)
echo vg5 = $&v(vg5)

* stop on a replica that missed its operating point
if abs(vr_v - 0.15) > 1e-3
  echo "error: replica source is not at V_R"
  quit 1
end
destroy all

* drive each node differentially at 2 MHz
* A drive on one side alone is half common mode, which the CMFB of every
* unit that senses the node answers with a lagging current that reads as a
* negative capacitance. The plot is destroyed after use and the results
* start from zero, so a failed analysis cannot pass on old currents.
set c_bpp = 0
set c_bpn = 0
set c_lpp = 0
set c_lpn = 0
set r_bp = 0
set r_lp = 0
alter vbpp ac 1
alter vbpn ac -1
ac lin 1 2meg 2meg
let w = 2*pi*real(frequency)
let c_p = -imag(i(vbpp))/w*1e15
let c_n = imag(i(vbpn))/w*1e15
let c_ref = -imag(i(vref))/w*1e15
set c_bpp = $&c_p
set c_bpn = $&c_n
set r_bp = $&c_ref
destroy all

alter vbpp ac 0
alter vbpn ac 0
alter vlpp ac 1
alter vlpn ac -1
ac lin 1 2meg 2meg
let w = 2*pi*real(frequency)
let c_p = -imag(i(vlpp))/w*1e15
let c_n = imag(i(vlpn))/w*1e15
let c_ref = -imag(i(vref))/w*1e15
set c_lpp = $&c_p
set c_lpn = $&c_n
set r_lp = $&c_ref
destroy all

* parasitic per side, less the reference of the same analysis
let p_bpp = $c_bpp - $r_bp
let p_bpn = $c_bpn - $r_bp
let p_lpp = $c_lpp - $r_lp
let p_lpn = $c_lpn - $r_lp
let r_bp = $r_bp
let r_lp = $r_lp

* stop unless both references read about 4 pF and every side reads more
if r_bp < 3000 | r_bp > 5000 | r_lp < 3000 | r_lp > 5000
  echo "error: reference capacitors misread"
  quit 1
end
if p_bpp <= 0 | p_bpn <= 0 | p_lpp <= 0 | p_lpn <= 0
  echo "error: a node side reads no more than its capacitors"
  quit 1
end

* largest side and the side differences
echo ref_ff = $&r_bp
compose sides values p_bpp p_bpn p_lpp p_lpn
let p_max = vecmax(sides)
let d_bp = p_bpp - p_bpn
let d_lp = p_lpp - p_lpn
echo parasitic_bpp_ff = $&p_bpp
echo parasitic_bpn_ff = $&p_bpn
echo parasitic_lpp_ff = $&p_lpp
echo parasitic_lpn_ff = $&p_lpn
echo parasitic_ff = $&p_max
echo bp_difference_ff = $&d_bp
echo lp_difference_ff = $&d_lp
quit 0
.endc
.end
