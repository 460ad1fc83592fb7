Design failures
===============

Each failure met while the macro was built and drawn, with its cause and its fix.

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

Figures read on a fallback operating point
   A mismatch seed at fast, stepped from f0 code 63 to 0 with alterparam and
   reset, failed gmin and source stepping, and ngspice fell back to a transient
   operating point that left the filter 18% low in f0. At -40 C and 1.98 V on
   ss, f0 code 0 does the same and the BP node sits at 0.26 V. Every run now
   fails when its log shows failed true gmin stepping, failed source stepping or
   a transient operating point (``yarnel.sim.check_log``, and
   ``benches/check_op.py`` as the post script of the plain decks), and every AC
   run prints the common mode of BP and LP against VCM and fails beyond 40 mV.
   The AC runs read that common mode through a B-source that multiplies the DC
   error by a probe of 0 V at DC and 1 V in AC.

Slow operating point with the loop breaks
   With 1 ohm in series with each loop break, the macro's operating point took
   24 s at tt, three times as long as without the breaks. With 1 mohm it takes
   5 s and still converges, so the breaks carry 1 mohm.

Accumulators across ngspice plots
   A ``let`` inside a control loop made a new vector in the plot of the latest
   analysis, so the worst phase margin and the loop counters fell back to their
   first values after each analysis. Accumulators are now ``set`` variables, or
   vectors made before the first analysis and written by index.

Held core and macro in one netlist
   The first steps deck held a second core at VCM in the same netlist as the
   macro. Every operating point then solved both circuits and took 45 s, and
   with either one powered down it still needed gmin stepping for the other at
   every analysis. The steps and DAC benches now run the unit block and the
   macro as two decks.

DC sweeps of the bias block
   A DC sweep of the codes of the bias block needed gmin stepping at every
   point, even where nothing changed between points, so a sweep of 320 points
   took longer than a fresh operating point at each code. Replacing the f0
   servo amplifier with an ideal one, or either of its two stages alone,
   restores the continuation, and so do some widths of its input pair, so the
   failure lies in the two-stage amplifier's high-impedance output. The benches
   set the codes with alter and solve each code from the start instead.

Law of the damping unit at high Q
   The Q of every Q code is the macro's Q at the reset Q code with the change of
   the damping unit's current from the unit block. At Q code 0 (Q near 15.5)
   that law reads 2% above the macro, because the law leaves out the difference
   of the BP and LP node capacitances and the excess phase of GQ. The steps bench
   therefore checks the law's step at Q code 0, where the Q steps are largest,
   against the macro's own step there (4.44% against 4.26% at tt), and fails
   beyond 0.25 points.

Unit drawn with split devices
   Common-centroid patterns of the unit needed M1, M5 and the CMFB pairs in two
   pieces. M5 split as two W=0.6 L=8 devices in parallel raised the phase lead at
   2 MHz from 0.5 to 1.9 degrees, because it quadruples the gate area on the
   source node. M5 is two W=0.6 L=2 devices in series instead. The W=1 input
   pieces lowered A_vo from 140 to 115.

First pin order of the unit
   The first unit placed INP beside OUTP and OUTN beside SENP on its pin strips,
   which coupled 2.85 fF from input to output on one half only. The pins were
   reordered so that each sense pin sits beside its own output.

Unit layout rule faults
   The first drawings of the unit failed on a floating cascode gate (the VSS
   local interconnect started right of its tab), metal1 spacing between a riser
   and a load gate tab, metal1 slivers on dummy gate ties, n-well enclosure of the
   n-tap at the cell edge, n-diffusion more than 15 um from a p-tap (LU.2), tap
   contacts 0.115 um from the supply straps, and tail dummy ties too close to the
   row below. Each was moved or extended in the script until Magic's full rules
   and the kit's KLayout deck found nothing.

Cell names written by Magic
   ``save build/layout/NAME`` renamed the cell after its path, so the GDS held no
   cell ``yarnel_ota``. The scripts write the GDS before saving, and the core
   names its MIM cell with ``cellname filepath`` and writes with ``writeall force``.

Node capacitance of the drawn core
   The first drawn core carried 716 fF on each BP side and 581 to 622 fF on each
   LP side beyond its MIM units (core_cap bench, extracted, tt), against a budget
   of 300 fF, and LPP held 41 fF more than LPN. The schematic gives 289 fF (BP)
   and 248 fF (LP), but the drawn devices read more. The extraction of the drawn
   core with its wiring capacitors removed, from the review of the signed-off
   macro, gives 302.2 and 304.3 fF on the BP sides and 259.5 fF on LP, so the
   devices alone miss 300 fF. The MIM cell adds 5.3 fF of its own per unit, and
   with every change found the floor of this unit is about 350 fF. Three
   attempts brought the wiring down:

   1. The pin strips of the unit moved from met2 at 0.3 um spacing to met4,
      spread with each sense strip beside its own output, and the core's met3
      buses moved to a channel above the units: 588 and 493 fF.
   2. Each pin cut to its via stack, and each trunk drawn only from the lowest
      pin up to its bus: 575 and 484 fF.
   3. The bias pins and buses moved away from the outputs, VCM between the two
      BP buses and VG5 between the two LP buses: 569 and 478 fF.

   The wiring left is 262 to 264 fF on each BP side and 218 fF on each LP side,
   the unit's own metal1 runs and about 1 mm of column trunk for each side.
   Crossing the input, output and sense pairs of the second G1 and G2 columns
   balanced both nodes within 5 fF. The node_parasitic row of the core carries
   ``out_of_reach`` with these three attempts and stays open with its best
   figure.

   Later changes for the balance and the input coupling moved the figure
   little. Keeping INN 1 um from INP in the unit took 4 fF off BPP, 2 fF off
   BPN and 2.5 fF off LP. The VSS shields in the bus channel added 5 fF on BPN.
   The last run of ``signoff run signoff/core.toml`` reads 564 to 573 fF on BP
   and 478 to 479 fF on LP over tt, slow and fast.

OUTP strap of the unit on metal3
   The OUTP strap across the PMOS loads is 18 um of metal1 under the VDD
   risers, against a short OUTN lead. Moving it to metal3, with a via stack at
   each end, raised every node side by 5.5 to 6.7 fF and left bp_difference at
   -7.6 fF (core_cap bench, extracted, tt), because the metal3 strap passes
   under every metal4 trunk of the column. The strap stays on metal1. Drawing
   the loads in two rows with one shared contact for each output would shorten
   it, and is left for the tightened floorplan of the core.

Capacitor array of the core
   A 4 x 4 array with nested trunks at 1 um pitch coupled BPP to LPN by 16 fF
   and needed trunks up to 100 um long. A 2 x 8 array with trunks at least 2 um
   apart replaced it. Magic also counted met4 over met3 across the whole MIM top
   contact, about 40 fF a unit, so the top contact is a 0.32 um strip.

Node capacitance bench
   Driving one side of a node at a time read about -460 fF on the schematic,
   because a one-sided drive is half common mode and every CMFB sensing the node
   answers it. The bench drives each node differentially. Holding the nodes with
   sources on the replica's VCM pulled the units' output currents into the
   replica (VCM 0.76 V), so the sources hang on a buffered copy, and VCM is held
   at AC ground so that uneven coupling into it cannot move the held nodes.


Start-up record at slow
   The first run of the full sign-off at slow (-40 C, 1.62 V) found the bias
   block's supply current ringing from one time point to the next, 0.3% through
   the record and over 1% at its last point, so the start-up bench judged it
   unsettled. The ringing is the trapezoidal rule's and never decays. The
   start-up deck integrates with Gear's method, which does not ring: 11.2 us at
   slow (startup bench, extracted core). The stability deck keeps the
   trapezoidal rule, whose lack of damping it needs.

Memory of the code sweeps
   The unit block deck of the steps bench ran 160 AC analyses in one ngspice
   process and kept every plot, 5.5 GB by the end; with other runs beside it
   the kernel killed it. Each analysis now prints its figures and destroys its
   plots.

Law of f0 against the unit's transconductance
   The steps and DAC benches took each code's f0 as the macro's f0 at the reset
   code scaled by the unit's transconductance g, and the steps bench checked
   that law against the macro at codes 0 and 63 within 1%. With the core
   extracted the check failed at slow (-40 C, 1.62 V): the law read 1.19% high
   at code 0 and 0.56% low at code 63. The macro's f0 at ten codes (steps
   bench deck, slow) follows g ** 1.036 below the reset code and g ** 1.019
   above it, while g itself is flat within 0.01% from 1 to 2 MHz, so the cause
   lies in the macro beyond the unit's transconductance; the bias-dependent
   node capacitance and the units' losses were not separated. A law
   proportional to g gave the step at code 0 as 1.39% where the macro steps
   1.45%. Both benches now take the exponent of each half of the DAC from the
   macro's f0 at codes 0, reset and 63 (yarnel/measure.py, f0_from_gm), and
   the steps bench checks the law at codes 14 and 46 within 0.2% (0.09% at
   worst in the ten-code run).

Model f0 against the transistors' at slow
   The first fit of the Verilog-A model took the unit's transconductance from
   the unit block with its inputs and outputs held at VCM. The model then read
   f0 0.8% high at the reset codes and 1.99% high at f0 code 0 at slow, and
   0.95% and 1.54% low at fast (model bench, extracted core). The filter's BP
   and LP nodes settle where the CMFB of their units balances, 4.8 mV above VCM
   at slow and 11.1 mV below it at fast, and the unit's gm moves by about 0.1%
   per millivolt of common mode (0.81% at the reset code and 1.5% at code 0 for
   11 mV at fast, unit block). The model bench now holds each node's two sides
   of the extracted core together, lets their common mode settle under the
   units' own CMFB, and runs the unit block at that common mode. The error fell
   to 0.33% at worst. The same shift, which grows towards code 0, explains the
   f0 law's exponent of 1.036 in the note above.

Excess phase of the unit as a lag
   The model first gave the unit's excess phase as a first-order lag, but the
   unit block reads a lead at 2 MHz (0.34 degrees at tt, 0.50 degrees at f0
   code 0), because the source capacitance of M1 bypasses the degeneration of
   M5. A lag with a negative time constant is unstable in a transient, so the
   model now gives each unit a zero, gm (1 - s tau), with tau negative for a
   lead and scaled inversely with the unit's gm.

Folding cubic in the model
   With the third-order term as x + k3 x^3 and k3 negative, an operating point
   taken after an AC run settled with BP at +0.71 V and LP at -0.70 V, because
   the folding cubic gives the loop extra equilibria. Every cubic is now held
   flat beyond its fold at 1/sqrt(-3 k3), far above the 0.12 V that BP swings
   at 200 mV peak-to-peak out.

Sweep of the unit blocks
   A DC sweep of the unit block needed gmin stepping at every point (41 points,
   67 s at tt), because Newton's method did not converge on the bias block from
   the previous point. The model bench sweeps the blocks with a slow transient
   ramp instead (100 us, 400 steps), which carries the bias block from point to
   point, and the whole block deck takes about 20 s.

Model transient behind the tester
   With reltol of 1e-5 or tighter, a transient of the model stopped with
   "timestep too small" behind the tester source or the transducer, even at
   rest, because the input unit's delay was a time derivative of the input
   pins, which OpenVAF carries on an implicit node that fails ngspice's step
   check. The input unit's delay only turns the phase of the drive, so it is
   left out of the model, and the other units take theirs on the filter's own
   nodes.

Q DAC dummies on IQ and floating
   The first Q DAC layout did not match its netlist. Two rows of the unit array
   share one gate pad strip, so the dummies of the bottom row and the corner
   dummies of the top unit row had their gates on IQ, and the top dummy row,
   which has no partner row, had its gates left floating. A dummy counts as one
   only with gate, source and drain on one net. Each pad strip is now tied
   column by column to IQ or, where it holds dummies alone, to VDD at the edges,
   and the slots where a dummy would share a pad with a unit are left empty.

Q DAC bench read vectors from a destroyed plot
   The Q DAC cell bench first computed the code ratio from vectors of earlier
   operating points, which ngspice had moved to other plots, so the ratio was
   void. The bench now carries each current into the ratio as a shell variable.

Q DAC replica quad spacing
   The first cross-quad of the servo replicas failed metal1 spacing in both DRC
   decks, because each gate pad took its via above the middle contact of its
   device, 0.12 um from that contact's metal1. The vias now sit over a gate
   centre. Magic's own check in the script also found the contact rows of the
   substrate ring 0.12 um apart at its corners, so the rows now stop 0.35 um
   short of each corner.

Top plate of the bias block's MIM capacitor
   LVS on the GDS found the top plate of CG5 on a net of its own, while an
   extraction of the Magic cell had it on VG5. The first metal4 strap ran to the
   generator's metal4 strip along the right edge, which is the bottom plate, and
   the via3 that then joined the strap to VG5 was drawn 0.2 um square, so Magic
   wrote no cut for it in the GDS. The strap now leaves the top plate over its
   upper edge, and every via3 is drawn with its 0.06 um border.

Dummy rows of the f0 DAC in LVS
   LVS counted one pfet too many on PD, because the dummy rows of the DAC array
   share the units' overlapped gate poly. Their contacts are on VDD but their
   gates on PD, so they are not shorted devices and stay in the extraction. The
   schematic now holds them (MUDUMMY, 48 devices).

Taps of the f0 DAC array
   Magic's LU.3 rule found 551 points of pdiff more than 15 um from an n-tap,
   because the 41 rows of the array (47 um) had a tap along the top only. The
   array is now split at its centre into two halves of 21 and 22 rows, each with
   a dummy row at both ends, and n-taps run below, between and above the halves.

Bus spacing in the bias block's channels
   Two buses of different nets on one channel track came 0.1 um apart once the
   buses were widened to 0.4 um to cover their via pads, which had left notches.
   Two buses on one track now keep the bus width plus 0.2 um between their
   ends, which the layout script checks before it draws.

Bus pitch in the bias block's channels
   With the channel tracks at 0.5 um pitch and the buses 0.3 um wide, Magic and
   KLayout found a metal2 gap of 0.065 um between a via1 pad and a via2 pad of
   one net on one track, because both pads are wider than the bus. The buses
   stay 0.4 um wide, which covers the pads, and the pitch is 0.55 um.

Tap strips of the mixed logic row
   Once the logic row was split into alternating n and p tap segments, Magic
   (24 points) and KLayout (6) found local interconnect enclosing a tap contact
   by less than 0.08 um at the ends of the short segments, because the li strip
   stopped 0.05 um inside the diffusion. The li now covers the whole tap strip.

Shared tracks in the bias block's tables
   When MSUF moved to the right end of the logic row, its VSS gate bus reached
   the OB bus on the same track of the gate channel. The layout script's own
   check stopped the run before anything was written, and OB moved to the
   track of VCM.

Area of the bias block
   The first drawn bias block was 256.36 x 136.55 um (35 026 um2) against its
   budget of 23 000 um2. Its channels held 67 metal2 tracks, many of them for
   the six bit buffers, which sat far from their switches, and for the eight
   DAC drain nets, which ran the full width below the array. The switches had a
   row of their own, and the servo pair's quarters (W 7.5) set the height of
   two rows. The bits now sit in alternating p and n segments at the right end
   of the logic row, which took over the switch row. The drain nets run on
   metal2 between the lower rows of the array and drop beside their switches,
   the quarters are eight fingers of 3.75 um, several trunks moved so that
   nets share tracks, and the rows sit closer to their channels. The block is
   now 255.51 x 89.79 um, 22 956 um2 in its sign-off run, with 29 tracks. The
   DAC array with its taps is 256 x 52 um on its own. Folded into four units a
   row, it would be about 174 um wide and 81 um tall, and the core mirror row
   (199 um) could not sit beside it, so the array keeps three column devices.

CG5 plate drop beside the NB trunk
   Once VSS and NB took neighbouring tracks of the logic row's contact channel,
   the metal3 drop from the bottom plate of CG5 to VSS ended 0.14 um above the
   top of the NB trunk (Magic 12 points, KLayout 1). The drop now leaves the
   plate 1.6 um from its left edge, 1.1 um beside the trunk.

Margins of the bias block's rows
   Three margins were taken too far while the block was made smaller. With the
   DAC array 1.1 um above the gate channel of the logic row, the tap below the
   array came within 0.14 um of the vias on the channel's top track (Magic 40
   points, KLayout 10). With 0.1 um above the gate pads of a row, the first
   track's vias met the pads (168 and 24). With the tap rows of the array 0.6 um
   from its outer rows, the taps ran into the overlapped gate poly (several
   thousand points). The array now starts 1.15 um above the channel, the rows
   keep 0.2 um above their pads and each tap row of the array stays 0.85 um
   above the row below it.
Restart of the boost on f0 code edges
   A boost that runs only at power-up leaves each f0 code step to the two
   36 kohm resistors. VCMI moves by about 15 mV (16.1 mV from code 28 to 63 at
   tt), and the pins follow with a time constant of 0.36 ms, so they need about
   0.6 ms to come within 3 mV (code_wait, 611 us at tt). A restart of the timer
   from each edge of the f0 code pins was tried, with two small MIM capacitors
   per pin that kick a node from VSS or VDD into a detector on the timer node.
   With kicked nodes returned by transistors biased from VCM and PV it brought
   the wait down to 9.2 us at tt, but the start-up and pins_settle benches then
   stopped at slow with "timestep too small" at their first time point. With
   res_high_po returns of 500 squares (about 0.2 Mohm) the kick died within the
   0.1 us edge of the tester's code pins and never reached the detectors. The
   restart was removed, and the trim procedure waits code_wait after a change of
   the f0 code instead.

VCMI slow to fall
   The flipped follower sources tens of microamperes through MFS but sinks only
   the fixed 2 I_h of its replica sink, so a VCMI that must fall pulls the 20 nF
   of the tester fixture down by only about 15 mV in 50 us. A sink of a few tens
   of microamperes (MXS) is switched onto VCMI while the boost runs. MXS was
   removed again when the switch drivers were slowed (next notes), because the
   switches then open gently enough for MFS and the replica sink alone.

VCMI high at the fast corner
   With MFS a low-threshold PMOS of 20/0.35, VCMI sat 41 mV above VCM at ff,
   85 C. The short device needs almost no gate drive for its share of I_h, so FX
   rose to within 40 mV of VDD and MPV3 left saturation. MF then carried less
   than I_h and its V_GS fell. MFS is now 160/1, which keeps FX about 0.25 V
   below VDD at fast and still sources enough current at slow, where MFS of 40/1
   had needed about 35 us to charge the pins.

Cascode without a start-up path
   The cascode MCC, which holds the drain of the current replica at the unit's
   own drain voltage, takes its gate from VF, and VF is fed from the same
   replica. From a supply ramp the loop stayed at zero current and VCMI crept to
   0.17 V in 400 us (tt). A long PMOS diode from VDD to VF (MSU) lifts VF while
   the loop is off and is cut off once VF is up. An NMOS diode from VDD in the
   same place stopped the slow-corner transient with "timestep too small" at
   its first time point.

Pins charged above VCMI at power-up
   The pins rose to 0.97 V in the first 6 us after a 1 us ramp (tt, tester
   fixture) and then fell at about 2 mV/us, so they needed 62 us to come within
   1%. While the mirror is still dead, MF is off and FX sits low, so MFS is fully
   on and charges the pins towards VDD. A long PMOS (MFH) now holds FX at VDD
   until VF is up.

Boost ending before the pins at slow
   At ss and -40 C both pin switches carry little current near 0.85 V, the
   NMOS because of its body effect and the PMOS because of its threshold, and
   the timer ended at about 70 us with the pins still 5 mV below VCMI. The
   timer capacitor was doubled, so that the boost lasts about twice as long as
   the pins need at every corner.

Long devices without a model at ss
   The block testbench found no operating point at slow, and no transient
   either. ngspice stopped with "Pclm is not positive" for the kit's
   nfet_01v8 and pfet_01v8 of 0.42 um by 20 um at ss, which left MSU, MFH,
   MTL, MBN, MBP, MDN and MDP with no valid model. A deck of one such device
   stops the same way, while devices of 0.5 um by 20 um and of 0.42 um by
   8 um simulate at every corner. The long devices are now 0.5 um wide, and
   pins_settle was rerun at every corner.

Pin switches with their gate contacts in the tap
   The first layout drew each pin switch as one device of two 0.15 um gates.
   For gates that short, the generator puts every second gate contact below
   the device, where it fell on the tap strip of the row (li, licon and poly
   errors in Magic and KLayout, and INP shorted to INN and VCMI in LVS). Each
   switch is now two devices of one gate with their contacts on top.

Port trunk under the metal3 minimum area
   The INN trunk ran only from the lower edge to the lowest bus, and was
   below the 0.24 um² minimum area of metal3 (m3.6). Every port trunk now
   runs at least 1 um up from the lower edge.

DRC inside the layout script
   Magic crashed (segmentation fault) when the layout script ran its DRC after
   it had flattened the cell and deleted the drawing cell. The script no longer
   checks its own DRC, and the sign-off run checks the written GDS in Magic and
   KLayout.

Block testbench on an ideal servo and the trapezoidal rule
   The first block testbench started from an operating point, which ngspice
   could not find at slow for the timer latch, so it starts from a supply ramp.
   In that transient the charge kicked into the VCM and VG5 gates at the end
   of the boost made the ideal replica servo ring, and VCM left its value by
   30 mV. VCM and VG5 now reach the block through ideal buffers. With the
   trapezoidal rule and a 1 us step VCMI then rang by 0.3 to 2 V peak to peak
   after the boost (tt, schematic and extracted, with and without the tester's
   10 nF).
   The same runs under Gear integration hold VCMI within 0.1 mV, so the
   testbench runs under Gear, as the pins testbench does.

A measure named after a node
   The block testbench named a measure vcmi, which made every later v(vcmi)
   in the control block refer to that scalar. The later measures of VCMI then
   found nothing. Measures now carry names that no node has.

Bias current moving at the end of the boost
   With the timer's inverters, latch and switch drivers on VDD, the start-up
   row read 116.9 us at tt and 148.3 us at slow (extracted input pin bias,
   start-up records of 501 us). The bias block's supply current, which
   includes this block, left its final value by more than 1% when the boost
   ended at 100 to 300 us, through the crossing current of the long first
   inverter and the drivers. MTS now feeds all of them from about 90 nA, and
   the same records read 11.5 us at tt and 17.3 us at slow on the schematic.

VCMI below VCM at slow
   VCMI settles 11.2 mV below VCM at slow (start-up records), above the
   project's 10 mV. At ss, -40 C and 1.62 V MPV2 has 0.14 V of V_SD, against
   0.69 V on its diode MPV1, and carries 4% less current, so the diode
   replica and VCMI sit low. In a block testbench at slow (VCMI - VCM -15.9 mV)
   a longer mirror (L 16 um) read -16.2 mV, a wider mirror (W 192 um)
   -16.7 mV and wider followers (W 128 um) -13.8 mV. The row stays pending,
   and a follower of lower threshold, which raises the V_SD of MPV2, is the
   next step.

Operating points of the DAC benches
   With every block extracted, one mismatch sample of the f0 DAC bench at slow
   took 113 s, most of it in operating points: dynamic gmin stepping by the
   project's factor of 100 gave up on one of the three macro points and fell
   back to true gmin stepping, and each of the 24 unit-block points needed
   gmin stepping. With a factor of 10 in those two decks the sample took 72 s
   and printed the same figures.


Start-up record stalled at fast
   With the bias block extracted, the start-up deck's 1 ms supply ramp at fast
   had not finished after signoff's 30 minutes. Near zero supply ngspice took
   time steps of about 0.25 ns with 37 iterations each: the first 200 ns
   needed 803 steps and 30429 iterations, against 12 steps and 40 iterations
   with the bias block from its schematic and 32 steps with the extracted
   bias block stripped of its wiring capacitance. The deck now puts 0.1 fF
   from every node to ground (``.options cshunt``), with which the first
   200 ns take 12 steps, the whole record at fast ran in about 5 minutes,
   and the tt figures moved by 0.1 us at most.

Ring-down too short at slow
   With every block extracted the filter rings at 1.49 MHz at slow, Q code 0,
   and the stability deck's record of 12 us held only eleven periods after
   4 us, so the measure of the thirteenth crossing found nothing and
   loop_stability had no value at slow. The record now runs to 14 us, where
   twelve periods fit down to the deck's own floor of 1.4 MHz.

Start-up at cold_high moved by the end of the boost
   At the crossing of ss, -40 C and 1.98 V (``make crossings``, every leaf
   block extracted) the start-up record read 153.8 us against 20 us. The
   supply current of the bias block, which includes the input pin bias, rises
   by up to 0.8% in the 30 us before the boost ends at 156.3 us and crosses
   1% at its end, while the timer's inverter pulls RS from 1.98 V to 1.30 V
   and MTS, whose gate is the VCMI mirror's PV, leaves triode. Not fixed: the
   crossing is outside the sign-off's corners, and the item is on the pending
   list.
