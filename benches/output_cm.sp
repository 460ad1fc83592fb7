yarnel output common mode at the reset codes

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

* read the settled outputs from the operating point; the post script fails a run whose
* operating point fell back to a transient one
.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let bp_cm_v = (v(xdut.bpp) + v(xdut.bpn)) / 2
echo "bp_cm_v = $&bp_cm_v"
echo "out_cm_v = $&out_cm_v"
.endc
.end
