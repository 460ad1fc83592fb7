Design failures
===============

Each failure met while the first cut was built, with its cause and its fix.

OTA operating point at the fast corner
   The core with ideal bias failed to find an operating point at ff, 85 C and
   1.98 V, because Newton's method and every gmin and source stepping stalled on
   the many common-mode loops in parallel. The unit was reworked until the core
   converged at every corner, and every macro bench now runs with the KLU solver,
   which also halves the time of an operating point of the whole macro (13 s
   against 25 s at tt).

Follower output too low
   The output common mode of the first buffer (followers of 10/1) was 0.23 V at
   tt, because a low-threshold follower at 15 uA with its body on VSS still needs
   about 0.6 V of V_GS. The followers are now 40/1, which raises the output common
   mode to about 0.3 V and leaves the sinks saturated at the negative peak.

Probes of nets that are ports
   The start-up bench first probed v(xdut.xblocks.vg5), which does not exist,
   because VG5 is a port of the block level and its net belongs to the macro
   (xdut.vg5). The bench now builds the blocks itself and probes the nets where
   they are defined.

Offset measure on a two-node expression
   ngspice's meas refuses v(outp,outn) in a control block. The offset bench
   measures a vector made with let instead.

Start-up of the input bias copy
   VCMI, the separate copy of VCM that biases the input pins, settles in about
   38 us after a 1 us ramp at tt, because it must charge the pins and their
   20 pF of cable through 200 kohm. The bias currents and the output common mode
   are not held up by it, which is the reason VCMI exists, so the start-up row
   judges those and prints VCMI and the total supply current beside them.

Start-up circuit on at low temperature and high supply
   With the codes held at -40 C and 1.98 V, f0 rose from 1.995 to 2.866 MHz at tt
   (drift bench, schematic) and the supply current of the macro reached 634 uA at
   ss. The start-up sense device MSTART3 (1/1) could not hold the start-up node
   low against the trickle current once the core's NB gate voltage sat in weak
   inversion at -40 C, so MSTART4 kept injecting into the core. MSTART3 is now
   8/0.5, and the start-up node stays under 4 mV at tt and ss at -40 C and
   1.98 V, where f0 moves by 0.8% from its value at 27 C and 1.8 V.

Duplicate device names in the bias block
   The generator named both the start-up devices and the DAC switches of the
   unit group MSU1 to MSU4. ngspice accepted them only because their models
   differ. The start-up devices are now MSTART1 to MSTART4.

Planted CMFB fault and the stability bench
   The planted fault (CMFB sense and reference gates swapped in yarnel_ota) was
   first aimed at loop_stability. The stability bench then found loop gains that
   start near 90 degrees, which is no negative-feedback loop, and refused to print
   a margin, so signoff saw an error rather than a failed figure and did not count
   the fault as caught. The bench is right to refuse. The fault is aimed at
   function_tt instead, a single run at tt, where the latched common mode leaves
   -1.1 dB of selectivity against 21.2 dB on the clean macro.

Start-up with KLU
   With the KLU solver, the 1 ms supply ramp stopped with a timestep too small
   near 0.14 V of supply at every corner. The start-up bench selects the Sparse
   solver for its own decks and takes 1 us steps during the slow ramp.
