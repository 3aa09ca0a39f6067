Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked concrete cases by hand, with no
simulator. Each finding below holds for the plan as first written; the fix is
in the design, and the last column names the bench, row or run that covers it.
Rows, benches and runs listed as pending in ``signoff/pending`` do not cover
their finding yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The compensator's diode-connect switch and the integrator's dump switch
       changed on one edge (cycle 40). With dmp closing 0.3 ns before cmp
       opens, the 1 pF hold is pulled toward 0.8 V through about 25 kohm:
       2.4 mV, about 95 nA of residual at tt and 5 uA, 276 nA for 1 ns at
       ss_cold.
     - serious
     - cmp ends at cycle 38, cycle 39 is idle on d, dmp resumes at 40.
       Switches of different blocks on one node never change on one edge.
     - residual row at every corner; the sequencer bench checks the idle
       cycles
   * - 2
     - The injector's legs were dumped to a node far from pd. Each leg node
       then swings by Vpd - Vdump at every phase change: 6.4% low at code 8
       at tt with 10 fF, up to 15% at ff_hot.
     - fatal
     - Cascoded legs, steered between pd and vpdr, a PMOS diode at the
       booster's current density that tracks pd within 0.3 V.
     - test_mode bench (test_gain, 10 mismatch samples); the ff_hot crossing
       run (pending)
   * - 3
     - The hold node was precharged off in every reset, so M1 carried
       Iamb + Ib1 = 10 uA through reset, where a booster with 60 degrees at
       4 uA has 42 to 49 degrees.
     - serious
     - Precharge only while the sequencer is held in reset. The booster keeps
       60 degrees from M1 = 4 to 10 uA. vrst carries no DC load and d dumps to
       a separate vdump.
     - booster_loop at M1 = 4 and 10 uA; ambient bench
   * - 4
     - No locked corner pairs avdd 3.6 V with dvdd 1.08 V. At sf, -20 C the hv
       latch PMOS is about 1.6 times stronger against the near-threshold
       pull-downs, so a shifter with 1.5 times margin does not flip.
     - serious
     - Pull-downs of the level shifter carry three times the latch PMOS
       current at sf, -20 C, 3.6 V and 1.08 V (twice was the target).
     - level_shifter run at that crossing, recorded in the notes; frame bench
       at the sf and fs crossings (pending)
   * - 5
     - The OTA was sized in its transfer configuration. Reset (beta 1, about
       1.25 pF) is about 1.66 times harder, so 60 degrees in transfer is
       about 50 in reset.
     - serious
     - The reset configuration is the OTA's design point.
     - ota_loops in reset and transfer, worst kept
   * - 6
     - A CMFB refresh edge could fall 12.5 ns before the output window and
       leave 0.5 to 1.8% of the output in it.
     - serious
     - cf1 and cf2 stay low from cycle 184. cf2 is the phase that touches the
       outputs.
     - frame and gain benches; the sequencer bench checks the quiet window
   * - 7
     - A 5 fF charge-sharing budget at d could not be built (9.5 to 12 fF,
       2.1 to 2.7% over 16 phase changes).
     - serious
     - A PMOS cascode M2 keeps M1's drain and its wiring still. The switched
       node holds only M2's drain, the Icg sink, three minimum TGs and the
       memory switch, at most 6 fF.
     - gain bench; Cd estimated from the schematic now, from the extracted
       core later (pending)
   * - 8
     - A 15 uA booster cannot give 60 degrees to both the booster loop and the
       sampling loop.
     - serious
     - Booster at about 35 uA with pd as the dominant pole.
     - booster_loop and sampling_loop at every corner
   * - 9
     - The output swing was stated as 0.25 V per side. A 1.0 V differential
       full scale moves each output 0.5 V, 0.56 V with Cf at cap bcs.
     - minor
     - Operating points corrected. The OTA's gain and linearity are held over
       that swing.
     - linearity bench; ota_loops at both output extremes
   * - 10
     - The CI time was optimistic: about 100 frames at 1 to 3 core-minutes
       take 15 to 45 minutes on 8 cores.
     - minor
     - One frame's CPU time and the CI wall time are recorded in the README.
       Frames share a bench's transient. No row or corner is dropped.
     - the README's figures
   * - 11
     - phb ended and xfr began on one edge, both on the capacitors, which
       would join the OTA's virtual ground to d during the overlap.
     - serious
     - xfr starts at cycle 177.
     - sequencer bench; frame bench

Review of the valid change
--------------------------

valid was first asserted in cycles 188 to 191 and fell with xfr, when the OTA
returns to reset, so a sampler holding on its falling edge held a value that
depended on its own delay. valid is now asserted in cycles 188 to 190. The
changed plan was reviewed in the same way, and the review also found one case
in the unchanged frame.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With valid ending at cycle 191, the last 50 ns of transfer
       (11.950 to 12.000 us) lie after the sampler has held. The figure and
       the user's sample are taken at different times, and the claim that
       the output stays still through cycle 191 is never checked.
     - serious
     - vout is the mean over the 50 ns before valid falls (the end of cycle
       190). The mean over the last 50 ns of cycle 191 is measured too, and
       the frame measurement rejects a frame whose output moves more than
       1 mV between the two (figure still_mv).
     - every frame bench through bollard_null/post.py; tests of the
       measurement
   * - 13
     - rst_n falling during the valid pulse clears valid and xfr at once, so
       a sampler sees an ordinary falling edge of valid while the output
       collapses.
     - minor
     - The interface states that a valid pulse ended by rst_n, or shorter than
       three cycles, carries no result.
     - README interface table; the sequencer bench's mid-frame reset
   * - 14
     - dmp (integrator) opened and cmp (compensator) closed on the edge that
       opens cycle 16, both on d, against the rule of an idle cycle between
       switches of different blocks.
     - minor
     - cmp runs in cycles 17 to 38, and cycle 16 is idle on d. The compensate
       window is 1.375 us.
     - sequencer bench (idle cycles 16 and 39); ambient bench

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The 3% gain limit holds for the extracted core, but the configuration
       of kind models judges schematics. A layout that brings d from 6 to
       9 fF costs about 0.67% more (8.9 Cd/C), which a schematic gain row
       cannot see.
     - serious
     - Both core cells are drawn and have layout keys in the channel's
       configuration, so gain and gain_typical run with the extracted core in
       the channel and the other blocks as schematics. The core's own
       configuration of kind analog holds drc, lvs, pex, residual and
       pm_booster.
     - gain and gain_typical rows in the sign-off run; the core's run

Review of the channel's first sign-off
--------------------------------------

The schematic channel that met every transistor row was reviewed before the
core was drawn. Each case was run, not estimated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The dynamic range read 45.8 to 48.2 dB against the stretch row's
       54 dB. The Ib1 and Icg mirror gate lines and their feeds gave 4.1 mV of
       the 4.5 mV of output noise at tt.
     - minor (stretch row)
     - Three attempts, recorded in the notes: gate-line low-pass filters
       shorted on pre, the memory at L = 8 um and the Ib1 mirror at
       L = 3 um. The Icg filter was taken out again once drawn, and the row
       stays unmet with its best figure.
     - noise bench at every corner, extracted core
   * - 17
     - At ss_cold the noise bench reached its operating point only through
       ngspice's transient fallback, in a state with 200 nA of dc current
       into the caps and a 1.93 V output common mode.
     - serious
     - The integrating copy holds the hold node through the closed
       diode-connect switch from d at the sampled voltage, and no device of
       the bench is taken out of the sum. Every corner now converges by gmin
       stepping, and the run log prints the dc current and common mode.
     - noise bench at every corner
   * - 18
     - booster_loop and sampling_loop kept fcross and phcross across cases,
       so a failed measure repeated the previous case's margin.
     - minor
     - Both are reset to a zero margin before each case.
     - booster_loop, sampling_loop
   * - 19
     - The residual bench integrated only the first two periods, while the
       held value droops through the window.
     - minor
     - The row takes the worse of the first and last two periods of the
       eight, from the cap voltages.
     - residual row at every corner
   * - 20
     - CI took 34 min 55 s against its 30-minute aim, before any extraction.
     - minor
     - The core's run goes beside the channel's. No row, corner or sample
       is dropped.
     - CI wall time in the README

Review of the noise repair and the drawn core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Benches probed devices inside the drawn cells (@r, @n and @c of the
       caps, M1 and the memory), which are renumbered in an extracted netlist.
     - fatal
     - Benches read ports and labelled nets only. The residual comes from
       the voltages of capa and capb with the caps calibrated in the same run
       by a known charge, the booster's operating points are set by its
       physical states (memory precharged off, d on vdump, light of -1 and
       5 uA), and the noise bench finds the integration cap from its
       admittance at 1 GHz. hold is labelled in the layout.
     - residual, booster_loop, sampling_loop, frontend and noise on the
       extracted core
   * - D2
     - The core's configuration of kind analog fails if it lists a cell
       with no layout.
     - fatal
     - It lists only the two drawn cells. Its decks include the bias block
       themselves.
     - the core's sign-off run
   * - D3
     - A gate-line filter must settle within the 5 us power-up hold.
     - serious
     - Each filter resistor is shorted by a switch on pre. 2 pF caps did not
       settle (first frame 465 mV against 490 mV), so the caps are 1 pF.
     - startup, frame and ambient at every corner
   * - D4
     - A fault patched into a drawn cell's schematic is no longer simulated.
     - serious
     - The hold slip is the layout fault, planted in the layout script and
       rebuilt by make gds. The circuit fault is a Cf slip in the amplifier,
       which stays schematic.
     - the faults check
   * - D5
     - CI grows with a second whole run and extraction.
     - minor
     - The core's run goes beside the channel's.
     - CI wall time in the README
   * - 21
     - Found on the extracted integrator: the filtered Icg line picked up
       5.5 fF from the pre and phb lines, and a coupled charge stays for the
       filter's 1.6 us. The tt frame read 557 mV.
     - fatal
     - The Icg filter was taken out of the integrator.
     - frame, gain and ambient on the extracted core
   * - 22
     - Found on the extracted integrator: 2.5 fF from ibn to vdump closed a
       second path around the booster, 35 degrees at tt.
     - serious
     - The ibn and vdump drops were separated, and the booster and its sink
       were widened (26 and 64 um).
     - booster_loop at every corner, extracted
   * - 23
     - Found on the extracted integrator: the pha enable lines coupled
       1.3 fF more into pd and boost than the phb lines, a charge of about
       4 fC at every phase change, which read as 20 mV of output offset at tt.
     - serious
     - boost and pd were moved to tracks among the quiet bias lines. About
       0.2 fF of imbalance remains on pd, ibn and vg2, which reads 8 mV at
       tt.
     - frame and gain on the extracted core
   * - 24
     - Found in the crossing runs: the loop benches took the margin as
       180 degrees plus the crossover phase, and cph can start a turn up, so
       a 15-degree margin printed as 375 degrees and the worst of both
       operating points hid it.
     - serious
     - booster_loop and sampling_loop bring the margin into -180 to 180
       degrees before taking the worst.
     - booster_loop and sampling_loop at every corner
   * - 25
     - Found in the crossing runs of the drawn core: 58.2 and 57.9 degrees
       of booster margin at ff and sf, -20 C, 3.6 V, at 10 uA through M1,
       where the schematic gives 72 degrees.
     - serious
     - The booster and its sink were widened by half at the same current
       density (39 and 96 um, 69 uA at tt), giving 65.9 degrees or more at
       every crossing and 70.0 degrees or more at tt, ss_cold and ff_hot.
     - booster_loop at every crossing and corner, extracted
   * - 26
     - Found in the crossing runs: the amplifier bench stopped at both sf
       crossings with its precharge sources driving the switches with no
       resistance.
     - minor
     - The precharge sources drive through 1 kohm.
     - amplifier bench at every crossing
   * - 27
     - Found in the sign-off after the booster change: the gain run at
       ff_hot with no ambient stopped on a too-small time step.
     - serious
     - The gain bench's step limit is 4 ns.
     - gain at every corner
   * - 28
     - At ss_cold the OTA loop bench's transfer cases converge only through
       ngspice's transient fallback, and its state is not the dc solution.
     - serious
     - Each case now checks its operating point against the dc constraints
       of the 1 TH inductors (cmc, capa and capb equal to cmdc, osa and osb
       within 1 mV) and solves again from a nodeset of the outputs shifted by
       0, -50, +50, -100 and +100 mV until they hold. A case with no valid
       operating point prints zero margin, so its row fails. At ss_cold one
       case (transfer at zero difference, cf1) needs the second guess; every
       other case at every corner holds at the first. The sign-off's note
       of a transient fallback in ota_loops is that rejected first solve.
     - ota_loops at every corner: op_error_mv and each case's
       op_attempts in the run log
