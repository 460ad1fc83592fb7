yarnel differential output offset at the reset codes

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel_core.spice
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

.control
tran 100n 20u
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=16u to=20u
meas tran vos_early avg vdiff from=12u to=16u
let vos_mv = vos * 1000
let drift_mv = (vos - vos_early) * 1000
echo "vos_mv = $&vos_mv"
echo "vos_drift_mv = $&drift_mv"
.endc
.end
