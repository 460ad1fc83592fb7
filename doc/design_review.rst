Design review
=============

The plan was reviewed before design work by reading and arithmetic alone, and
reviewed a second time against the specification. Each row below is a fault that
was shown with a failing case, the fix taken in the design, and the run or test
that covers it. Severity is serious where a requirement would be missed and
moderate where a figure could not be read or a budget would be overrun. Rows D1
to D9 come from the review of the plan, R1 to R4 from its second reading, and
C1 to C8 from a review of the first transistor-level cut, made by reading its
netlists, benches and trim code and by running its benches. Rows S1 to S15 come
from a review of the signed-off macro with its core extracted, made by rerunning
its benches and extracting its core again.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - serious
     - Counted per branch, the first current table gave the eight units of G1
       and G2 far less than eight times one unit. At 7.85 uS per half and 0.3 V of
       V_ov/2 + V_R, 18 units alone needed 170 uA and the macro 460 to 580 uW.
     - C is 4 pF, V_R is about 0.15 V and the output is taken at the drain of M1,
       so that the load shares the input device's branch. The budget is 4.4 uA a
       unit and about 270 uW in all.
     - power row at tt; the power bench prints the current of each block
   * - D2
     - serious
     - A PMOS mirror in the differential path puts a pole on a node that must stay
       under 19 fF for 200 MHz, which leaves the mirror about 1 um² and G1 alone
       6 to 8 mV of offset sigma.
     - The differential path is M1 and M5 only. The PMOS loads sit on the
       integrating nodes and are driven from a common-mode-only node, so they are
       drawn large at no cost in excess phase.
     - offset row over 30 seeds; loop_stability; the unit's block bench prints
       its excess phase at 2 MHz (benches/ota_block.sp)
   * - D3
     - serious
     - The Q DAC was sized as if Q followed 1/I_Q^alpha. The losses of ten unit
       outputs at BP and eight at LP, the excess phase and the 2 - alpha exponent
       of gQ give a 5.2 to 7.2% step at code 0 with N0q = 18, and Q of 5.9 to 6.7
       at the reset codes.
     - 1/Q = gQ/g + gL/g with gL/g = 18/(8 A_vo) - 2 phi_E. N0q is set from Q
       against code at three corners, and the reset Q code gives Q = 8 at typical
       with the losses.
     - q_step and q_trimmed at every corner; function_tt
   * - D4
     - serious
     - An f0 span centred on typical reaches only 2.046 MHz at code 0 on a fast
       part, because the corner spread (0.788 to 1.311) is not symmetric.
     - The span of 1.80:1 or more is placed on the corner spread, and the reset
       code is the code nearest 2.00 MHz at typical.
     - f0_trimmed at slow and fast, where the codes sit near 63 and 0
   * - D5
     - moderate
     - The small-signal gds5 grows faster than I, so alpha reaches 1.0 to 1.2 near
       code 0 and the first step is 1.5 to 1.8% with N0 = 65.
     - alpha and the step at code 0 are measured at three corners before N0 is
       fixed. The schematic gives alpha of 1.2 to 1.3 near the reset current, and
       N0 follows from it.
     - f0_step at every corner; the unit's block bench
   * - D6
     - serious
     - An unweighted fit of 1/|H|² makes Q a small difference of large terms, and
       0.1 dB of reading error puts 17% of parts outside 7.2 to 8.8.
     - The fit weights each reading by |H|². The datasheet states the gain
       accuracy that the procedure needs.
     - pytest cases with seeded 0.1 dB reading errors, weighted and unweighted
   * - D7
     - serious
     - A reading doubled at 2.0 MHz still returns f0 = 2.000 MHz and Q = 10.06,
       and readings in reverse order are accepted.
     - Readings carry their frequency. A fit with too large a residual, and a
       re-measurement that disagrees with the predicted change, raise an error and
       set no code.
     - pytest cases: doubled reading, reverse order, short list, NaN, negative,
       zero and missing readings
   * - D8
     - moderate
     - Ten units close their CMFB on the BP node. Opening one unit's loop while nine
       stay closed gives a loop gain that never crosses unity.
     - The common-mode loop is opened once per node, with every CMFB sense input at
       that node opened together (the SENP and SENN pins of the unit and the
       SBPP to SLPN pins of the core exist for this). A loop with no crossing fails
       the bench.
     - loop_stability at every corner, at f0 codes 0, reset and 63
   * - D9
     - moderate
     - Counting analyses, the whole CI run is about 90 CPU-minutes, 45 minutes on
       two cores.
     - Code searches loop in one ngspice session with alterparam and reset, the
       planted fault is aimed at a short row, and CI prints its time.
     - the CI log's time
   * - R1
     - serious
     - DAC steps are judged without mismatch, so a carry such as 3 to 4 or 7 to 8
       can exceed 1.5% on real parts while the nominal step passes.
     - Fixed-seed mismatch samples of the steps at every carry, judged at
       3 sigma, with the unit devices sized to that result. The f0 of each code
       comes from the unit's transconductance through the exponent that the
       macro's own f0 at codes 0, reset and 63 gives, because the macro's f0
       does not follow the transconductance exactly (up to g ** 1.036 at slow).
     - rows f0_step_mismatch_slow and _fast, q_step_mismatch_slow and _fast
       (30 seeds, 3 sigma, benches/dac.py); see C4 for the rows of reach
   * - R2
     - serious
     - A fast part with alpha = 1.1 lands at 1.947 MHz after one f0 correction that
       assumes alpha = 1.0, and the final f0 and Q were never measured.
     - The f0 correction repeats from the re-measured value within the measurement
       bound, the procedure ends with a measurement, and a final f0 or Q out of its
       limits, or a code outside the DAC, raises an error.
     - pytest cases with alpha of 0.9 and 1.1 against an assumed 1.0, and out of
       range parts
   * - R3
     - serious
     - The input pins hang on VCM through 200 kohm. At power-up the replica's
       1.6 uA must charge the discharged transducer, so VCM and the output common
       mode would take about 1 ms to settle.
     - The input resistors are biased from VCMI, a separate replica, so that VCM
       drives gates only. The start-up bench runs with the transducer discharged.
     - startup row, which also times VCMI
   * - R4
     - moderate
     - The common-centroid plan placed the input devices and loads but not M5,
       whose matching moves G1's offset by 1.9 mV for 1% of beta.
     - M5 of every unit is two series pieces in the common-centroid pattern of
       the input devices, with dummies at the row ends.
     - LVS of the core in signoff/core.toml; offset row over 30 seeds on the
       extracted core
   * - C1
     - serious
     - The start-up row judged the bias currents and the output common mode but
       not VCMI or the supply current. VCMI settled 33 to 47 us after a 1 us ramp,
       because one unit current charged 2 x 20 pF of pin and cable capacitance.
     - VCMI is driven by a replica-biased low-threshold source follower that
       sources tens of uA while the pins are low and idles on one unit current.
       VCM still drives gates only. The start-up bench judges VCMI, the pins'
       common mode, the supply current, BP and LP with the bias signals. The
       figure covers 20 pF from each pin to ground and the transducer's 1 nF;
       through a tester's 10 nF coupling capacitors the pins need about 1.7 ms.
     - startup row at every corner (benches/startup.sp); the crossing at ss,
       -40 C, 1.98 V in the crossings record
   * - C2
     - serious
     - The trim's defaults (reset codes 24 and 16, N0 = 72, alpha = 1.0) were
       not this macro's, and the procedure document repeated them.
     - The defaults come from spice/yarnel_codes.spice, which the netlists read,
       and from yarnel/design.toml, which holds the DAC laws and A_vo with the
       block testbench of each. doc/gen_trim_table.py writes the procedure's
       table from the defaults. The trim, function, drift and HD3 benches run
       the defaults.
     - tests/test_design.py (defaults against the netlists and the generator,
       the table against its generator); trim rows
   * - C3
     - moderate
     - At a DAC end a part was accepted on one reading, so a part whose true Q
       was 8.83 passed one trial in six with 0.1 dB errors.
     - A final estimate must clear each limit by three spreads of the estimate
       at 0.1 dB (0.42% for f0, 4.2% for Q), or the part is read again at the
       same codes and the mean of the two must clear it by three spreads of the
       mean. The rule is step 5 of the trim procedure.
     - pytest cases of parts just outside the limits at each end of both DACs,
       200 seeded trials each, none accepted; parts inside accepted
   * - C4
     - moderate
     - The reach of the f0 DAC was judged without mismatch, and extraction lowers
       f0, so a slow part at -3 sigma might not reach 1.96 MHz.
     - The bias replicas copy the split unit, N0 is 94 and the DAC diode 77
       units, which raise f0 to 2.00 MHz at the reset code on the extracted core.
     - rows reach_top (slow, f0 code 63, at least 1.96 MHz) and reach_bottom
       (fast, f0 code 0, at most 2.04 MHz), 30 seeds, 3 sigma, extracted core
   * - C5
     - moderate
     - The Q steps were judged only at the reset f0 code, while fast parts trim
       near f0 code 0, where the step is larger.
     - The steps bench reads Q against the Q code at f0 codes 63, reset and 0.
     - q_step row at every corner; q_step_mismatch_slow and _fast at the end
       codes
   * - C6
     - serious
     - A run whose operating point fell back to a transient one gave figures
       (f0 18% low) that a row would have judged.
     - Every run fails on failed true gmin stepping, failed source stepping or a
       transient operating point, and every AC figure counts only after the BP
       and LP common modes lie within 40 mV of VCM. The stability breaks carry a
       series resistor of 1 mohm.
     - tests/test_sim.py with a fallback log (tests/cases); every bench
   * - C7
     - minor
     - The input bias resistors were called 200 kohm but are about 36 kohm.
     - The value is kept, because it places the high-pass near 2.2 kHz with the
       transducer's 1 nF and lets the pins follow VCMI in 0.7 us, and it is
       stated as 36 kohm (33 to 38 kohm over the corners).
     - the pin table of the README; bias block notes
   * - C8
     - minor
     - The f0 reset code was chosen from one unit's gm with an ideal 4 pF and sat
       one code low on the macro.
     - The reset codes are read from the steps bench on the macro with its core
       extracted, at tt: f0 code 28 (1.998 MHz against 1.979 and 2.017 MHz at 27
       and 29) and Q code 19 (Q of 8.06 against 8.30 and 7.87).
     - steps bench at tt, which prints f0 at the reset code and its neighbours
   * - S1
     - serious
     - Through the tester's 50 ohm and 10 nF per pin the pins' common mode came
       within 1% only about 3 ms after power-up (3.2 ms at slow), and followed
       each f0 code change with a time constant of about 0.7 ms, while the
       procedure measured with no wait.
     - The input pin bias moved into its own leaf block with a flipped VCMI
       follower that sources the pins hard, and a power-up timer that closes a
       switch across each pin resistor for its first 128 to 136 us. The procedure waits
       200 us after power-up and 1 ms after each f0 code change.
     - rows pins_settle (within 1% at most 200 us after a 1 us supply ramp) and
       code_wait (within 3 mV at most 1 ms after a code step), pins_settle bench
       with the tester fixture at every corner
   * - S2
     - moderate
     - The start-up row judged how fast each signal settled, not what it
       settled to, and passed the planted VG5 and VG5Q swap.
     - The start-up records also judge their final values: the BP and LP common
       modes against VCM (startup_cm, 40 mV), VCMI against VCM (startup_vcmi,
       10 mV) and the supply current against the deck's own operating point
       (startup_supply, 3%). The records run to 501 us and 1.5 ms, past the end
       of the boost. Rerun at tt with the swap planted (startup bench, every
       leaf extracted), the records read 11.71 us, 1.40 mV, 0.72 mV and 0%, all
       met, with the supply current at 158.1 uA against 172.7 uA unswapped.
       The swap leaves every common mode in place and the records end on the
       deck's own operating point, so function_tt remains the row that catches
       it.
     - startup rows at every corner; the planted fault
       core_bias_gates_swapped.patch against function_tt
   * - S3
     - moderate
     - The output common mode was about 0.27 V at slow and sf, and nothing
       stated the input range that the comparator must accept.
     - The README and datasheet pin tables give the comparator's input range,
       0.1 to 0.55 V for each output, and a row of the project's own holds the
       output common mode within it at every corner and at -40 C and 1.62 V.
     - rows output_cm and output_cm_cold, output_cm bench
   * - S4 to S6
     - moderate
     - The model's f0 agreement, offset and defaults (see the review).
     - Deferred to the model's next change, which also adds power-down to the
       model. No limit was eased, and model_f0 keeps its limit.
     - model_f0 row (unchanged)
   * - S7
     - minor
     - The procedure said that the macro powers up at the reset codes, while the
       code pins have no pull or reset.
     - The procedure says that the tester drives the reset codes before the
       first measurement.
     - the trim procedure
   * - S8
     - minor
     - design.toml gave the Q DAC exponent beta as 2.0 against 1.69 from the
       block testbench, and the procedure text quoted an older alpha.
     - beta is 1.70, the figure that the qdac_beta bench prints at the reset Q
       code at tt (1.707), and the text gives alpha and beta as the benches
       print them.
     - row q_dac_beta (beta within 10% of design.toml's), and a test that
       design.toml's beta lies inside the row's window
   * - S9
     - moderate
     - The node-capacitance record quoted schematic figures, and the drawn
       devices alone reach about 300 fF.
     - The record gives the drawn figures, and node_parasitic carries
       out_of_reach in the core's configuration with its three attempts.
     - node_parasitic row of signoff/core.toml (open, printed with its best
       figure) and signoff/pending
   * - S10
     - moderate
     - INN's pad join lay 0.23 um from the INP track in the unit.
     - INN runs on metal2 1.08 um clear of INP. In the extracted core this took
       4 fF off BPP, 2 fF off BPN and 2.5 fF off LP.
     - core_cap bench of the core's configuration
   * - S11
     - moderate
     - The OUTP strap is 33.5 um of metal1 against 9.4 um for OUTN.
     - Moving the strap to metal3 raised every node side by 5.5 to 6.7 fF,
       because it passes under every metal4 trunk of its column, so the strap
       stays on metal1. Loads in two rows with a shared contact per output are
       left for the tightened floorplan of the core, with S13.
     - core_cap bench; open with S13
   * - S12
     - minor
     - The core notes claimed that the crossing cancels on every node, and
       SBPP and BPP ran 2 um from the array's VSS plates.
     - The notes say that Gin and GQ are not crossed and give the residue. Two
       VSS shield tracks lie between the array and the BP sense and node
       buses.
     - rows bp_balance and lp_balance of the core's configuration
   * - S13
     - moderate
     - The core is about 29% white space.
     - Deferred to the assembly of the macro, where the floorplan is set.
     - the core's area, when the macro is assembled
   * - S14
     - minor
     - The stability notes gave the breaks as 1 ohm, and the ring-down Q
       assumed f0 = 2 MHz.
     - The notes give 1 mohm, and the ring-down takes f0 from the measured
       period over twelve periods of a 14 us record (1.970 MHz and Q 14.75
       at tt, 1.487 MHz and Q 16.25 at slow, every leaf extracted, CI run of
       commit 1af19a5).
     - stability bench
   * - S15
     - minor
     - The README table and the crossings results carried figures of earlier
       runs, and the crossings left out the buffer.
     - Both are regenerated from the runs that they name, with the buffer in
       place.
     - the README table against the run's values.csv; doc/crossings_results.rst
