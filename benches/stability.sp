yarnel feedback loops opened one at a time, and a ring-down at the Q code of highest Q

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel.spice
.include $ROOT/spice/transducer.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1

.param f0code={f0_reset} qcode={q_reset} opened=0
.csparam f0_reset_code={f0_reset}

Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* The blocks with every sense pin and servo gate on a net of its own, so that each loop can
* be opened here: BP and LP common mode (every CMFB sense input of the node together),
* the VG5 servo and the VG5Q servo.
xblocks inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0
+ bpp bpn lpp lpn sbpp sbpn slpp slpn vg5 vg5r vg5q vg5qr vdd vdd vdd vdd 0 yarnel_blocks
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load
xtester inp inn kick yarnel_tester
Vkick kick 0 pulse(0 0.05 2u 2n 2n 250n 1)

* Break k is open while opened equals k. Open, it closes DC through 1 MH and drives the
* sense side through 1 F from Vtest, so above 1 Hz the loop is driven by the test source
* alone. Closed, it is 1 nH and 1e-20 F. The 1 milliohm in series (1m) lets the operating
* point of the cascoded units converge, which an inductor alone stalls.
Vtest test 0 dc 0 ac 1
Lbreak_sbpp bpp rbreak_sbpp {opened == 1 ? 1e6 : 1e-9}
Rbreak_sbpp rbreak_sbpp sbpp 1m
Cbreak_sbpp sbpp test {opened == 1 ? 1 : 1e-20}
Lbreak_sbpn bpn rbreak_sbpn {opened == 1 ? 1e6 : 1e-9}
Rbreak_sbpn rbreak_sbpn sbpn 1m
Cbreak_sbpn sbpn test {opened == 1 ? 1 : 1e-20}
Lbreak_slpp lpp rbreak_slpp {opened == 2 ? 1e6 : 1e-9}
Rbreak_slpp rbreak_slpp slpp 1m
Cbreak_slpp slpp test {opened == 2 ? 1 : 1e-20}
Lbreak_slpn lpn rbreak_slpn {opened == 2 ? 1e6 : 1e-9}
Rbreak_slpn rbreak_slpn slpn 1m
Cbreak_slpn slpn test {opened == 2 ? 1 : 1e-20}
Lbreak_vg5r vg5 rbreak_vg5r {opened == 3 ? 1e6 : 1e-9}
Rbreak_vg5r rbreak_vg5r vg5r 1m
Cbreak_vg5r vg5r test {opened == 3 ? 1 : 1e-20}
Lbreak_vg5qr vg5q rbreak_vg5qr {opened == 4 ? 1e6 : 1e-9}
Rbreak_vg5qr rbreak_vg5qr vg5qr 1m
Cbreak_vg5qr vg5qr test {opened == 4 ? 1 : 1e-20}

* common-mode error probes, 0 V at DC and the DC error itself in AC
Vcmprobe cmprobe 0 dc 0 ac 1
Bcmbp cmbp 0 v = ((v(bpp) + v(bpn)) / 2 - v(xblocks.vcm)) * v(cmprobe)
Bcmlp cmlp 0 v = ((v(lpp) + v(lpn)) / 2 - v(xblocks.vcm)) * v(cmprobe)

* The loop gain T is the signal returned to the source side of the break, negated, so
* that a negative-feedback loop starts near 0 degrees. Its margin is 180 degrees plus the
* continuous phase where |T| first falls through 1. A loop that starts below unity, or
* away from negative feedback, fails the run, and so does one whose |T| never crosses 1,
* because its crossing measure then fails.
.control
set worst = 360
foreach code 0 $&f0_reset_code 63
  foreach loop 1 2 3 4
    alterparam f0code = $code
    alterparam opened = $loop
    reset
    ac dec 20 100 1g
    let cm_bp_mv = real(v(cmbp)[0]) * 1000
    let cm_lp_mv = real(v(cmlp)[0]) * 1000
    if abs(cm_bp_mv) > 40 or abs(cm_lp_mv) > 40
      echo "Error: the BP or LP common mode is more than 40 mV from VCM at f0 code $code"
    end
    if $loop = 1
      set name = cm_bp
      let t = -(v(bpp) + v(bpn)) / 2
    end
    if $loop = 2
      set name = cm_lp
      let t = -(v(lpp) + v(lpn)) / 2
    end
    if $loop = 3
      set name = servo_vg5
      let t = -v(vg5)
    end
    if $loop = 4
      set name = servo_vg5q
      let t = -v(vg5q)
    end
    let tmag = mag(t)
    let tphase = cph(t) * 180 / pi
    if tmag[0] <= 1 or abs(tphase[0]) >= 90
      echo "Error: loop $name at f0 code $code does not start as negative feedback above unity"
    end
    meas ac crossing when tmag=1 fall=1
    meas ac phase find tphase at=crossing
    let margin = 180 + phase
    let dc_gain_db = db(tmag[0])
    let crossing_mhz = crossing / 1e6
    echo "dc_gain_{$name}_code{$code}_db = $&dc_gain_db"
    echo "crossing_{$name}_code{$code}_mhz = $&crossing_mhz"
    echo "pm_{$name}_code{$code} = $&margin"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end

* Kick the filter at Q code 0, where its Q is highest, and check that it rings down.
alterparam opened = 0
alterparam f0code = $&f0_reset_code
alterparam qcode = 0
reset
tran 10n 14u 0 10n
let vout = v(outp) - v(outn)
meas tran ring_early pp vout from=4u to=6u
meas tran ring_late pp vout from=12u to=14u
if ring_late >= ring_early
  echo "Error: the filter does not ring down at Q code 0"
end

* take the ringing frequency from twelve periods after 4 us, crossing the late window's
* mean so that the output offset does not skew the crossings. The record runs to 14 us,
* so that twelve periods fit down to the 1.4 MHz that the check below allows.
meas tran ring_mid avg vout from=12u to=14u
let vring = vout - ring_mid
meas tran ring_first when vring=0 rise=1 td=4u
meas tran ring_last when vring=0 rise=13 td=4u
let ring_f0 = 12 / (ring_last - ring_first)
if ring_f0 < 1.4e6 or ring_f0 > 2.8e6
  echo "Error: the ring-down frequency is outside 1.4 to 2.8 MHz"
end
let ring_f0_mhz = ring_f0 / 1e6
let ring_q = pi * ring_f0 * 8e-6 / ln(ring_early / ring_late)
echo "ring_f0_mhz = $&ring_f0_mhz"
echo "ring_q = $&ring_q"

echo "pm_deg = $worst"
.endc
.end
