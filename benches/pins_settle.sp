yarnel input pins through the tester fixture, after power-up and after f0 code changes

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1
* Sparse and Gear integration, and every node from zero (uic), as in the start-up deck,
* for the ramp from zero supply
.options sparse method=gear

* code changes: reset to 0 at t1, back to reset at t2, reset to 63 at t3
.param hi={vdd} edge=0.1u t1=400u t2=1600u t3=2800u

* supply ramp in 1 us through 1 ohm of wiring
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1

* tester on both pins, no signal
xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel
xdrivers f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 d5 d4 d3 d2 d1 d0 e4 e3 e2 e1 e0
+ yarnel_pin_drivers
xload outp outn yarnel_load
xtester inp inn 0 yarnel_tester

* f0 code 28 (011100), 0, 28 and 63; Q code 19 (10011) throughout
Vd5 d5 0 pwl(0 0 {t3} 0 {t3+edge} {hi})
Vd4 d4 0 pwl(0 0 1u {hi} {t1} {hi} {t1+edge} 0 {t2} 0 {t2+edge} {hi})
Vd3 d3 0 pwl(0 0 1u {hi} {t1} {hi} {t1+edge} 0 {t2} 0 {t2+edge} {hi})
Vd2 d2 0 pwl(0 0 1u {hi} {t1} {hi} {t1+edge} 0 {t2} 0 {t2+edge} {hi})
Vd1 d1 0 pwl(0 0 {t3} 0 {t3+edge} {hi})
Vd0 d0 0 pwl(0 0 {t3} 0 {t3+edge} {hi})
Ve4 e4 0 pwl(0 0 1u {hi})
Ve3 e3 0 0
Ve2 e2 0 0
Ve1 e1 0 pwl(0 0 1u {hi})
Ve0 e0 0 pwl(0 0 1u {hi})

* The pins' common mode, VCMI, VCM and the code go to pins.txt, which pins_post.py reads.
.control
* Steps of up to 5 us where nothing moves: at tt the figures read 16.48 and 628.21 us
* against 16.48 and 628.67 us with steps of at most 1 us, in a third of the time.
tran 1u 4000u 0 5u uic
let v_pins = (v(inp) + v(inn)) / 2
let v_cmi = v(xdut.xblocks.vcmi)
let v_cm = v(xdut.xblocks.vcm)
let code = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / vecmax(v(vsup))
let tend = vecmax(time)
if tend < 3.999e-3
  echo "Error: the transient stopped at $&tend s"
end
wrdata pins.txt v_pins v_cmi v_cm code
.endc
.end
