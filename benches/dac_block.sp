yarnel f0 and Q DAC steps at the carries, one mismatch sample

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.8
.temp 27
.include ../build/xschem/yarnel_bias.spice
.include ../build/xschem/yarnel_qdac.spice
.options num_threads=1
.option seed=1

* filter loss X = gL / g, which dilutes a step of gQ into a step of Q
.param loss=0.03
.csparam loss={loss}

Vdd vdd 0 dc {vdd}

* bias block and Q DAC, code pins as CMOS levels through 1 kohm
xbias f5 f4 f3 f2 f1 f0 vcm vg5 vg5 iq vbb vdd 0 yarnel_bias
xqdac q4 q3 q2 q1 q0 iq vcm vg5q vg5q vdd 0 yarnel_qdac
Vc5 c5 0 dc 0
Vc4 c4 0 dc 1
Vc3 c3 0 dc 1
Vc2 c2 0 dc 1
Vc1 c1 0 dc 0
Vc0 c0 0 dc 0
Vd4 d4 0 dc 1
Vd3 d3 0 dc 0
Vd2 d2 0 dc 1
Vd1 d1 0 dc 0
Vd0 d0 0 dc 1
Bf5 f5s 0 v = v(vdd) * v(c5)
Bf4 f4s 0 v = v(vdd) * v(c4)
Bf3 f3s 0 v = v(vdd) * v(c3)
Bf2 f2s 0 v = v(vdd) * v(c2)
Bf1 f1s 0 v = v(vdd) * v(c1)
Bf0 f0s 0 v = v(vdd) * v(c0)
Bq4 q4s 0 v = v(vdd) * v(d4)
Bq3 q3s 0 v = v(vdd) * v(d3)
Bq2 q2s 0 v = v(vdd) * v(d2)
Bq1 q1s 0 v = v(vdd) * v(d1)
Bq0 q0s 0 v = v(vdd) * v(d0)
Rf5 f5s f5 1k
Rf4 f4s f4 1k
Rf3 f3s f3 1k
Rf2 f2s f2 1k
Rf1 f1s f1 1k
Rf0 f0s f0 1k
Rq4 q4s q4 1k
Rq3 q3s q3 1k
Rq2 q2s q2 1k
Rq1 q1s q1 1k
Rq0 q0s q0 1k

* gate loads of the core and the input pins
Cvg5 vg5 0 3p
Cvcm vcm 0 0.5p
Cvg5q vg5q 0 0.2p
Cvbb vbb 0 1p

* Probe gates follow VCM, VG5 and VG5Q through buffers, so that the probes add
* no load. The probes are built from the pieces of yarnel_ota. The f0 probe is
* 16 unit halves (mult=16), so that its own mismatch is that of the average
* over G1 and G2. The damping probe is one half.
Evcmp vcmp 0 vcm 0 1
Evg5p vg5p 0 vg5 0 1
Evg5qp vg5qp 0 vg5q 0 1
Edh dhx 0 vcm 0 1
Vdh dhx dh dc 0
Vgh gh vcmp dc 0 ac 1
xm1h dh gh sh 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xm5ha sh vg5p sh2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
xm5hb sh2 vg5p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
Edq dqx 0 vcm 0 1
Vdq dqx dq dc 0
Vgq gq vcmp dc 0 ac 0
xm1qa dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1qb dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5qa sq vg5qp sq2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5qb sq2 vg5qp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

.control
set noaskquit
option numdgt=7
set f0_reset = 28
set q_reset = 21

* f0 codes: both sides of every carry, the reset code and both ends
setplot const
compose f0_list values 0 1 2 3 4 7 8 15 16 31 32 28 63
let ih = vector(64)
let gm = vector(64)
let n = 0
while n < length(f0_list)
  setplot const
  let code = f0_list[n]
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
  let const.ih[const.code] = i(vdh) / 16
  destroy
  ac lin 1 1k 1k
  let const.gm[const.code] = real(i(vdh)) / 16
  destroy
  let const.n = const.n + 1
end
setplot const

* f0 steps in percent of the unit gm
foreach carry 0 1 3 7 15 31
  let step = (gm[$carry + 1] / gm[$carry] - 1) * 100
  echo "f0_step_{$carry}_pct = $&step"
end
foreach code 0 $f0_reset 63
  let gm_us = gm[$code] * 1e6
  let ih_ua = ih[$code] * 1e6
  echo "gm_us_$code = $&gm_us"
  echo "ih_ua_$code = $&ih_ua"
end

* Q codes at the f0 reset code, with the damping probe's tone on
let b5 = floor($f0_reset/32)
let b4 = floor($f0_reset/16) - 2*floor($f0_reset/32)
let b3 = floor($f0_reset/8) - 2*floor($f0_reset/16)
let b2 = floor($f0_reset/4) - 2*floor($f0_reset/8)
let b1 = floor($f0_reset/2) - 2*floor($f0_reset/4)
let b0 = $f0_reset - 2*floor($f0_reset/2)
alter vc5 dc = $&b5
alter vc4 dc = $&b4
alter vc3 dc = $&b3
alter vc2 dc = $&b2
alter vc1 dc = $&b1
alter vc0 dc = $&b0
alter vgh ac = 0
alter vgq ac = 1
compose q_list values 0 1 2 3 4 7 8 15 16 21 31
let iqc = vector(32)
let gq = vector(32)
let n = 0
while n < length(q_list)
  setplot const
  let code = q_list[n]
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  op
  let const.iqc[const.code] = i(vdq)
  destroy
  ac lin 1 1k 1k
  let const.gq[const.code] = real(i(vdq))
  destroy
  let const.n = const.n + 1
end
setplot const

* Q steps: b = gQ / g with g = 8 unit halves, and 1/Q = b + X
let g = 8 * gm[$f0_reset]
foreach carry 0 1 3 7 15
  let b_low = gq[$carry] / g
  let b_high = gq[$carry + 1] / g
  let gq_step = (gq[$carry + 1] / gq[$carry] - 1) * 100
  let q_step = (b_high - b_low) / (b_low + loss) * 100
  echo "gq_step_{$carry}_pct = $&gq_step"
  echo "q_step_{$carry}_pct = $&q_step"
end
foreach code 0 $q_reset 31
  let b = gq[$code] / g
  let q = 1 / (b + loss)
  echo "b_$code = $&b"
  echo "q_$code = $&q"
end
.endc
.end
