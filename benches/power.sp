yarnel supply power at the reset codes, and the current of each block

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel.spice
.include $ROOT/spice/transducer.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1

.param f0code={f0_reset} qcode={q_reset}

* one supply, split into a 0 V ammeter for each block
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vbias vdd vdd_bias 0
Vqdac vdd vdd_qdac 0
Vcore vdd vdd_core 0
Vbuf vdd vdd_buf 0

xblocks inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0
+ bpp bpn lpp lpn bpp bpn lpp lpn vg5 vg5 vg5q vg5q
+ vdd_bias vdd_qdac vdd_core vdd_buf 0 yarnel_blocks
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load
xtransducer inp inn inn yarnel_transducer

* Start from no initial conditions with a 1 us supply ramp, and read the idle current
* from the transient once the start-up has settled.
.control
tran 50n 40u 0 50n uic
meas tran isup avg i(vsup) from=30u to=40u
meas tran ibias avg i(vbias) from=30u to=40u
meas tran iqdac avg i(vqdac) from=30u to=40u
meas tran icore avg i(vcore) from=30u to=40u
meas tran ibuf avg i(vbuf) from=30u to=40u
meas tran vsupply avg v(vdd) from=30u to=40u
let power_uw = -isup * vsupply * 1e6
let i_total_ua = -isup * 1e6
let i_bias_ua = ibias * 1e6
let i_qdac_ua = iqdac * 1e6
let i_core_ua = icore * 1e6
let i_buf_ua = ibuf * 1e6
echo "i_total_ua = $&i_total_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_qdac_ua = $&i_qdac_ua"
echo "i_core_ua = $&i_core_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "power_uw = $&power_uw"
.endc
.end
