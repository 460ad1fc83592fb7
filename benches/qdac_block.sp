yarnel_qdac block bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../build/xschem/yarnel_bias.spice
.include ../build/xschem/yarnel_qdac.spice
.options num_threads=1 method=gear
.option seed=1

* supply, ramped from zero in the start-up runs, with an ammeter per block
.param tramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vbias vdd vdd_bias dc 0
Vqdac vdd vdd_qdac dc 0

* the bias block at its reset f0 code feeds IQ and VCM
xbias 0 vdd_bias vdd_bias vdd_bias 0 0
+ vcm vg5 vg5 iq vbb vdd_bias 0 yarnel_bias
Cvg5 vg5 0 3p
Cvcm vcm 0 0.5p
Cvbb vbb 0 1p

xdut q4 q3 q2 q1 q0 iq vcm vg5q vg5qr vdd_qdac 0 yarnel_qdac

* Q code pins as CMOS levels from the supply, through 1 kohm, held at the
* reset code (the reset_code variable below must agree)
Vc4 c4 0 dc 1
Vc3 c3 0 dc 0
Vc2 c2 0 dc 0
Vc1 c1 0 dc 1
Vc0 c0 0 dc 1
Bq4 q4s 0 v = v(vdd) * v(c4)
Bq3 q3s 0 v = v(vdd) * v(c3)
Bq2 q2s 0 v = v(vdd) * v(c2)
Bq1 q1s 0 v = v(vdd) * v(c1)
Bq0 q0s 0 v = v(vdd) * v(c0)
Rq4 q4s q4 1k
Rq3 q3s q3 1k
Rq2 q2s q2 1k
Rq1 q1s q1 1k
Rq0 q0s q0 1k

* servo loop, tied for DC and transient and opened for the loop gain
Rtie vg5q vg5qr 1m
Lbreak vg5q vg5qr 1e12
Cbreak vg5qr vinj 1e-18
Vinj vinj 0 dc 0 ac 1

* load: the degeneration gates of the damping unit
Cvg5q vg5q 0 0.2p

* probe gates follow VCM, VG5 and VG5Q through buffers, so that the probes add
* no load beyond Cvcm, Cvg5 and Cvg5q
Evcmp vcmp 0 vcm 0 1
Evg5p vg5p 0 vg5 0 1
Evg5qp vg5qp 0 vg5q 0 1

* damping unit half as the filter sees it, drain held at VCM, for I_Q, built
* from the pieces of yarnel_ota
Edp dpx 0 vcm 0 1
Vdp dpx dp dc 0
xm1pa dp vcmp sp 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1pb dp vcmp sp 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5pa sp vg5qp sp2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5pb sp2 vg5qp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* a second damping half with a test tone on its gate, for gQ
Egq gqx 0 vcmp 0 1
Vgq gq gqx dc 0 ac 1
Edq dqx 0 vcm 0 1
Vdq dqx dq dc 0
xm1qa dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1qb dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5qa sq vg5qp sq2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5qb sq2 vg5qp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* unit half of the f0 path, for the reference I_h, as 16 halves in parallel
* (mult=16) so that its own mismatch is that of the average over G1 and G2
Edh dhx 0 vcm 0 1
Vdh dhx dh dc 0
xm1h dh vcmp sh 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xm5ha sh vg5p sh2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
xm5hb sh2 vg5p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16

.control
set noaskquit
option numdgt=7
set reset_code = 19

* operating point at the reset codes
op
let i_q_ua = i(vdp) * 1e6
let i_h_ua = i(vdh) / 16 * 1e6
let q_ratio = i(vdp) / i(vdh) * 16
let vg5q = v(vg5q)
let vcm = v(vcm)
let v_iq = v(iq)
let i_supply_ua = i(vqdac) * 1e6
let drain_offset_mv = (v(vg5q) - v(vcm)) * 1e3
echo "i_q_ua = $&i_q_ua"
echo "i_h_ua = $&i_h_ua"
echo "q_ratio = $&q_ratio"
echo "vg5q = $&vg5q"
echo "vcm = $&vcm"
echo "v_iq = $&v_iq"
echo "i_supply_ua = $&i_supply_ua"
echo "drain_offset_mv = $&drain_offset_mv"

* sweep every Q code in this session
setplot const
let iqc = vector(32)
let gq = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  op
  let const.iqc[const.code] = i(vdp)
  destroy
  ac lin 1 1k 1k
  let const.gq[const.code] = real(i(vdq))
  destroy
  let const.code = const.code + 1
end
setplot const

* print the table, then the largest steps in I_Q and in gQ
let code = 0
while code < 32
  let iq_code_ua = iqc[code] * 1e6
  let gq_code_us = gq[code] * 1e6
  echo "iq_ua_$&code = $&iq_code_ua"
  echo "gq_us_$&code = $&gq_code_us"
  let code = code + 1
end
let istep = vector(31)
let gstep = vector(31)
let expo = vector(31)
let code = 0
while code < 31
  let istep[code] = (iqc[code+1]/iqc[code] - 1) * 100
  let gstep[code] = (gq[code+1]/gq[code] - 1) * 100
  let expo[code] = ln(gq[code+1]/gq[code]) / ln(iqc[code+1]/iqc[code])
  let code = code + 1
end
let iq_step_max_pct = vecmax(istep)
let iq_step_min_pct = vecmin(istep)
let gq_step_max_pct = vecmax(gstep)
let gq_step_min_pct = vecmin(gstep)
let code = 0
let iq_step_max_code = -1
let gq_step_max_code = -1
while code < 31
  if istep[code] = iq_step_max_pct
    let iq_step_max_code = code
  end
  if gstep[code] = gq_step_max_pct
    let gq_step_max_code = code
  end
  let code = code + 1
end
let gq_exponent_code0 = expo[0]
let gq_exponent_code30 = expo[30]
let iq_span = iqc[31] / iqc[0]
let gq_span = gq[31] / gq[0]
let step_15_16_pct = istep[15]
echo "iq_step_max_pct = $&iq_step_max_pct"
echo "iq_step_max_code = $&iq_step_max_code"
echo "iq_step_min_pct = $&iq_step_min_pct"
echo "gq_step_max_pct = $&gq_step_max_pct"
echo "gq_step_max_code = $&gq_step_max_code"
echo "gq_step_min_pct = $&gq_step_min_pct"
echo "gq_exponent_code0 = $&gq_exponent_code0"
echo "gq_exponent_code30 = $&gq_exponent_code30"
echo "iq_span = $&iq_span"
echo "gq_span = $&gq_span"
echo "step_15_16_pct = $&step_15_16_pct"

* open the servo loop at VG5QR and read it at codes 0, reset and 31
alter rtie r = 1e15
alter cbreak c = 1
alter vgq ac = 0
let pm_min = 1000
foreach loopcode 0 $reset_code 31
  setplot const
  let b4 = floor($loopcode/16)
  let b3 = floor($loopcode/8) - 2*floor($loopcode/16)
  let b2 = floor($loopcode/4) - 2*floor($loopcode/8)
  let b1 = floor($loopcode/2) - 2*floor($loopcode/4)
  let b0 = $loopcode - 2*floor($loopcode/2)
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  ac dec 20 0.1 1g
  let loop = -v(vg5q) / v(vg5qr)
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
    echo "error: the VG5Q loop has no unity crossing at code $loopcode"
    let const.pm_min = -1000
  end
  destroy
end
setplot const
if pm_min > -1000
  echo "loop_pm_min_deg = $&pm_min"
end

* power up from zero with a fast and a slow supply ramp
foreach ramp 1u 1m
  reset
  alterparam tramp = $ramp
  reset
  save v(vdd) v(vg5q) v(vcm) i(vdp) i(vdh)
  if $ramp = 1u
    tran 5n 41u 0 10n uic
    let tend = 41u
    let tramp_s = 1u
  else
    tran 100n 1.04m 0 100n uic
    let tend = 1.04m
    let tramp_s = 1m
  end
  let iq_t = i(vdp)
  let vg5q_t = v(vg5q)
  let worst = 0
  foreach signal iq_t vg5q_t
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
  wrdata qdac_startup_{$ramp}.dat iq_t vg5q_t
end
.endc
.end
