Design review
=============

The plan was reviewed before design work by reading and arithmetic alone, and
reviewed a second time against the specification. Each row below is a fault that
was shown with a failing case, the fix taken in the design, and the run or test
that covers it. Severity is serious where a requirement would be missed and
moderate where a figure could not be read or a budget would be overrun.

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
       3 sigma, with the unit devices sized to that result.
     - not built yet; listed in signoff/pending (bias block notes give the first
       mismatch figures)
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
     - M5 of every unit goes into the interdigitated common-centroid array with
       dummies, and is counted in the offset and area budget.
     - not built yet (the core is not drawn); listed in signoff/pending
