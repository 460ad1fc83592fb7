yarnel_ota block testbench

* corner (the slow and fast runs replace these three lines)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.options num_threads=1
.include ../build/xschem/yarnel_ota.spice

* load per output for the CMFB loop, the unit's share of a 4 pF BP node
.param cshare=0.4p

* supplies, one per unit so each current reads alone
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* ideal bias replica: M1 copy on I_h over an M5 copy, source held at V_R
* The replica source is pinned at 0.15 V and VG5 is servoed on the current
* that the pin absorbs, because a servo on the source voltage stalls the
* operating point once a cascoded unit is attached.
ib 0 vcm dc 0
vsr sr 0 0.15
xr1 vcm vcm sr 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 sr vg5 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
bvg vg5 0 v = 0.9 + 0.5*tanh(2e9*i(vsr))

* unit under test, differential drive through 1 kohm, outputs on sources
* The output sources share a floating node, so the unit's own CMFB sets the
* output common mode while the sources hold the differential part.
vip inps vcm dc 0 ac 0.5
vin inns vcm dc 0 ac -0.5
rip inps inpg 1k
rin inns inng 1k
xdut inpg inng outp outn outp outn vcm vg5 vdd1 0 yarnel_ota
vop oc outp dc 0 ac 0
von oc outn dc 0 ac 0

* second unit for the CMFB loop, broken at SENP and SENN together
* The 1 ohm in series with each inductor lets the operating point converge.
xcm vcm vcm cop con senp senn vcm vg5 vdd2 0 yarnel_ota
cl1 cop 0 {cshare}
cl2 con 0 {cshare}
lbk1 cop xbk1 1e6
lbk2 con xbk2 1e6
rbk1 xbk1 senp 1
rbk2 xbk2 senn 1
cbk1 senp inj 1u
cbk2 senn inj 1u
vinj inj 0 dc 0 ac 1

* known-answer transconductor: 5 uS behind a 300 MHz pole
erf rf0 0 inpg inng 1
rrf rf0 rfl 1k
crf rfl 0 0.530516p
grf1 0 orp rfl 0 2.5u
grf2 orn 0 rfl 0 2.5u
vopr ocr orp dc 0 ac 0
vonr ocr orn dc 0 ac 0
rocr ocr 0 1k

* known-answer loop: 40 dB with poles at 20 kHz and 3 MHz
* Its unity crossing is 1.7320 MHz with a phase margin of 60.66 degrees.
ekl1 kl1 0 klin 0 -100
rkl1 kl1 kl2 1k
ckl2 kl2 0 7.957747n
ekl3 kl3 0 kl2 0 1
rkl3 kl3 klout 1k
cklout klout 0 53.05165p
lkl klout klin 1e6
ckl klin inj 1u

.control
set ih = 1.65e-6
alter ib dc = $ih

* operating point at I_h
op
let vcm_v = v(vcm)
let vr_v = v(sr)
let iunit = -i(vdd1)
let cm_offset = (v(outp)+v(outn))/2 - v(vcm)
let ratio_cmff = @m.xdut.xmfp1.msky130_fd_pr__nfet_01v8[id]/(@m.xdut.xm1pa.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm1pb.msky130_fd_pr__nfet_01v8[id])
let ratio_cmfb = (@m.xdut.xmspa.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xmspb.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xmrpa.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xmrpb.msky130_fd_pr__nfet_01v8[id])/(@m.xdut.xm1pa.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm1pb.msky130_fd_pr__nfet_01v8[id])
let load_v = v(vdd1) - v(outp) - 0.05
let sat_load = @m.xdut.xml1p.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xml1p.msky130_fd_pr__pfet_01v8[vdsat]
let sat_cas = @m.xdut.xmc1p.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmc1p.msky130_fd_pr__pfet_01v8[vdsat]
echo vcm = $&vcm_v
echo vg5 = $&v(vg5)
echo unit_current = $&iunit
echo cm_offset = $&cm_offset
echo cmff_ratio = $&ratio_cmff
echo cmfb_ratio = $&ratio_cmfb
echo load_headroom = $&load_v
echo load_sat_margin = $&sat_load
echo cascode_sat_margin = $&sat_cas

* stop on a replica or unit that missed its operating point
if abs(vr_v - 0.15) > 1e-3
  echo "error: replica source is not at V_R"
  quit 1
end
if abs(cm_offset) > 0.05
  echo "error: output common mode is far from VCM"
  quit 1
end

* differential transconductance, excess phase, CMFB loop
ac dec 50 1k 10g
let gm = -(i(vop)-i(von))/(v(inpg)-v(inng))
let gmag = abs(gm)
let gph = 180/pi*cph(gm)
let gmr = -(i(vopr)-i(vonr))/(v(inpg)-v(inng))
let gmrmag = abs(gmr)
let gmrph = 180/pi*cph(gmr)
let gm_eff = -1
let gm_ph2 = -1000
let f45 = -1
meas ac gm_eff find gmag at=10k
meas ac gm_ph2 find gph at=2meg
meas ac f45 when gph=-45 fall=1
let ref_gm = -1
let ref_ph2 = -1000
let ref_f45 = -1
meas ac ref_gm find gmrmag at=10k
meas ac ref_ph2 find gmrph at=2meg
meas ac ref_f45 when gmrph=-45 fall=1
let phi_e = -gm_ph2*pi/180
let ref_phi_e = -ref_ph2*pi/180
echo gm_eff = $&gm_eff
set gm_eff_v = $&gm_eff
echo excess_phase_deg = $&gm_ph2
echo phi_e = $&phi_e
echo f_lag45 = $&f45
echo ref_gm = $&ref_gm
echo ref_phi_e = $&ref_phi_e
echo ref_f_lag45 = $&ref_f45
if gm_eff < 0 | gm_ph2 < -999 | f45 < 0
  echo "error: transconductance measure failed"
  quit 1
end
if abs(ref_gm/5e-6 - 1) > 0.01 | abs(ref_phi_e/6.6667e-3 - 1) > 0.01 | abs(ref_f45/300e6 - 1) > 0.01
  echo "error: known-answer transconductor misread"
  quit 1
end

let lg = -(v(cop)+v(con))/(v(senp)+v(senn))
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
let klg = -v(klout)/v(klin)
let klgdb = db(klg)
let klgph = 180/pi*cph(klg)
let cmfb_dc = -1000
let cmfb_fu = -1
let cmfb_phu = 1000
meas ac cmfb_dc find lgdb at=2k
meas ac cmfb_fu when lgdb=0 fall=1
meas ac cmfb_phu find lgph at=cmfb_fu
let cmfb_pm = 180 + cmfb_phu
let ref_dc = -1000
let ref_fu = -1
let ref_phu = 1000
meas ac ref_dc find klgdb at=2k
meas ac ref_fu when klgdb=0 fall=1
meas ac ref_phu find klgph at=ref_fu
let ref_pm = 180 + ref_phu
echo cmfb_dc_gain_db = $&cmfb_dc
echo cmfb_unity = $&cmfb_fu
echo cmfb_pm = $&cmfb_pm
echo ref_loop_unity = $&ref_fu
echo ref_loop_pm = $&ref_pm
if cmfb_dc < 0 | cmfb_fu < 0 | cmfb_phu > 999
  echo "error: CMFB loop has no unity crossing"
  quit 1
end
if abs(ref_fu/1.7320e6 - 1) > 0.01 | abs(ref_pm - 60.66) > 0.5 | abs(ref_dc - 39.99) > 0.1
  echo "error: known-answer loop misread"
  quit 1
end

* output conductance with the loads in place
alter vip ac 0
alter vin ac 0
alter vop ac -0.5
alter von ac 0.5
alter vinj ac 0
ac lin 1 1k 1k
let go = abs((i(vop)-i(von))/(v(outp)-v(outn)))
let avo = $gm_eff_v/go
echo g_out = $&go
echo avo = $&avo
alter vip ac 0.5
alter vin ac -0.5
alter vop ac 0
alter von ac 0

* transconductance against bias current (suffix in percent of I_h)
foreach pct 75 85 95 105 115 125 135
  let ibk = $pct/100*$ih
  alter ib dc = $&ibk
  ac lin 1 10k 10k
  let g = abs((i(vop)-i(von))/(v(inpg)-v(inng)))
  echo gm_eff_$pct = $&g
  set g$pct = $&g
end
let alpha = ln($g105/$g95)/ln(105/95)
echo alpha = $&alpha
quit 0
.endc
.end
