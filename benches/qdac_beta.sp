yarnel Q DAC law beta at the reset Q code

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1

.param f0code={f0_reset} qcode={q_reset}
.csparam q_reset_code={q_reset}

Vdd vdd 0 {vdd}

* bias block and Q DAC with their servo loops closed, the code pins from the fixture
xbias f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 vcm vg5 vg5 iq vbb vdd 0 yarnel_bias
xqdac q_4 q_3 q_2 q_1 q_0 iq vcm vg5q vg5q vdd 0 yarnel_qdac
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
Cvg5 vg5 0 3p
Cvcm vcm 0 0.5p
Cvg5q vg5q 0 0.2p

* damping unit half as the filter sees it, drain held at VCM and a test tone on its
* gate, built from the pieces of yarnel_ota and driven through buffers to add no load
Evcmp vcmp 0 vcm 0 1
Evg5qp vg5qp 0 vg5q 0 1
Egq gqx 0 vcmp 0 1
Vgq gq gqx dc 0 ac 1
Edq dqx 0 vcm 0 1
Vdq dqx dq dc 0
xm1qa dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1qb dq gq sq 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5qa sq vg5qp sq2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5qb sq2 vg5qp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* I_Q and gQ one code below, at and one code above the reset code; beta is
* d ln gQ / d ln I_Q, which is d ln gQ / d ln (N0Q + code) for an exact DAC
.control
let code_below = q_reset_code - 1
let code_above = q_reset_code + 1

* run each code and keep its plots, op1/ac1 below, op2/ac2 at and op3/ac3 above
foreach code $&code_below $&q_reset_code $&code_above
  alterparam qcode = $code
  reset
  op
  ac lin 1 1k 1k
end
let iq_below = op1.vdq#branch
let iq_at = op2.vdq#branch
let iq_above = op3.vdq#branch
let gq_below = real(ac1.vdq#branch)
let gq_at = real(ac2.vdq#branch)
let gq_above = real(ac3.vdq#branch)

* beta from the codes either side, and each half for the curvature
let beta_below = ln(gq_at / gq_below) / ln(iq_at / iq_below)
let beta_above = ln(gq_above / gq_at) / ln(iq_above / iq_at)
let beta_reset = ln(gq_above / gq_below) / ln(iq_above / iq_below)
let iq_reset_ua = iq_at * 1e6
let gq_reset_us = gq_at * 1e6
if iq_below >= iq_at or iq_at >= iq_above or gq_below >= gq_at or gq_at >= gq_above
  echo "Error: I_Q or gQ does not rise with the Q code"
end
echo "iq_reset_ua = $&iq_reset_ua"
echo "gq_reset_us = $&gq_reset_us"
echo "beta_below = $&beta_below"
echo "beta_above = $&beta_above"
echo "beta_reset = $&beta_reset"
.endc
.end
