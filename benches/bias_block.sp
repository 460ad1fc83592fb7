yarnel_bias block bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../build/xschem/yarnel_bias.spice
.include ../build/xschem/yarnel_inbias.spice
.options num_threads=1 method=gear
.option seed=1

* supply, ramped from zero in the start-up runs
.param tramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xdut f5 f4 f3 f2 f1 f0 vcm vg5 vg5r iq vbb vdd 0 yarnel_bias
xinbias inp inn vcmi vcm vg5 vdd 0 yarnel_inbias

* code pins as CMOS levels from the supply, through 1 kohm, held at the
* reset code (the reset_code variable below must agree)
Vc5 c5 0 dc 0
Vc4 c4 0 dc 1
Vc3 c3 0 dc 1
Vc2 c2 0 dc 1
Vc1 c1 0 dc 0
Vc0 c0 0 dc 0
Bf5 f5s 0 v = v(vdd) * v(c5)
Bf4 f4s 0 v = v(vdd) * v(c4)
Bf3 f3s 0 v = v(vdd) * v(c3)
Bf2 f2s 0 v = v(vdd) * v(c2)
Bf1 f1s 0 v = v(vdd) * v(c1)
Bf0 f0s 0 v = v(vdd) * v(c0)
Rf5 f5s f5 1k
Rf4 f4s f4 1k
Rf3 f3s f3 1k
Rf2 f2s f2 1k
Rf1 f1s f1 1k
Rf0 f0s f0 1k

* servo loop, tied for DC and transient and opened for the loop gain
Rtie vg5 vg5r 1m
Lbreak vg5 vg5r 1e12
Cbreak vg5r vinj 1e-18
Vinj vinj 0 dc 0 ac 1

* loads: every M5 gate of the macro, the CMFB reference gates and the buffer
* sinks, then the input pins as the macro has them, biased by yarnel_inbias,
* 20 pF of cable to ground on each pin and the discharged transducer across them
Cvg5 vg5 0 3p
Cvcm vcm 0 0.5p
Cvbb vbb 0 1p
Ccable_p inp 0 20p
Ccable_n inn 0 20p
C0 inp inn 1n

* Q DAC reference diode at the IQ pin
Viq vdd iqd dc 0
xpiq iq iq iqd vdd sky130_fd_pr__pfet_01v8_lvt w=15.5 l=20 ad=4.5 as=4.5 pd=31.6 ps=31.6

* probe gates follow VCM and VG5 through buffers, so that the probes add no
* load beyond Cvcm and Cvg5
Evcmp vcmp 0 vcm 0 1
Evg5p vg5p 0 vg5 0 1

* unit half as the filter sees it, drain held at VCM, for I_h. Its pieces are
* those of yarnel_ota (M1 as two W=1 L=1 in parallel, M5 as two W=0.6 L=2 in
* series). The probes are 16 halves in parallel (mult=16) so that their own
* mismatch is that of the average over G1 and G2, and the bench divides by 16.
Edp dpx 0 vcm 0 1
Vdp dpx dp dc 0
xm1p dp vcmp sp 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xm5pa sp vg5p sp2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
xm5pb sp2 vg5p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16

* a second unit half with a test tone on its gate, for gm
Egq gqx 0 vcmp 0 1
Vgq gq gqx dc 0 ac 1
Edq dqx 0 vcm 0 1
Vdq dqx dq dc 0
xm1q dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xm5qa sq vg5p sq2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
xm5qb sq2 vg5p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16

.control
set noaskquit
option numdgt=7
set reset_code = 28

* operating point at the reset code
op
let i_ref_ua = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let v_r = v(xdut.vr)
let vcm = v(vcm)
let vcmi = v(vcmi)
let vg5 = v(vg5)
let vbb = v(vbb)
let v_iq = v(iq)
let iq_ua = i(viq) * 1e6
let i_h_ua = i(vdp) / 16 * 1e6
let i_supply_ua = (-i(vdd) - i(viq)) * 1e6
let servo_error_mv = (v(xdut.sr) - v(xdut.vr)) * 1e3
let vcmi_error_mv = (v(vcmi) - v(vcm)) * 1e3
echo "i_ref_ua = $&i_ref_ua"
echo "v_r = $&v_r"
echo "vcm = $&vcm"
echo "vcmi = $&vcmi"
echo "vg5 = $&vg5"
echo "vbb = $&vbb"
echo "v_iq = $&v_iq"
echo "iq_ua = $&iq_ua"
echo "i_h_ua = $&i_h_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "servo_error_mv = $&servo_error_mv"
echo "vcmi_error_mv = $&vcmi_error_mv"

* sweep every f0 code in this session
setplot const
let ih = vector(64)
let gm = vector(64)
let iqs = vector(64)
let code = 0
while code < 64
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vc5 dc = $&b5
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  op
  let const.ih[const.code] = i(vdp) / 16
  let const.iqs[const.code] = i(viq)
  destroy
  ac lin 1 1k 1k
  let const.gm[const.code] = real(i(vdq)) / 16
  destroy
  let const.code = const.code + 1
end
setplot const

* print the table, then the largest steps in current and in gm
let code = 0
while code < 64
  let ih_ua = ih[code] * 1e6
  let gm_us = gm[code] * 1e6
  let iq_code_ua = iqs[code] * 1e6
  echo "ih_ua_$&code = $&ih_ua"
  echo "gm_us_$&code = $&gm_us"
  echo "iq_ua_$&code = $&iq_code_ua"
  let code = code + 1
end
let istep = vector(63)
let gstep = vector(63)
let alpha = vector(63)
let code = 0
while code < 63
  let istep[code] = (ih[code+1]/ih[code] - 1) * 100
  let gstep[code] = (gm[code+1]/gm[code] - 1) * 100
  let alpha[code] = ln(gm[code+1]/gm[code]) / ln(ih[code+1]/ih[code])
  let code = code + 1
end
let i_step_max_pct = vecmax(istep)
let i_step_min_pct = vecmin(istep)
let f0_step_max_pct = vecmax(gstep)
let f0_step_min_pct = vecmin(gstep)
let code = 0
let i_step_max_code = -1
let f0_step_max_code = -1
while code < 63
  if istep[code] = i_step_max_pct
    let i_step_max_code = code
  end
  if gstep[code] = f0_step_max_pct
    let f0_step_max_code = code
  end
  let code = code + 1
end
let alpha_code0 = alpha[0]
let alpha_reset = alpha[$reset_code]
let alpha_code62 = alpha[62]
let f0_step_from_alpha_pct = 1.3 * i_step_max_pct
let i_span = ih[63] / ih[0]
let f0_span = gm[63] / gm[0]
let step_3_4_pct = istep[3]
let step_7_8_pct = istep[7]
let step_15_16_pct = istep[15]
let step_31_32_pct = istep[31]
let f0_step_3_4_pct = gstep[3]
let f0_step_7_8_pct = gstep[7]
let f0_step_15_16_pct = gstep[15]
let f0_step_31_32_pct = gstep[31]
let gm_reset_us = gm[$reset_code] * 1e6
echo "i_step_max_pct = $&i_step_max_pct"
echo "i_step_max_code = $&i_step_max_code"
echo "i_step_min_pct = $&i_step_min_pct"
echo "f0_step_max_pct = $&f0_step_max_pct"
echo "f0_step_max_code = $&f0_step_max_code"
echo "f0_step_min_pct = $&f0_step_min_pct"
echo "f0_step_from_alpha_pct = $&f0_step_from_alpha_pct"
echo "alpha_code0 = $&alpha_code0"
echo "alpha_reset = $&alpha_reset"
echo "alpha_code62 = $&alpha_code62"
echo "i_span = $&i_span"
echo "f0_span = $&f0_span"
echo "step_3_4_pct = $&step_3_4_pct"
echo "step_7_8_pct = $&step_7_8_pct"
echo "step_15_16_pct = $&step_15_16_pct"
echo "step_31_32_pct = $&step_31_32_pct"
echo "f0_step_3_4_pct = $&f0_step_3_4_pct"
echo "f0_step_7_8_pct = $&f0_step_7_8_pct"
echo "f0_step_15_16_pct = $&f0_step_15_16_pct"
echo "f0_step_31_32_pct = $&f0_step_31_32_pct"
echo "gm_reset_us = $&gm_reset_us"

* open the servo loop at VG5R and read it at codes 0, reset and 63
alter rtie r = 1e15
alter cbreak c = 1
alter vgq ac = 0
let pm_min = 1000
foreach loopcode 0 $reset_code 63
  setplot const
  let b5 = floor($loopcode/32)
  let b4 = floor($loopcode/16) - 2*floor($loopcode/32)
  let b3 = floor($loopcode/8) - 2*floor($loopcode/16)
  let b2 = floor($loopcode/4) - 2*floor($loopcode/8)
  let b1 = floor($loopcode/2) - 2*floor($loopcode/4)
  let b0 = $loopcode - 2*floor($loopcode/2)
  alter vc5 dc = $&b5
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  ac dec 20 0.1 1g
  let loop = -v(vg5) / v(vg5r)
  let loop_db = db(loop)
  let loop_phase = 180/pi * cph(loop)
  let dc_gain_db = loop_db[0]
  let ugf = -1
  meas ac ugf when loop_db=0 fall=1
  if ugf > 0
    meas ac phase_at_ugf find loop_phase at=ugf
    let pm = 180 + phase_at_ugf
    let ugf_khz = ugf / 1e3
    echo "loop_dc_gain_db_code$loopcode = $&dc_gain_db"
    echo "loop_ugf_khz_code$loopcode = $&ugf_khz"
    echo "loop_pm_deg_code$loopcode = $&pm"
    if pm < const.pm_min
      let const.pm_min = pm
    end
  else
    echo "error: the VG5 loop has no unity crossing at code $loopcode"
    let const.pm_min = -1000
  end
  destroy
end
setplot const
if pm_min > -1000
  echo "loop_pm_min_deg = $&pm_min"
end

* Power up from zero with a fast and a slow supply ramp. The supply current
* leaves out the IQ pin, which the Q DAC feeds.
foreach ramp 1u 1m
  reset
  alterparam tramp = $ramp
  reset
  save v(vdd) v(vcm) v(vg5) v(vbb) v(vcmi) v(inp) v(inn) v(xdut.vr) i(vdp) i(viq) i(vdd)
  if $ramp = 1u
    tran 5n 41u 0 10n uic
    let tend = 41u
    let tramp_s = 1u
  else
    tran 100n 1.04m 0 100n uic
    let tend = 1.04m
    let tramp_s = 1m
  end
  let ih_t = i(vdp) / 16
  let iq_t = i(viq)
  let vcm_t = v(vcm)
  let vg5_t = v(vg5)
  let vr_t = v(xdut.vr)
  let vcmi_t = v(vcmi)
  let pins_t = (v(inp) + v(inn)) / 2
  let supply_t = -i(vdd) - i(viq)
  let worst = 0
  foreach signal ih_t iq_t vcm_t vg5_t vr_t vcmi_t pins_t supply_t
    meas tran final find $signal at=$&tend
    let band = abs($signal / final - 1) - 0.01
    meas tran settled when band=0 cross=last
    let settle_us = (settled - tramp_s) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo "settle_us_{$signal}_{$ramp} = $&settle_us"
    if settle_us > worst
      let worst = settle_us
    end
  end
  echo "startup_settle_us_{$ramp} = $&worst"
  wrdata startup_{$ramp}.dat ih_t vcm_t vg5_t vcmi_t pins_t
end
.endc
.end
