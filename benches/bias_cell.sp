yarnel_bias block testbench

.options num_threads=1

* supply and the reset code 28 (011100) as CMOS levels
vdd vdd 0 {vdd}
vf5 f5 0 0
vf4 f4 0 {vdd}
vf3 f3 0 {vdd}
vf2 f2 0 {vdd}
vf1 f1 0 0
vf0 f0 0 0

* block with its servo closed, as the macro joins VG5R to VG5
xdut f5 f4 f3 f2 f1 f0 vcm vg5 vg5 iq vbb vdd 0 yarnel_bias

* Q DAC reference diode at the IQ pin, through an ammeter
viq vdd iqd dc 0
xpiq iq iq iqd vdd sky130_fd_pr__pfet_01v8_lvt w=15.5 l=20 ad=4.5 as=4.5 pd=31.6 ps=31.6

* loads of the macro: every M5 gate, the CMFB gates and the buffer sinks
cvg5 vg5 0 3p
cvcm vcm 0 0.5p
cvbb vbb 0 1p

.control
op
let vcm = v(vcm)
let vg5 = v(vg5)
let vbb = v(vbb)
let iq_ua = i(viq) * 1e6
let i_supply_ua = -i(vdd) * 1e6

* check that the servo settled inside the rails
if vcm < 0.3 | vcm > v(vdd) - 0.3
  echo "Error: VCM is not inside the rails"
  quit 1
end
if vg5 < 0.3 | vg5 > v(vdd)
  echo "Error: VG5 is not inside the rails"
  quit 1
end
if iq_ua < 0.5
  echo "Error: no IQ current"
  quit 1
end

echo vcm = $&vcm
echo vg5 = $&vg5
echo vbb = $&vbb
echo iq_ua = $&iq_ua
echo i_supply_ua = $&i_supply_ua
.endc
.end
