yarnel_core block testbench

* corner (the slow and fast runs replace these three lines)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.options num_threads=1
.include ../build/xschem/yarnel_ota.spice
.include ../spice/yarnel_core.spice
.include ../build/xschem/yarnel_buf.spice

* supplies, the core's own ramps from zero in the transient only
* The AC analyses take the PWL value at time zero as the operating point, so
* the ramp is put in by alter just before the transient.
vdd vdd 0 {vdd}
vcore vddc 0 dc {vdd} pwl(0 {vdd} 1u {vdd})

* ideal bias replica for VCM and VG5, as in the unit testbench
ib 0 vcm dc 0
vsr sr 0 0.15
xr1 vcm vcm sr 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 sr vg5r 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
bvg vg5r 0 v = 0.9 + 0.5*tanh(2e9*i(vsr))

* ideal replica for VG5Q: an M1 copy on VCM carries I_Q over an M5 copy
iq 0 dq dc 0
vdq dq 0 0.9
xq1 dq vcm sq 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq5 sq vg5qr 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
bvgq vg5qr 0 v = 0.9 + 0.5*tanh(2e9*i(vdq))

* core bias from DC sources set to the replica voltages by alter
* The servos stay off the core, because their gain makes the transient
* timestep collapse.
vbcm vcmb 0 dc 0.83
vbg5 vg5 0 dc 0.97
vbg5q vg5q 0 dc 0.9

* input through 1 kohm, a short pulse for the transient
* The pulse sits in its own source, because alter on an AC value also
* clears a pulse on the same source and leaves its node undefined.
vip inpa vcmb dc 0 ac 0.5
vin inna vcmb dc 0 ac -0.5
vpp inps inpa dc 0 pulse(0 10m 15u 10n 10n 200n 1)
vpn inns inna dc 0 pulse(0 -10m 15u 10n 10n 200n 1)
rip inps inp 1k
rin inns inn 1k

xcore inp inn bpp bpn lpp lpn sbpp sbpn slpp slpn vcmb vg5 vg5q vddc 0 yarnel_core

* output buffer on BP, its sinks from the bias block's W=2 L=2 diode at 1.5 uA,
* each output on the comparator's 0.5 pF
ibb vdd vbb dc 1.5u
xbb vbb vbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf bpp bpn outp outn vbb vdd 0 yarnel_buf
coutp outp 0 0.5p
coutn outn 0 0.5p

* sense ties, opened into a CM loop break by alter
* Closed, 1 ohm ties each sense node to its output. Open, the tie goes to
* 1e15 ohm, 1 MH closes the DC path and 1 uF injects the common mode. The
* 1 ohm in series with each inductor is needed for the operating point to
* converge, because a gate-only node on an inductor branch stalls it.
rbp1 bpp sbpp 1
rbp2 bpn sbpn 1
lbp1 bpp xbp1 1e6
lbp2 bpn xbp2 1e6
rsbp1 xbp1 sbpp 1
rsbp2 xbp2 sbpn 1
cbp1 sbpp ibp 1e-18
cbp2 sbpn ibp 1e-18
vibp ibp 0 dc 0 ac 0
rlp1 lpp slpp 1
rlp2 lpn slpn 1
llp1 lpp xlp1 1e6
llp2 lpn xlp2 1e6
rslp1 xlp1 slpp 1
rslp2 xlp2 slpn 1
clp1 slpp ilp 1e-18
clp2 slpn ilp 1e-18
vilp ilp 0 dc 0 ac 0

* known-answer bandpass: 1 uS into 1 Mohm, f0 2.000 MHz, Q 8.00, 0 dB peak
grlc 0 rlc inps vcmb 1u
rrlc rlc 0 1meg
lrlc rlc 0 9.947184m
crlc rlc 0 0.6366198p

* known-answer loop: 40 dB with poles at 20 kHz and 3 MHz
* Its unity crossing is 1.7320 MHz with a phase margin of 60.66 degrees.
ekl1 kl1 0 klin 0 -100
rkl1 kl1 kl2 1k
ckl2 kl2 0 7.957747n
ekl3 kl3 0 kl2 0 1
rkl3 kl3 klout 1k
cklout klout 0 53.05165p
lkl klout klin 1e6
ckl klin ibp 1u

.control
set ih = 1.65e-6
alter ib dc = $ih

* bandpass response at a few GQ currents (suffix in percent of I_h)
foreach pct 60 80 100
  let iqk = $pct/100*$ih
  alter iq dc = $&iqk
  op
  alter vbcm dc = $&v(vcm)
  alter vbg5 dc = $&v(vg5r)
  alter vbg5q dc = $&v(vg5qr)
  op
  let vr_v = v(sr)
  let bp_cm = (v(bpp)+v(bpn))/2
  let lp_cm = (v(lpp)+v(lpn))/2
  let bp_cm_off = bp_cm - v(vcm)
  let lp_cm_off = lp_cm - v(vcm)
  let icore = -i(vcore)
  set vdd_v = $&v(vdd)
  echo vcm = $&v(vcm)
  echo vg5 = $&v(vg5)
  echo vg5q_$pct = $&v(vg5q)
  let bias_err = abs(v(vcmb)-v(vcm)) + abs(v(vg5)-v(vg5r)) + abs(v(vg5q)-v(vg5qr))
  echo core_current_$pct = $&icore

  * output common mode, and the sinks' margin over V_DSAT when each output is
  * 50 mV below it, the negative peak of a 200 mVpp differential output
  let out_cm = (v(outp)+v(outn))/2
  let sink_margin = out_cm - 0.05 - max(@m.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
  echo out_cm_$pct = $&out_cm
  echo sink_margin_$pct = $&sink_margin
  echo bp_cm_offset_$pct = $&bp_cm_off
  echo lp_cm_offset_$pct = $&lp_cm_off
  if abs(vr_v - 0.15) > 1e-3 | abs(v(dq) - 0.9) > 1e-3 | bias_err > 1e-4
    echo "error: a bias replica missed its operating point"
    quit 1
  end
  if abs(bp_cm_off) > 0.05 | abs(lp_cm_off) > 0.05
    echo "error: core common mode is far from VCM"
    quit 1
  end
  ac dec 400 500k 8meg
  let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
  let hdb = db(h)
  let pk = -1000
  meas ac pk max hdb
  let lvl = pk - 3.0103
  let flo = -1
  let fhi = -1
  meas ac flo when hdb=$&lvl rise=1
  meas ac fhi when hdb=$&lvl fall=last
  let f0 = sqrt(flo*fhi)
  let q = f0/(fhi-flo)
  echo f0_$pct = $&f0
  echo q_$pct = $&q
  echo peak_db_$pct = $&pk
  if pk < -999 | flo < 0 | fhi < flo
    echo "error: bandpass measure failed"
    quit 1
  end
  let hr = v(rlc)/(v(inps)-v(vcmb))
  let hrdb = db(hr)
  let rpk = -1000
  meas ac rpk max hrdb
  let rlvl = rpk - 3.0103
  let rflo = -1
  let rfhi = -1
  meas ac rflo when hrdb=$&rlvl rise=1
  meas ac rfhi when hrdb=$&rlvl fall=last
  let rf0 = sqrt(rflo*rfhi)
  let rq = rf0/(rfhi-rflo)
  if abs(rf0/2e6 - 1) > 0.002 | abs(rq/8 - 1) > 0.01 | abs(rpk) > 0.05
    echo "error: known-answer bandpass misread"
    quit 1
  end
end
echo ref_f0 = $&rf0
echo ref_q = $&rq
echo ref_peak_db = $&rpk

* loops and transient with GQ at 80% of a unit
let iqk = 0.8*$ih
alter iq dc = $&iqk
op
alter vbg5q dc = $&v(vg5qr)

* common-mode loop at BP, every sense input there broken together
alter vip ac 0
alter vin ac 0
alter rbp1 1e15
alter rbp2 1e15
alter cbp1 1u
alter cbp2 1u
alter vibp ac 1
ac dec 20 1k 1g
let lg = -(v(bpp)+v(bpn))/(v(sbpp)+v(sbpn))
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
let t0 = -1000
let fu = -1
let phu = 1000
meas ac t0 find lgdb at=2k
meas ac fu when lgdb=0 fall=1
meas ac phu find lgph at=fu
let pm = 180 + phu
echo bp_cm_dc_gain_db = $&t0
echo bp_cm_unity = $&fu
echo bp_cm_pm = $&pm
if t0 < 0 | fu < 0 | phu > 999
  echo "error: BP common-mode loop has no unity crossing"
  quit 1
end
let klg = -v(klout)/v(klin)
let klgdb = db(klg)
let klgph = 180/pi*cph(klg)
let ref_fu = -1
let ref_phu = 1000
meas ac ref_fu when klgdb=0 fall=1
meas ac ref_phu find klgph at=ref_fu
let ref_pm = 180 + ref_phu
echo ref_loop_unity = $&ref_fu
echo ref_loop_pm = $&ref_pm
if abs(ref_fu/1.7320e6 - 1) > 0.01 | abs(ref_pm - 60.66) > 0.5
  echo "error: known-answer loop misread"
  quit 1
end
alter rbp1 1
alter rbp2 1
alter cbp1 1e-18
alter cbp2 1e-18
alter vibp ac 0

* common-mode loop at LP
alter rlp1 1e15
alter rlp2 1e15
alter clp1 1u
alter clp2 1u
alter vilp ac 1
ac dec 20 1k 1g
let lg = -(v(lpp)+v(lpn))/(v(slpp)+v(slpn))
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
let t0 = -1000
let fu = -1
let phu = 1000
meas ac t0 find lgdb at=2k
meas ac fu when lgdb=0 fall=1
meas ac phu find lgph at=fu
let pm = 180 + phu
echo lp_cm_dc_gain_db = $&t0
echo lp_cm_unity = $&fu
echo lp_cm_pm = $&pm
if t0 < 0 | fu < 0 | phu > 999
  echo "error: LP common-mode loop has no unity crossing"
  quit 1
end
alter rlp1 1
alter rlp2 1
alter clp1 1e-18
alter clp2 1e-18
alter vilp ac 0

* start-up from a dead core supply, then an input pulse at 15 us
* The operating point sees the core supply at zero, so the ramp is a real
* start-up with the bias already up.
alter vcore dc = 0
alter @vcore[pwl] = [ 0 0 1e-6 $vdd_v ]
* Loosen reltol for the transient only, because at -40 C the default
* tolerance holds the step near 1 ps from the first nanoseconds on.
option reltol=3e-3
tran 5n 40u
let bpd = v(bpp)-v(bpn)
let bpc = (v(bpp)+v(bpn))/2
let lpc = (v(lpp)+v(lpn))/2
let ring_early = -1
let ring_late = -1
let cm_pp = -1
let bp_cm_end = -1
let lp_cm_end = -1
meas tran ring_early pp bpd from=16u to=18u
meas tran ring_late pp bpd from=38u to=40u
meas tran cm_pp pp bpc from=30u to=40u
meas tran bp_cm_end avg bpc from=38u to=40u
meas tran lp_cm_end avg lpc from=38u to=40u
let ring_ratio = ring_late/ring_early
let vcm_end = -1
meas tran vcm_end avg v(vcmb) from=38u to=40u
let cm_err = bp_cm_end - vcm_end
echo ring_pp_16us = $&ring_early
echo ring_pp_38us = $&ring_late
echo ring_ratio = $&ring_ratio
echo bp_cm_pp_30_40us = $&cm_pp
echo bp_cm_end = $&bp_cm_end
echo lp_cm_end = $&lp_cm_end
echo tran_cm_error = $&cm_err
if ring_early <= 0 | ring_late < 0 | cm_pp < 0 | bp_cm_end < 0 | vcm_end < 0
  echo "error: transient measure failed"
  quit 1
end
if ring_ratio > 0.1 | cm_pp > 2e-3 | abs(cm_err) > 0.05
  echo "error: the core did not settle"
  quit 1
end
quit 0
.endc
.end
