yarnel differential output offset at the reset codes

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel.spice
.include $ROOT/spice/transducer.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1

.param f0code={f0_reset} qcode={q_reset}

Vsup vsup 0 {vdd}
Rsup vsup vdd 1

xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load
xtransducer inp inn inn yarnel_transducer

* The offset is the settled DC state, so it is read from the operating point. The
* post script fails a run whose operating point fell back to a transient one.
.control
op
let vos_mv = (v(outp) - v(outn)) * 1000
let vos_bp_mv = (v(xdut.bpp) - v(xdut.bpn)) * 1000
let cm_bp_mv = ((v(xdut.bpp) + v(xdut.bpn)) / 2 - v(xdut.xblocks.vcm)) * 1000
let cm_lp_mv = ((v(xdut.lpp) + v(xdut.lpn)) / 2 - v(xdut.xblocks.vcm)) * 1000

* fail a filter that sits away from its common mode
if abs(cm_bp_mv) > 40 or abs(cm_lp_mv) > 40
  echo "Error: the BP or LP common mode is more than 40 mV from VCM"
end

echo "cm_bp_mv = $&cm_bp_mv"
echo "cm_lp_mv = $&cm_lp_mv"
echo "vos_bp_mv = $&vos_bp_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
