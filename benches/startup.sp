yarnel start-up from a 1 us and a 1 ms supply ramp

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel.spice
.include $ROOT/spice/transducer.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1

* KLU stalled on a time step near 0.14 V of supply during the 1 ms ramp; Sparse does not.
* Trapezoidal integration left a ringing from one time point to the next on the bias block's
* supply current at slow (0.3% here, over 1% at the last point of the record) that never
* decays; Gear integration does not ring. Its damping acts on modes near the time step, far
* faster than the settling judged here; the loops themselves are judged by stability.sp
* with trapezoidal integration.
.options sparse method=gear
* 0.1 fF from every node to ground. With the bias block extracted, the 1 ms ramp at fast took
* time steps of 0.25 ns and 37 iterations each near zero supply, and had not reached 50 us
* after 16 minutes; with this capacitance the first 200 ns take 12 time steps. It is far
* below any node capacitance of the macro (the smallest extracted nets carry femtofarads).
.options cshunt=1e-16

.param f0code={f0_reset} qcode={q_reset} rise=1u

* one supply, with a 0 V ammeter on the bias block and on the Q DAC
Vsup vsup 0 dc {vdd} pwl(0 0 {rise} {vdd})
Rsup vsup vdd 1
Vbias vdd vdd_bias 0
Vqdac vdd vdd_qdac 0

xblocks inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0
+ bpp bpn lpp lpn bpp bpn lpp lpn vg5 vg5 vg5q vg5q
+ vdd_bias vdd_qdac vdd vdd 0 yarnel_blocks
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load

* transducer with its capacitors discharged and no signal
xtransducer inp inn inn yarnel_transducer

* Each signal that the signal path needs must stay within 1% of its final value (the mean
* of the last 6 us) from the settling time on. The record runs 60 us past the ramp, and a
* signal still outside the band in its last 6 us has not settled, which fails the run.
* The final values are judged as well: the BP, LP and VCMI common modes against VCM, and
* the supply current against the deck's own operating point at full supply.
.control
op
let op_supply = -i(vsup)
let op_supply_ua = op_supply * 1e6
set op_supply = "$&op_supply"
echo "op_supply_ua = $&op_supply_ua"
set worst = 0
set worst_cm = 0
set worst_cmi = 0
set worst_supply = 0
set wr_singlescale
set wr_vecnames
foreach ramp 1u 1m
  alterparam rise = $ramp
  reset
  if $ramp = 1u
    tran 100n 501u 0 100n uic
    let rise = 1e-6
  else
    tran 1u 1.5m 0 1u uic
    let rise = 1e-3
  end
  let stop = rise + 500e-6
  let i_bias = i(vbias)
  let i_qdac = i(vqdac)
  let i_supply = -i(vsup)
  let v_cm = v(xblocks.vcm)
  let v_g5 = v(vg5)
  let v_g5q = v(vg5q)
  let v_cmi = v(xblocks.vcmi)
  let v_pins = (v(inp) + v(inn)) / 2
  let v_bp = (v(bpp) + v(bpn)) / 2
  let v_lp = (v(lpp) + v(lpn)) / 2
  let v_out = (v(outp) + v(outn)) / 2
  foreach signal i_bias i_qdac i_supply v_cm v_g5 v_g5q v_cmi v_pins v_bp v_lp v_out
    let x = $signal
    let tail = stop - 6e-6
    meas tran final avg x from=$&tail to=$&stop
    let outside = abs(x / final - 1) gt 0.01
    let last = vecmax(outside * time)
    if last > tail
      echo "Error: $signal has not settled within 1% by the end of the $ramp ramp record"
    end
    let settle = last - rise
    if settle < 0
      let settle = 0
    end
    let settle_us = settle * 1e6
    echo "settle_{$signal}_{$ramp}_us = $&settle_us"
    if settle_us > $worst
      set worst = "$&settle_us"
    end
    set final_{$signal} = "$&final"
  end

  * final values against VCM and the operating point
  let final_cm = $final_v_cm
  let cm_bp = abs($final_v_bp - final_cm) * 1e3
  let cm_lp = abs($final_v_lp - final_cm) * 1e3
  let cm_cmi = abs($final_v_cmi - final_cm) * 1e3
  let supply_error = abs($final_i_supply / $op_supply - 1) * 100
  echo "final_bp_cm_{$ramp}_mv = $&cm_bp"
  echo "final_lp_cm_{$ramp}_mv = $&cm_lp"
  echo "final_vcmi_{$ramp}_mv = $&cm_cmi"
  echo "final_supply_{$ramp}_pct = $&supply_error"
  if cm_bp > $worst_cm
    set worst_cm = "$&cm_bp"
  end
  if cm_lp > $worst_cm
    set worst_cm = "$&cm_lp"
  end
  if cm_cmi > $worst_cmi
    set worst_cmi = "$&cm_cmi"
  end
  if supply_error > $worst_supply
    set worst_supply = "$&supply_error"
  end

  * write a decimated waveform for the datasheet
  set record = $curplot
  set record_stop = "$&stop"
  setplot new
  compose time start=0 stop=$record_stop lin=301
  settype time time
  setscale time
  let i_supply = interpolate({$record}.i_supply)
  let v_cm = interpolate({$record}.v_cm)
  let v_cmi = interpolate({$record}.v_cmi)
  let v_out = interpolate({$record}.v_out)
  wrdata startup_{$ramp}.txt i_supply v_cm v_cmi v_out
  setplot $record
end
echo "settle_us = $worst"
echo "final_cm_mv = $worst_cm"
echo "final_vcmi_mv = $worst_cmi"
echo "final_supply_pct = $worst_supply"
.endc
.end
