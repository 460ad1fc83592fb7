yarnel bursts at 1, 2 and 4 MHz through the transducer

.include $ROOT/spice/yarnel_codes.spice
.include $ROOT/spice/yarnel.spice
.include $ROOT/spice/transducer.spice
.include $ROOT/benches/fixture.spice
.options num_threads=1

.param f0code={f0_reset} qcode={q_reset}

* supply through 1 ohm of wiring
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load
xtransducer inp inn drive yarnel_transducer

* Each burst is a whole number of cycles that starts and stops at a zero
* crossing, 10 us long, with 10 us of ring-down (about eight time constants
* at Q = 8) before the next one.
Bburst drive inn v = 0.05*(
+ sin(2*pi*1e6*(time-5u))*(time>=5u)*(time<15u) +
+ sin(2*pi*2e6*(time-25u))*(time>=25u)*(time<35u) +
+ sin(2*pi*4e6*(time-45u))*(time>=45u)*(time<55u))

.control
tran 8n 56u 0 8n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata burst.txt vout vin
.endc
.end
