Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each case in the first three tables was computed
from the kit's device figures, and nothing was simulated for them. Each finding
holds for the plan as first written. The fix is in the design, and the last
column names the bench, row or run that covers it, or says that none has run
yet. Rows, benches and runs listed on the pending list do not cover their
finding yet.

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
     - test_mode bench (test_gain, 10 mismatch samples) in the CI run of
       commit 7212686; the injector bench at every crossing, ff_hot_low
       included, in the crossing record of commits aa4d997 and e441fc4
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
       at sf and fs, -20 C, 3.6 V and 1.08 V with the extracted core (503.05
       and 503.97 mV) in the crossing record of commits aa4d997 and e441fc4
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
     - gain rows on the extracted core in the CI run of commit 7212686; Cd of
       the extracted cells from the d_capacitance bench on commit 35c134b
       (6.08 to 6.24 fF over the corners)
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
     - the README's figures: 42 min 7 s of wall time in the CI run of commit
       7212686 and up to 45 min in later CI runs, so the 30-minute aim is not
       met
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
   * - 29
     - Test mode read 15% low at code 1 at tt, because the steering
       switches' gate charge on pd followed the phases.
     - serious
     - An antiphase replica of each code leg's steering pair.
     - test_gain at every code, mismatch record of commit 504813a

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
     - CI wall time in the README, 42 to 45 min after the core was drawn, so
       the aim is still not met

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
     - Layout faults are planted in the layout script and rebuilt by make gds.
       The switch drawn wide is the layout fault that is caught (258 nA of
       residual at tt). The hold capacitor drawn small moves the residual
       only to 49 nA at tt and 72 nA at ff_hot, so it stays a listed miss.
       The circuit fault is a Cf slip in the amplifier, which stays schematic.
     - the faults check in the CI run of commit 7212686
   * - D5
     - CI grows with a second whole run and extraction.
     - minor
     - The core's run goes beside the channel's.
     - CI wall time in the README, 42 to 45 min, so the aim is not met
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

Review of the drawn core and of the plan's revision
---------------------------------------------------

The landed channel with its drawn core was read as at a design review, with
two schematic runs at tt (a .noise of the front end, and the residual bench
with cap A and cap B printed apart) and the README's main command on a fresh
clone. The revised plan (the architecture, section Revision of the drawn core)
was then checked by arithmetic alone, in rows F1 to F5. E1 to E4, E9 to E13
and F1 to F3 are built on the redrawn core, E5 to E7 and E14 in the model
bench, and E8 and F4 with the ramp-rejecting window.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The drawn integrator's phases are not symmetric. With 5 uA of ambient
       and no beacon, cap A collects 27 to 32 fC more than cap B at every
       crossing (69.1 against 38.7 fC at tt with cap wcs), against -0.19 fC
       on the schematic. The residual row adds A and B and cannot see it.
       Steady-state frames with no beacon read about 16 mV at 0 and 5 uA at
       tt (13 mV at ss_cold, 19.4 mV at ff_hot), a fixed offset of the
       layout that hides a gain error in function_typical (501.3 mV where
       1.9655 mV/nA gives 491.4 mV).
     - serious
     - The d cluster drawn as an exact mirror, after the coupling is found by
       removing classes of extracted capacitance (plan).
     - offset bench (steady-state zero-signal output at 0, 2 and 5 uA) on
       the extracted core, 16.07 to 16.10 mV at tt before the fix (commit
       66a08b0) and 1.48 to 2.13 mV at tt, ss_cold and ff_hot after it
       (CI run of commit 14bfad2). Of those 2 mV, 0.8 mV came from 7.3 fF
       more wiring load on cap B than on cap A, and cap A's track now runs
       as far beside the shields as cap B's, which gives 0.78 to 1.19 mV
       (note on the integrator's cap balance, commit aee8d61; row
       zero_signal at the 2 mV budget); residual's A less B 0.05 to 1.19
       fC (row a_less_b). The redraw alone left 6.6 mV, from the reset
       line, which the residual bench cannot see (note on the reset line's
       coupling)
   * - E2
     - The Icg sink's gate line carries most of the noise: 91% of the front
       end's noise power at tt (3.28 pA/rtHz into the caps at 1 MHz against
       1.27 of shot noise). Dynamic range 47.7 to 49.9 dB.
     - serious
     - Quiet Icg line (plan).
     - noise at every corner: 47.7 to 49.9 dB before the fix (CI run of
       commit 7212686), 52.7 dB at tt and 51.2 dB at ff_hot on the schematic
       after it (commit b81885b); the stretch row stays unmet
   * - E3
     - The first frame after power-up is 4 to 8 mV off, because 4 fF from the
       pre shifter steps the filtered Ib1 line when its bypass opens. The
       ambient bench steps between frame 0 and frame 1, so its 4.3 to 7.1 mV
       is this error. In steady state the same step moves the output 0.08 mV
       at tt and 0.38 mV at ss_cold.
     - serious
     - Dummy and shield on each bypass, each line within 0.6 mV of its final
       value when pre falls (plan).
     - startup and ambient at every corner: 4.3 to 7.7 mV before the fix
       (CI run of commit 7212686). The dummies leave each line within 0.1 mV
       of its diode when pre falls, but the nref line was still 3 to 4 mV
       short (note on the first frame's bias tail), so three of the sinks
       on nref were cut to a sixteenth of the reference's gate. In the CI
       run of commit 14bfad2 startup reads 0.13 to 0.47 mV and the ambient
       shift 0.05 to 0.31 mV (0.37 mV over the ten mismatch samples)
   * - E4
     - The README's main command stopped on a fresh clone with "there is no
       file build/gds/ambient_compensator.gds", because frame, sim and
       signoff depended on the RTL alone.
     - serious
     - make frame, sim and signoff build the GDS of the drawn cells too.
     - ``make frame`` and ``make test`` on a fresh clone of commit 14bfad2
       with an empty HOME and nothing run before them: the frame at tt read
       494.13 mV, and 134 tests passed
   * - E5
     - The model is compared with the first frame after power-up, which
       carries the start-up error. At ff_hot the 0.02 mV agreement is a
       cancellation, with the model about 4.4 mV below the steady-state
       frame.
     - serious
     - Agreement against a steady-state frame, the second of two at 2 uA
       and 250 nA, with the first-frame gap printed apart.
     - model bench at tt, ss_cold and ff_hot, commit e9c8d84 (note on the
       Miller-capacitor fault for tt)
   * - E6
     - The amplifier fit's 2 mV guard cannot trip, because with the measured
       input difference it checks charge conservation. Transfers from a tanh
       OTA passed with 1e-12 mV while the model's own equation missed by up
       to 2.2 mV.
     - serious
     - The model's equation from the fitted parameters is held to the
       transfer by the project's row model_amplifier_fit (at most 2 mV), and
       conservation is checked apart inside the fit.
     - tests/test_model.py, a tanh OTA whose misfit exceeds 2 mV and an OTA
       of the model's form that fits; the Miller-capacitor fault misses by
       8.76 mV (note on the Miller-capacitor fault)
   * - E7
     - The model is never compared with frames it was not fitted on. The
       agreement point (2 uA, 250 nA) is one of the frontend fit's
       sub-frames.
     - serious
     - The model runs the gain and linearity decks' plans in its bench, and
       ``make model-gaps`` compares them with a finished sign-off's frames
       at every corner (linearity only at tt, where its row runs).
     - ``make model-gaps``, run by CI after the sign-off
   * - E8
     - ``amb <= test`` in reset survives every logic bench and the reset
       check, because every reset there has test low.
     - serious
     - Resets with test high and a non-zero code, expected legs and amb low
       in reset; make logic fails on failures. window, test and code are
       held from cycle 0 of each frame.
     - the Verilator logic bench and the Icarus sequencer bench, with resets
       under test high, code 13 and window high; the planted fault
       ambient_leg_in_reset (``amb <= test`` in reset) gives 44 failures and
       a non-zero exit from ``make logic``, in a scratch copy
   * - E9
     - The pending list carried the frame's stillness as a limitation of the
       sign-off command, although a row of the project's own can judge
       frame.still_mv.
     - serious
     - Row frame_still in signoff/bollard_null.toml, at most 1 mV at every
       corner; the pending row removed.
     - the frame bench at tt on a fresh clone of commit 0374b92, extracted
       core (still_mv 0.00015 mV, met); the other corners and a whole
       sign-off with the row not yet run
   * - E10
     - The README's results table named no run and marked extracted figures
       "on the schematic", and said that every channel row runs on the
       extracted cells, which ota_loops does not.
     - minor
     - make results names the run's commit and command and gives each row's
       source, from the same reading of the run's notes as the datasheet;
       the sentence corrected.
     - tests of the results generator; the README table from the CI run of
       commit 14bfad2
   * - E11
     - .ci/run checked that its tools exist, not their versions, so
       ngspice 44 or Icarus Verilog 12 would pass.
     - minor
     - .ci/run compares each preinstalled tool's version with the one on the
       project's machine and stops on a mismatch.
     - the version checks of .ci/run on this machine, and against a stand-in
       ngspice that reports version 44, and the whole CI runs of commits
       14bfad2 and 5a12662
   * - E12
     - Bias lines between blocks have no wire load, and block benches end the
       amplifier and injector bias lines on ideal sources.
     - minor
     - Wire estimates, and the real diodes that noise.sp has (plan).
     - residual, frontend, booster_loop, sampling_loop and d_capacitance at
       tt with the diodes (commit fadb3e6), and the bias lines' estimates in
       every channel run. The OTA's internal estimates went in once the loop
       testbench found its operating point from output pins released in a
       dc sweep (commits 1729fef, a7f59e9 and 2d10e4d); ota_loops then solved
       every case at tt, ss_cold, ff_hot and the ten crossings, one run each
       on the schematic (note on the OTA's internal wire loads), and `make
       crossings` on commit 7d7104c met every locked row at every crossing
   * - E13
     - No guard ring. The shifters share the vss rail and substrate with M1,
       M2, the sinks and the memory, and extraction is capacitance only.
     - minor
     - p+ rings with their own straps, the shifters on a separate strap
       (plan).
     - drc, lvs and pex of both cells (commit 682458e); the substrate still
       joins the straps, so no simulated figure shows them
   * - E14
     - The model bench fails from a checkout path with capitals. It writes
       the absolute path into its frame deck, ngspice lower-cases it, and
       d_cosim cannot open the sequencer, so the bench stops with "0 frames
       ended in the run".
     - serious
     - $ROOT and $PDK_ROOT left for ngspice to expand in the .include
       lines, and the sequencer copied beside the deck under a relative
       lower-case name, because d_cosim's path is neither expanded nor kept
       in case. A log line "Unable to open" now fails the run.
     - model bench at tt from a clone under /tmp/ModelCheck, commit
       e9c8d84
   * - F1
     - A 4 pF Icg gate cap cannot charge in the 5 us hold from a 1 uA diode
       (3 to 4 us for 3 to 4 pC). About 0.3 V short at release, settling with
       6.4 us, fails function and startup at every corner.
     - fatal
     - A 4 uA feed through a 1:1 mirror or a pre-gated source, each filtered
       line within 0.6 mV when pre falls, startup at ss_cold on the schematic
       before drawing, frontend in steady state (plan).
     - startup at ss_cold and ff_hot on the extracted core (commit 7d4bf8e);
       the gate line is fed with 4 uA and shorted by its bypass during the
       hold
   * - F2
     - 0.05 fF of net coupling a phase line onto the 4 pF gate moves Icg by
       about 1.2 nA during phase A alone, 5 fC or 2.5 mV, over the 2 fC
       budget.
     - serious
     - Net residue under 0.02 fF a line, checked by the extracted A less B
       with and without its couplings (plan).
     - residual on copies of the extracted tt run with and without each
       line's couplings: no pha or dmp net reaches the gate, phb's pair
       nets 0.008 fF (note on the redrawn integrator)
   * - F3
     - The noise budget misses 54 dB at ff_hot: the untouched 9% is 1.0 mV at
       tt and 1.2 mV at ff_hot, the 4 um sink about 0.7 to 0.8 mV and the
       resistor 0.15 to 0.3 mV, about 55 dB at tt and 53.8 dB at ff_hot.
     - serious
     - Expected figures restated, remaining terms itemised by device before
       drawing, the sink chosen against d's floor at ff_hot (plan).
     - noise at tt and ff_hot on the schematic, itemised by device (note on
       the Icg gate line): the ibn diode and its feed still reach the caps
       through the booster sink, so 52.7 and 51.2 dB
   * - F4
     - A quadrature sum of two phases of ripple includes the zero-signal
       output, so with 2 mV of offset the ramp window at 1 kHz (112 dB by
       arithmetic) would print 51 dB. 500 nA of ripple also takes d below the
       sink's headroom.
     - serious
     - Half-difference of antiphase frames, and two runs with the ripple's
       phases in quadrature; transistor frames at 10% of 2 uA and
       41.67 kHz.
     - the model bench's ripple plan at every corner (tests/test_ripple.py
       puts an offset and a beacon into synthetic frames, and neither
       reaches the figure); ``make ripple`` at tt (doc/ripple.md)
   * - F5
     - CI took 42 to 45 min against its 30-minute aim, and the plan adds
       ripple frames, per-cell configurations and extracted cells.
     - minor
     - Ripple transistor frames as a make target, per-cell rows from the
       shortest benches (plan).
     - CI wall time in the README: 48 min 23 s and 317 CPU-min in the CI
       run of commit 14bfad2, with the offset rows added and the settling
       frames of the gain and test-mode benches dropped; the aim is not met
