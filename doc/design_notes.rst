===================
BAOS design notes
===================

Each entry records a design failure met while the front end was built, with
its cause and its fix. Entries are grouped by block and kept in the order in
which they were met.

1. OTA
======

1.1 Operating point fell back to a transient one
   The DC solve of the gain bench failed at very tight tolerances and ngspice
   silently continued from a transient operating point, which gave
   inconsistent branch currents. The bench tolerances were loosened to
   reltol 1e-5, vntol 1e-9 and abstol 1e-14.

1.2 Common-mode feedback of the wrong sign
   Driving a first-stage current source from ``cmc`` gave positive feedback
   through the two inverting stages. ``cmc`` now drives an NMOS into a PMOS
   mirror that feeds the top current sources.

1.3 Output common-mode error of 51 to 95 mV
   In this CMFB the output error equals the needed ``cmc`` less ``vbref``,
   and a simple replica set ``vbref`` wrong. A half-stage replica built from
   identical fingers brings the DC error to 0.3 mV.

1.4 Width-scaled replica off by 7 to 22 %
   Narrow-width effects, magnified because the needed current is the small
   difference of 50 and 28 uA. Fixed with identical-width fingers.

1.5 Swing edge 0.207 V from the rails at slow
   The loads were mirrored from a dense PMOS reference. A separate
   low-density reference gives 0.194 V at slow in the ota_gain design bench,
   still short of 0.17 V (open).

1.6 Triode nulling resistor unstable at slow
   The triode NMOS rose in resistance when cold and gave a second crossover
   at 120 MHz with negative phase margin. Replaced by a res_high_po resistor
   of about 3.3 kohm.

1.7 Common-mode error of +20 mV in transient
   Charge injection of the CMFB switches onto ``cmc``. Minimum-size switches,
   a double-length ``cmc`` switch and half-size dummies clocked by CMA bring
   it to -2.4 mV in the ota_startup design bench at typical.

1.8 VCMI too slow to recover after the summing-node reset
   With 10 pF it was still 1.04 mV off after 10 ns. 20 pF of MIM gives
   0.13 mV at typical and 0.49 mV at slow in the ota_vcmi design bench.

1.9 Stage-1 offset under mismatch (open)
   The offset bench read a sigma of 9.24 mV over 16 samples at typical, and
   12 samples missed the test-mode row, the worst at 3.39 % FS. The
   ota_offset design bench puts a source in series with each gate of the
   core, closes a unity loop with an ideal common-mode servo and weighs each
   sensitivity by the kit's Pelgrom sigma. The core gives 5.58 mV at
   typical, of which the top sources give 61 %, the fold sinks 31 % and the
   input pair 8 %; thirty mismatch runs of the same deck give 5.48 mV, and
   the clocked CMFB with its own mismatch moves three seeds by less than
   1 uV. A 2 mV source at the pair's gates gives 2.82 mV of offset_mv and
   8.69 mV of test offset, so the two figures are 1.41 and 4.35 times the
   OTA offset: the pair's gate capacitance of about 0.5 pF a side on the
   summing node raises the test-mode factor well above the 2.3 of the
   architecture's estimate.
   Longer top sources load vcmp, the mirror pole of the common-mode loop:
   at 16/2 its margin fell to 9 degrees at slow_hot, and at 3/0.75 to 47.8
   degrees at fast with the sources at the edge of triode at slow. Longer
   fold sinks need longer IBIAS mirrors, which left 213 mV on the tail at
   slow against 215. The pair and the CMFB reference's input fingers now
   were tried at L = 1 um. The OTA offset falls to 4.69 mV and the two
   factors to 1.20 and 2.66. Over the first four samples the offset sigma fell from
   7.04 to 4.65 mV and the worst test offset from 3.10 to 1.45 % FS (signoff
   sim of the offset bench, typical, 4 samples); the phase margins rose at
   typical, fast and slow_hot, the tail at slow went from 216 to 306 mV, and
   the stage-1 common mode at slow from 10.15 to 9.03 mV (residue bench,
   one run). Over all 16 samples 8 still missed, the worst at 1.45 % FS,
   and the stage-2 floating Cf plate of the probe fell to 0.079 V at
   typical and +0.6, against the 0.1 V of row cf_plate_low (verification run
   of .ci/run on commit 3a8ae86), so the pair is back at L = 2 um until the
   plate's cause is known. This is the first attempt. The row misses by
   about three times even with the shorter pair, which sizing does not
   reach, and the next attempt is offset
   cancellation in test mode, either by autozeroing the stage-1 OTA in
   phase 1 on a storage capacitor of its own or by chopping the probe
   between frames.

   The pair is at L = 1 um again, with the degenerated fold sinks of 6.1
   and the higher VCMI of 1.10, which keeps the plate above its row. This
   is the second attempt: the offset bench reads a sigma of 5.05 mV and 8
   of 16 samples beyond the row, the worst at 1.23 % FS (signoff sim of
   the offset bench at typical, schematic, 16 samples), against 7.04 mV,
   12 of 16 and 2.99 % FS in the verification run of .ci/run on commit
   20a2c76. The row stays open, 2.5 times short at its
   worst sample, and offset cancellation remains the next attempt.

1.10 Floating Cf plate at 0.073 V with the shorter input pair
   With the pair at L = 1 um and the degenerated fold sinks of 6.1, the
   stage-2 Cf top plate in the probe fell to 0.073 V at typical, x = +0.6,
   against the 0.1 V of row cf_plate_low (0.112 V before), and to 0.102 V
   at fast in the start-up bench (signoff sim, one run each, schematic).
   The lowest point is not in the sampling phase, where the plate floats
   at about 0.23 V, but in the first 5 ns of stage 2's integrating phase,
   when CFT closes onto the summing node; the plate sits at 0.36 V for the
   rest of that phase. Both levels are the island's, which VCMI sets. The
   shorter pair needs less gate-source voltage, so the tail kept 315 mV at
   slow against 239 mV at L = 2 um (row tail_headroom, at least 215 mV).
   That room now goes to VCMI: xmvxa, the lower diode of its level stack,
   is 2 um wide where it was 4, which raises VCMI by 59 to 74 mV, to
   0.424 V at typical, 0.497 V at slow, 0.394 V at slow_hot and 0.363 V at
   fast (operating point of the core). The plate then reads 0.155 V at
   typical and 0.150 V at fast, x = +0.6, in the probe, and 0.159 V at
   fast in the start-up bench, with the tail at 258.9 mV at slow (signoff
   sim, one run each, schematic).

2. Switches and comparator
==========================

2.1 Bootstrap lost at low input
   Holding the cascode midpoint at A let the cascode conduct below
   VDD - Vt and short the boosted gate. The midpoint is held at VDDD while
   the switch is on.

2.2 Cascode overstress at turn-off
   The cascode saw 1.9 to 2.3 V because the gate was still at VDDD + A. The
   discharge is delayed so that the bottom plate falls first.

2.3 Bottom plate at -0.35 V at turn-on
   This put 2.07 V across the start-up device. The bottom plate is released
   only after a delayed copy of CTRL.

2.4 Bootstrap capacitor drained between cycles at slow
   A regular-Vt PMOS meant to turn off the lift device stayed off, and the
   capacitor drained into the cascode, so the next turn-on had 1.0 V of
   drive and took 3.7 ns. A one-cycle test passed and a three-cycle bench
   found it. The PMOS is LVT.

2.5 Comparator offset of -5.9 mV from the SR latch
   A NAND SR latch loaded the StrongARM outputs unequally, depending on its
   state. Isolation inverters and a NOR latch remove it.

2.6 Threshold capacitors still moving at the decision
   The trip point ran from 153 to 220 mV over the corners. Stronger threshold
   switches and a local CK delay fix it.

2.7 Comparator too slow at slow
   A regular-Vt input pair at VCM = 0.81 V took 2.1 ns. An LVT pair resolves
   5 mV in 1.38 ns at slow in the comparator_resolution design bench.

2.8 Lean bootstrapped switch: discharge through a cascode into CTRL
   The 11-device switch first put 2.27 V across the cascode at turn-off,
   since the bottom plate drops after CTRL. The gate now discharges into the
   bottom plate through one NMOS, and the cascode is gone.

2.9 Lean bootstrapped switch: turn-off of 1.1 to 2 ns at slow
   The device holding the lift gate fought its reset device. The hold device
   is long and the reset device 2 um wide.

2.10 Lean comparator: latch state loaded the StrongARM unevenly
   A NAND latch on the StrongARM nodes made the +Vref/4 comparator stick under
   a +-5 mV alternating input. A state-free set stage drives the output pair.

2.11 Lean comparator: threshold plate slower than the decision
   Without the stack-node resets the decision beat the plate and the slow
   threshold fell to 154 mV. A 1.68 um release NOR and 2.5 um plate NMOS fix
   it; the +Vref/4 decision at slow takes 1.76 to 2.08 ns in the
   comparator_resolution design bench (open against 2 ns).

3. Clock generator
==================

3.1 Transmission-gate pin order
   The flip-flop and latch first had drain, source, gate order on their
   transmission gates. Found by reading the netlist before the first run.

3.2 CK overlapping TRK
   With CK as the inverse of main phase 1, CK was still high 0.09 ns after
   TRK rose, since the early phase rises first. CK is now the NOR of the
   early and main phases.

3.3 Slow output edges at slow
   Edges reached 0.35 ns with small drivers. Drivers were enlarged, with a
   stronger one on the main phases and P1D.

3.4 Mode change inside phase 2
   TEST_ON changes while phase 2 is still high, which would clip phase-2
   outputs. Phase-2 gating reads latched copies of the mode that update only
   once phase 2 is low.

3.5 Lean clock generator: long-channel delay stages into big buffers
   Edges of 0.29 to 0.35 ns came from the slow ramp of the delay stages, and
   larger drivers did not help. A small inverter after each slow node and two
   or three stages of rising size bring the worst edge to 0.28 ns in the
   clkgen_tran design bench.

3.6 Lean clock generator: weak master keeper won at slow
   With l = 1 um the keeper held the master latch, and TEST_ON never rose at
   slow. The keeper is 4 um long.

4. Front end
============

4.1 OTA polarity in the stage
   The OTA's OUTP rises with its INP, so a stage wired with the P summing
   node on INP has positive feedback through Cf. The P summing node goes to
   the OTA's INN.

4.2 Transient capped at the print step
   ngspice held every step at the 0.1 ns print step of the ``.tran`` line,
   about 1,000 points a clock cycle. A maximum step of 10 ns lets the step
   follow the edges, about 220 points a cycle, and KLU cuts the factor time
   by four.

4.3 Probe transient over 30 minutes
   The first cut of the front end had about 1,850 MOSFETs, and every edge of
   every block sets a time point for all of them, so a 14.4 us test-mode run
   did not finish in 30 minutes at typical. The clock generator went from 654
   to 378 MOSFETs, the bootstrapped switch from 23 to 11 and the comparator
   from 67 to 39, the unused sub-ADC comparators are held in reset in test
   mode, and device bypass is on. A probe run then took 24 minutes at typical
   with five other runs on the eight cores (signoff sim of the probe bench at
   typical, schematic). A reltol of 2e-3 would halve it,
   but it moved U2 by 42 mV in 20 cycles, so it was not taken.

4.4 Residue scattered by +-1.5 mV
   With ngspice's default reltol of 1e-3 the residue error jumped from level
   to level by up to 1.5 mV, about the whole budget, in a noiseless
   simulation. The residue, supply and offset benches run at reltol 1e-4, and
   the residue error fell from 0.120 to 0.040 % FS at typical (signoff sim of
   the residue bench, schematic).
   At reltol 1e-4 most of what remains is in the input that the fit reads,
   not in the residue. With the output short of 5.5 the row read 0.060 %
   FS at typical and 0.059 at fast, against 0.018 and 0.047 before
   (schematic, one run each); the input read at 45 ns strays from the
   applied level by up to 0.47 and 0.53 mV, while a fit against the
   applied levels gives 0.0014 to 0.0022 % FS for the four runs. At
   reltol 1e-5 the read strays by 5 uV or less, and the design before the
   short and the one with the first-stage short alone both give 0.002 %
   FS at typical (residue deck run directly in ngspice, one run each, 3.6
   against 1.8 minutes). The bench keeps reltol 1e-4 and its measured
   input, so the row's margin is set by the simulator's step path.

4.5 Loop-gain operating point with the outputs near a rail
   With cmc held at its transient value, the operating point put the output
   common mode 0.58 V low, because the common-mode gain from cmc is several
   hundred. A DC-only servo through a 1 GH inductor now moves cmc until the
   output common mode sits at VCM; the operating point then lies within
   1.3 mV of the transient at typical (signoff sim of the stability bench,
   schematic), and the bench refuses a run where it does not lie
   within 10 mV.

4.6 Device bypass and the held operating point
   With bypass on, the operating point of the many held instances failed
   gmin stepping and settled on a false solution. Bypass is turned off for
   the operating point and the AC sweep of the stability bench.

4.7 Common-mode loop at 42 degrees
   The CMFB loop crossed over near 80 MHz with 42 degrees at typical, above
   the 35 MHz differential loop. A 200 fF MIM on cmc divides the sense
   capacitors down, and the margin is 65 degrees at typical (signoff sim of
   the stability bench, schematic).

4.8 Parameter measures after a control-block run
   ``.meas ... param`` lines evaluated to nothing when the deck ran its
   transient from a control block, so the current and offset figures were
   missing. Those decks measure in the control block.

4.9 Output common mode far above VCM at slow
   At the slow corner (ss, 1.62 V, -40 C) the stage-1 output common mode in
   the amplify phase settled 0.4 V above VCM near -FS, and the residue at the
   lowest levels was off by up to 42 mV. The cause was the CMFB, not the
   tail: its four signal switches were minimum LVT NMOS devices, which stop
   passing near 0.88 V at slow, so the refresh plate never reached the
   output level and the loop read VCM whatever the output did. Those
   switches are now transmission gates with an LVT PMOS half driven by local
   inverters on VDDA. The residue bench then read 0.006 % FS at slow (signoff
   sim of the residue bench, schematic, before the changes of 4.13 to 4.15).

4.10 CMFB settling slowed by its hold capacitor
   The 200 fF capacitor that fixed the common-mode phase margin (4.7) made the
   refresh capacitors share their charge with three times the capacitance, and
   the output common mode at slow was still 0.5 V off after 10 cycles. The
   refresh units are twice the sense units and the hold capacitor is 100 fF,
   which leaves 55 mV after 10 cycles and 2.6 mV after 15 at slow, in the
   OTA start-up bench, with 57 degrees of common-mode margin at typical.

4.11 Held operating point off again after a small change
   The servo of 4.5 found the right operating point once, and the next run,
   with slightly different hold levels, landed 567 mV off again. Starting
   guesses (``.nodeset``) for every held output at VCM and every cmc at its
   usual level make the operating point land within 3 mV of the transient
   at typical and slow_hot (verification run, schematic). At fast cmc agrees
   within 0.3 mV, but the transient's own output common mode lies 77 mV from
   VCM, where the servo puts the operating point, so the bench refuses the
   run; at slow the common-mode fault of 4.9 puts it 0.7 V off. The
   phase-margin rows stay unmeasured at those two corners.

4.12 Redundancy counted beyond full scale
   The top input level is 12.5 mV beyond full scale, where no decision keeps
   the residue inside +-Vref, and the first count reported one miss at
   typical. Only levels inside full scale are now counted.

4.13 Tail headroom shrinking at slow
   VCMI came from an NMOS level shifter, so it was highest at slow (0.60 V),
   exactly where the PMOS input pair needs the most gate-source voltage, and
   the tail had 0.17 V against a saturation voltage of 0.11 V. A denser
   follower (1.5 um) lowers VCMI to 0.44 V at slow, 0.36 V at typical and
   0.29 V at fast (operating point of ota_core with an ideal common-mode
   servo), which leaves the idle tail 0.32 V at slow. In the amplify phase
   the summing nodes ride above VCMI and the least tail voltage in the
   residue bench is the figure that the tail_headroom row holds.

4.14 Fold sinks smaller than the tail
   Four sink fingers of 12.5 uA a side against a 60 uA tail let a full
   input step cut off the NMOS cascode. Six fingers give 75 uA a side. The
   CMFB reference is now a half stage at half the current (two fingers of
   each kind), so its fingers still match the core's, and the NMOS cascodes
   are twice as wide to keep the sinks 0.1 V out of triode at slow.

4.15 Output common mode set by the sampling phase
   With the refresh capacitors shared in the sampling phase, the stage-1
   output common mode in amplify moved with the strength of the output short
   (+9 mV with a 4 um short, -9 mV with the minimum one, -14 mV with none, at
   slow, residue deck run directly in ngspice): the refresh settled the common
   mode of a state in which the outputs sit at the rails and the output stage
   is far from its amplify operating point. The refresh now happens in the
   amplify phase and the precharge in the sampling phase, so the common mode
   is set where it counts. The output short was then removed: even at 4 um it
   left 0.23 V between the outputs, and it made the stage-pair transient 25 %
   slower. The two halves of each CMFB transmission gate carry about equal
   channel charge (NMOS 0.84/0.15, PMOS 0.42/0.35).

4.16 Stability bench that would not converge
   The stability bench held twelve loop-gain instances beside the operating
   stage pair in one deck of 3 GB. With the new CMFB its operating point did
   not converge, with or without a transient operating point, gmin stepping
   or uic. One cause was found: the common-mode loop's servo read v(vcm)
   inside a subcircuit whose port had been renamed, so it read a floating
   local node. The bench is now a command: a 1 us transient of the stage
   pair gives the held levels (30 s at typical), and each configuration then
   runs on its own in an operating-point and AC deck with those levels, the
   three common-mode loops apart. Each deck stays small, and its operating
   point converges. A second cause of wrong held levels was the deck's own
   hand-run supply parameters, which came after the corner's; the corner's
   supplies now come last.

4.17 Common-mode loop at 19 to 28 degrees
   With the refresh capacitors on the outputs in the amplify phase, the
   common-mode loop saw three times the coupling into cmc and crossed over
   near 130 MHz, with 18.6 degrees at slow and 23.6 at typical (signoff sim
   of the stability bench, schematic, one run a corner and size). The fixed capacitor on cmc went from 100 fF to 0.3,
   0.6 and then 1.2 pF (24 um square): 32.7, 42.6 and 54.9 degrees at
   typical, and 53 to 60 degrees at every corner with the last.

4.18 Output common mode 10 mV from VCM at slow
   The stage-1 output common mode at the end of amplify lies 10.15 mV from
   VCM at slow near -FS, and stage 2's at the end of its sampling phase
   10.88 mV at fast, against 10 mV (verification run of .ci/run on commit
   8114b18, residue and chain benches, schematic). The CMFB reference alone
   leaves +5.7 mV at slow with an ideal servo, and the larger capacitor on
   cmc of 4.17 shifted the rest. With the input pair at L = 1 um (1.9) the
   stage-1 common mode read 5.2 mV at typical, 9.0 at slow, 8.0 at slow_hot
   and 4.6 at fast (residue bench, one run a corner) and stage 2's 11.25 mV
   at fast (chain bench), but that pair is not taken. Both rows stay on the
   pending list.

   Operating points of ota_core with cmc held at vbref plus the common-mode
   error, the relation that the refresh keeps in steady state, split the
   error into a static and a dynamic part. The static part comes from the
   vbref mirror, whose drains sit at other voltages than those of the
   core's common-mode branch, and it changes sign over the corners: +0.81
   mV at typical, +5.67 at slow, +2.56 at slow_hot and -3.47 at fast (vcmp
   at 0.35 V against vbref at 0.76 V at slow, 0.94 against 0.67 V at fast).
   At slow the worst figure is a further drop at the largest residues
   (-10.2 mV at +0.80 V in) and the start-up tail at the first measured
   level; at fast the switch charge on cmc and the refresh plates adds -3
   to -7 mV. Three attempts were made on the schematic, each a copy of the
   OTA cell with the input pair at L = 2 um (signoff sim, one run a bench
   and corner):

   1. xmcm and xmnrf at 10/2, to halve the current error from their drain
      step: the residue bench's common mode went to 14.9 mV at slow (a
      slower start-up tail), the chain's to 11.5 mV at fast and 13.2 at
      slow.
   2. Attempt 1 with xmrm and xmcd at 8/1: 3.12 mV of static error at
      slow, but 13.8 mV in the residue bench at slow, 9.9 and 12.0 mV in
      the chain at fast and slow, and pm_cmfb 41.5 degrees at fast, since
      the mirror pole drops.
   3. Attempt 2 with two of the four top fingers a side biased from the
      reference's q, which halves the common-mode loop gain and lets the
      capacitor on cmc shrink from 1.2 to 0.6 pF: 4.1 mV in the residue
      bench at slow and 4.3 at fast, pm_cmfb 63.5 and 56.2 degrees, and the
      probe at slow, x = +0.6, read 5.8 mV of test-mode common mode with
      the plate at 0.154 V. The chain still read 10.54 mV at fast and its
      error rose to 0.105 % FS at slow, over the chain row. With xscp and
      xscn lengthened to 0.45 um as well, the chain read 9.26 mV at fast
      and 0.0996 % FS at slow, every row met at slow and fast with no
      margin, and the probe was not run.

   None was taken then. The third came closest, but its margins were too
   thin for a change that the drawn core must follow, and the fast
   corner's switch-charge part stayed near -6 mV.

   The third attempt (without the longer xscp and xscn) is now taken,
   together with the output short and the layout repairs of 5.5. Row
   cm_stage1 reads 4.10 mV at slow, 1.32 at typical, 2.74 at slow_hot and
   5.32 at fast, and tail_headroom 238.8 mV at slow (signoff sim of the
   residue bench, schematic, one run a corner). Stage 2's common mode at
   the end of its sampling phase reads 8.86 mV at fast (row cm_pipeline,
   chain bench): a static part of about -5 mV, which the amplify phase
   shows too, and about -3 mV more in the sampling phase. It moved by 2 mV
   with the timing of the output short's opening (10.75 and 10.9 mV with
   OSH on TOP, or on a clkgen output of its own, 5.5), so its margin is
   thin; a reference whose vbref drain follows vcmp would remove the
   static part. The test-mode common mode (row cm_test) reads 9.15 mV or
   less over the twelve probe runs, at fast, x = -0.6. The verification
   run of .ci/run on commit 20a2c76 read the same values for all of these.

4.19 Equal times in a wrdata table
   Near an edge ngspice takes steps shorter than the nine digits that wrdata
   prints, so two rows of the residue table showed the same time and the
   reader refused the table. Every run sets numdgt to 15.

4.20 Start-up cycles before the measurements
   With the CMFB fixed, the stage settles within about eight cycles at slow,
   so the stage-pair benches measure from cycle 8 and not 16, and the
   start-up bench runs 3 us. The residue bench went from 5.1 to 4.3 us of
   simulated time and the supply bench from 4 to 3.2 us.

4.21 Offset figure that read zero
   The first test-mode offset read 0 % FS in every sample: the deck's
   measures named r1p and r1n created scalars that shadowed v(r1p) and
   v(r1n), so the written integrator state was a constant. The measures have
   other names now, and offset.py refuses a run whose fitted feedback step is
   not within 20 % of Vref/4.

4.22 Looser truncation tolerance rejected
   Trtol 10 in place of 7 cut the analysis time of a 0.6 us stage-pair run
   by 31 %, but the residue error at typical went from 0.065 to 0.111 % FS
   (signoff sim of the residue bench, schematic without wire loads, one run
   each), so it was not taken.

4.23 Where the probe's run time goes (open)
   The whole CI took 107 to 110 minutes on eight cores against the 60 asked
   of it, and the twelve probe runs are half of its run-minutes. The first
   3 us of the probe deck at typical, run alone in ngspice with the sign-off's
   start-up file (one thread) and ``.option acct``, took 370 s of analysis:
   6,335 accepted and 2,390 rejected time points, 7.8 Newton iterations a
   point, and 78 % of the time in loading the 1,150 transistors. In the test
   mode part of a full run, 180 of the 209 time points of a cycle fall in the
   8 ns after each clock edge, where the clock generator's delay chain, the
   switch drivers and the quantizer switch one after another. Two levers were
   tried on the same 3 us deck. Gear integration took 1.53 times as long
   (11,418 accepted and 4,597 rejected points). An iteration limit of 30 per
   time point in place of 10 changed no count at all, so every rejection
   comes from the truncation error and none from a failed Newton loop. The
   tolerances stay as they are (4.22, and device bypass was dropped for the
   integrator states). Asking for test mode at cycle 8 and not 14 shortens a
   probe run from 15.6 to 15.0 us of simulated time, but it was verified
   only together with the shorter input pair of 1.9, so the probe still
   starts test mode at cycle 14. The cost that is left is the circuit's own
   sequence of edges, so the 60 minutes are not met.

4.24 Crossed corners outside CI
   The block design benches and the stability bench ran once at eleven
   corners that the supply and temperature ranges allow and the locked
   corners leave out: ff at 1.62 V, hot and cold; ss at 1.98 V and -40 C;
   ss with low resistors and capacitors at 1.62 V, cold and hot; ff with
   high resistors and capacitors at 85 C, at 1.98 and 1.62 V; sf and fs at
   1.62 V, cold and hot, with high resistors and capacitors. The start-up
   bench ran at two of them (signoff sim with the corners added in a
   throw-away configuration, schematic, one run each). Two rows miss. The
   common-mode loop keeps 42.3 degrees at ss, 1.62 V, 85 C with low
   capacitors, against 45, where slow_hot keeps 53.7: the smaller output
   loads raise its crossover from 36 to 43 MHz. A 1.6 pF capacitor on cmc
   gave 47.5 degrees there in one run, but it moves the output common mode
   and the drawn OTA, so it is not taken yet. The start-up run at the same
   corner counted 8 toggles of BIT against 10, with a live bitstream that
   settles into 11100 for an input density of 0.594 (slow_hot counts 11);
   that run started test mode at 0.5 us, before the CMFB had settled. With
   RST_N released at 1.25 us as the power-up order now asks (6.5), the same
   corner counts 12 toggles and the Cf plate stays at 0.149 V or more
   (signoff sim of the start-up bench, one run), so only the common-mode
   margin stands on the pending list. Against the
   plan's block targets, which no row holds, the comparator took 2.19 ns to
   resolve 5 mV at ss, -40 C with low capacitors (2.11), and the OTA swing
   edge lies 0.21 to 0.23 V from the rails at every hot corner at 1.62 V, as
   at slow_hot (1.5). The switches_ron design bench drives its test
   currents into nodes that float until the switches close, so it read a
   CFO resistance of 4.7 kohm at ff, -40 C; with the currents started after
   the switches close CFO reads 190 to 410 ohm at every corner run. The
   bootstrapped pair sees up to 2.25 V at ss, 1.98 V, -40 C, against 2.20 V
   at fast.
   After the common-mode changes of 5.5 the stability bench ran again at
   the eleven corners (signoff sim, schematic, one run each): pm_cmfb keeps
   47.9 degrees or more, the least at ss, 1.62 V, -40 C with low resistors
   and capacitors and 48.2 at the same corner hot, where it had 41.5; the
   MDAC, integrator and stage-2 loops keep 70.6, 81.7 and 76.4 degrees or
   more, all least at that hot corner. The start-up bench counts 3 cycles
   at ss, 1.62 V, 85 C with low resistors and capacitors and 2 at ff,
   1.62 V, 85 C, 12 toggles of BIT at each, and the stage-2 Cf plate stays
   at 0.137 and 0.133 V or more (0.179 V at the first corner before these
   changes). No crossed corner misses a row now.

4.25 Supply row missed at slow in one mismatch sample
   The supply bench read 0.599 mV at slow in sample 4 against 0.5 mV, with
   every edge position at 0.53 to 0.60 mV (verification run of .ci/run on
   commit 8114b18). Cycle by cycle, that sample's residue sits 0.55 mV
   lower in each cycle that ends with VDDA high and returns in each cycle
   that ends with it low, so the shift is a static supply sensitivity of
   the sample's offset, not an edge effect. It scales with the offset, and
   the shorter input pair of 1.9 brought it to 0.438 mV, with the ten
   samples at slow between 0.159 and 0.438 mV (signoff sim of the supply
   bench at slow, ten samples), but that pair is not taken, so the row and
   its guard row supply_met stay.
   With the common-mode changes of 5.5 the worst of the ten samples reads
   0.461 mV at slow (sample 3), 0.334 at typical, 0.236 at slow_hot and
   0.308 at fast (signoff sim of the supply bench, schematic, ten samples
   a corner),
   so the row is met at every corner at the supply bench's edge positions
   and supply_met is gone (the same in the verification run of .ci/run on
   commit 20a2c76). Which of the changes moved the slow figure was not
   traced.
   With the OTA change of 6.1 the bench reads 0.564 mV at slow in sample 6
   (whole runs of .ci/run on commits f8b2836 and 1096e41, schematic), and
   the row is open. At slow it fails in every mismatch sample, and with
   none, when the edges land just before stage 2 takes the residue in the
   front end: the OTA has not recovered from the 50 mV supply step 1 to 2
   ns after the edge, while the bench, a stage pair driven by bench
   sources, reads the residue 0.3 ns after its latest edge ends. No attempt
   has been made.

4.26 CI past its 7,200 seconds (open)
   CI stopped its run of commit 1096e41 after 7,200 s, and the verification
   run of that commit took 135 minutes on the machine of that day. On
   another machine of the same kind the files of 1096e41 took 49.3
   minutes, with both configurations on all eight cores. Giving the drawn
   core two cores beside the front end's eight took 54.5 minutes there
   (verification run of commit d521dfd), so that split was withdrawn. Both
   runs read the same figures and about 465 run-minutes. The verification
   run of commit 14009e7, the same files but for the drawn core's
   time-outs, took 69.4 minutes and 629 run-minutes on that machine later
   the same day, with the same figures. The run time is set by the
   machine, and no bench has been made cheaper yet.

5. Drawn core
=============

5.1 Residue of the extracted core twice the limit
   The drawn core passes DRC in both decks and LVS, but on its extracted
   netlist the residue bench reads 0.177 to 0.235 % FS over the corners, and
   3.6 % FS at the +-FS levels at slow, against 0.011 to 0.052 % FS on the
   schematic (verification run of .ci/run on commit 8114b18, mdac and baos
   configurations). Two causes are known. The extracted plate-to-plate
   wiring of the capacitor array adds about 4.2 fF to each sampling unit
   and 3.4 fF to each feedback unit, so Cs/Cf is 0.54 % high on both sides,
   which alone is a gain error of about 0.13 % FS. The OTA's internal nets
   carry far more wiring than estimated (zp and zn 37 fF against 5 fF, cmc
   35 fF against 4 fF, the summing nodes 65 fF against 35 fF), and the
   output common mode then sits 17 to 86 mV from VCM. This was the first
   attempt; the row stays on the pending list, and the front end's benches
   simulate the schematic until it is met. The next attempts are to give
   every unit of the array the same plate-to-plate wiring and to size the
   CMFB for the extracted parasitics of cmc, bp and bn.

5.2 Capacitor ratio and OTA wiring of the drawn core
   Read net by net, the extracted netlist puts 3.25 to 3.38 fF between the
   plates of every unit inside the array, Cs and Cf alike, so the array
   alone holds Cs/Cf within 0.04 % and the cause named in 5.1 was misread.
   The 0.54 % came from outside the array. In the channel below it the
   feedback top plate FT ran on met3 beside the BB and BC tracks (1.35 and
   1.82 fF), and in the switch array its lane faced the BD lane across an
   open band (0.26 fF), all of it on Cs. FT now crosses the channel on met4
   along a track of its own above the plate tracks and drops beside its
   switch lane, so it meets plate lines only where they pass under it on
   met2. The VCMI track runs as far east of the axis as west and screens
   both halves alike, and the VCMI lane of the summing switches runs on to
   the switch head as a screen. The extracted Cs/Cf is 1.00004 on both sides
   (617.49 against 617.47 fF at typical MIM values).
   In the OTA the inputs, zp, zn, cmc and the CMFB plates lie on 0.2 um
   tracks with a free track beside them, two beside a CMFB clock. The
   summing nodes went from 65 to 59 fF, zp and zn from about 41 to 29 fF,
   cmc from 42.6 to 35.4 fF (3.5 fF of it to the clocks, from about 9), and
   the CMFB plates from 22.1 and 17.4 to 17.4 and 14.2 fF. The core grew
   from 80,579 to 84,107 um2.
   The residue row on the extracted core reads 0.036 % FS at typical, 0.016
   at slow, 0.015 at slow_hot and 0.032 at fast (signoff sim of the residue
   bench in the drawn core's configuration, one run a corner). The output
   common mode lies 18.5, 57.9, 20.4 and 12.4 mV from VCM at those corners,
   so the project row cm_drawn stays on the pending list. With the input
   pair at L = 1 um (1.9, not taken) the residue row read 0.026 % FS at
   typical, 0.013 at slow, 0.009 at slow_hot and 0.043 at fast, and the
   common mode 19.0, 20.5, 24.7 and 10.4 mV (verification run of .ci/run on
   commit 3a8ae86, drawn core's configuration).

5.3 Phase margins of the extracted stage (open)
   The stability bench now also runs in the drawn core's configuration,
   with both stages extracted. The common-mode loops of its section E take
   the OTA as a cell of their own, which a flat extracted stage lacks, so
   they run in the front end's configuration alone. At fast the extracted
   stage keeps 71.3 degrees in the MDAC and 81.6 in the integrator
   configuration, and 72.6 and 85.7 with the input pair at L = 1 um of 1.9
   (verification run of .ci/run on commit 3a8ae86). At typical and slow the bench stops before any margin,
   because the operating point of a loop instance lies 13.8 and 22.1 mV in
   common mode from the held level of the transient, against 10 mV: the
   transient carries the extracted stage's common-mode error of 5.2, which
   no DC operating point reproduces (signoff sim of the stability bench, one
   run a corner). The verification run of .ci/run on commit 3a8ae86, with
   the bench and its two rows in the drawn core's configuration, had not
   finished its planted faults after 110 minutes on eight cores, close to
   CI's 120, so the bench left that
   configuration again: it judged one corner of four and took 20
   run-minutes. stability.py still takes a flat stage, so the bench runs on
   the drawn core from a configuration that adds it, and it is to return
   once the common-mode error is mended.

5.4 Chain of the drawn core at slow
   With the extracted core in both stages, the front end in pipeline mode
   read 0.177 % FS on the chain fit at slow, against 0.1 (the project row
   chain_drawn of the drawn core's configuration, which runs the chain
   bench with that core, the comparators and clkgen; signoff sim, one run a
   corner, on commit 62b8b59 with the row added). It read 0.022 at typical,
   0.090 at slow_hot and 0.037 at fast. The worst levels were those after
   a stage-2 decision change, where the stage-2 output steps by about 0.6 V
   into amplify: r2 then crept by 35 mV over the last 30 ns of the phase
   (time constant about 17 ns) and ended 10 to 15 mV short. On the
   schematic, in the run of attempt 1 below, it crept by 34 mV and ended
   a few millivolts short; the schematic chain read 0.072 % FS at slow in
   the verification run of .ci/run on commit 61c3bbb.

   Three attempts on clkgen first, each one run of the chain bench at slow
   on the extracted core, none taken:

   1. Stage 2's DAC lines on main phase 1 in pipeline mode, one delay step
      earlier, since the stage-2 comparators have decided by then:
      0.182 % FS.
   2. The same for stage 1 on main phase 2: 0.206 % FS.
   3. Stage 1's DAC lines and CFO1 released one step after main phase 2,
      so that stage 2's bootstrapped input switches open before stage 1
      lets go of its output: 0.171 % FS (0.055 on the schematic).

   A run that saved the stage-2 OTA's inner nets showed why none of them
   helped. The summing nodes stayed 17 mV apart 10 ns into the step and
   4 mV at the end of the phase while the output moved at under 1 mV/ns,
   so the first stage drove its Miller capacitance through a slow path.
   In pipeline mode CSEL0 switches the second Miller unit in through xs0p
   and xs0n, regular NMOS devices with their gates at VDDD and their
   channels at zp and zn, about 0.79 V. At slow they sit below threshold:
   an operating point at ss, -40 C and 1.62 V gives 25 kohm for w = 4 um,
   against 2.9 kohm for the LVT device of the same size. The unit then
   hung from the first stage's output through 25 kohm, a doublet that
   settles over tens of nanoseconds. The wrong-way run before amplify (the
   output rose by 0.2 V) comes from the bootstrapped switches' charge on
   the floating summing nodes in the 5 ns between the phases and ends when
   the loop closes.

   The four Miller select switches (xs0p, xs0n and, for test mode, xs1p
   and xs1n) are now LVT devices of the same sizes, in the schematic and in
   the layout script; DRC and LVS of the drawn core pass. Row chain_drawn
   then read 0.032 % FS at typical, 0.086 at slow, 0.096 at slow_hot and
   0.035 at fast, the worst being the top level (+0.8125 V, beyond full
   scale), where r2 reaches 0.84 V. The schematic chain read 0.017 % FS
   at slow and 0.037 at fast (signoff sim, one run a corner; the other
   figures of this section are of the schematic unless named extracted).
   The intended second Miller unit at slow raises pm_mdac there from 80.9
   to 84.3 degrees and lowers pm_cmfb from 60.4 to 54.4 (schematic,
   signoff sim of the stability bench, one run a corner). Row cm_stage1 at slow rose from
   10.15 to 13.24 mV: the stage-1 common mode at -FS and +FS ends the
   phase at -13.2 and -13.0 mV, against -7.6 and -10.2 mV before, flat
   over its last 4 ns in both (signoff sim of the residue bench at slow on
   commits 62b8b59 and d495524). Why the end-of-phase level moves with the
   Miller unit is not traced yet.
   On the extracted stage the stability bench, run from a throw-away
   configuration that adds it to the drawn core's as in 5.3, read 71.3
   degrees in the MDAC, 81.5 in the integrator configuration and 73.2 in
   stage 2 at fast; at slow_hot it stopped as it does at typical and slow,
   with the loop instance's operating point 14.0 mV in common mode from the
   transient's held level (one run a corner, on commit eeb85e6).
   In the same runs the extracted core's residue read 0.022, 0.013, 0.010
   and 0.031 % FS at typical, slow, slow_hot and fast, and its output
   common mode (cm_drawn) 18.6, 74.8, 20.8 and 12.4 mV, 57.9 at slow
   before. At slow the supply row read 0.545 mV in its worst of ten
   samples (0.599 before), the model's SNDR 62.91 dB (62.23) and its swing
   109.8 mV (111.9), and the tail headroom 215.97 mV against its 215 (216.2).
   At the crossed corner of 4.24 the common-mode loop keeps 41.5 degrees
   (42.3 before). The start-up rows at slow and fast did not move by more
   than 0.3 ns or 0.01 V.
   The probe at slow read 0.078 % FS at x = +0.6 (0.029 or less before),
   the model agreed within 0.085 % FS, the order margins stayed above
   0.61 ns, the floating Cf plate stayed at 0.155 V or more (0.218 before)
   and the test-mode common mode read 9.1, 7.6 and 12.8 mV at x = -0.6, 0
   and +0.6 (13.8 and 10.2 mV at -0.6 and +0.6 before; signoff sim of the
   probe, one run an input). The verification run of .ci/run on commit
   d495524 read the same values as these runs for all 118 figures that
   both produced, and over all twelve probe runs the Cf plate stayed at
   0.114 V or more (fast, x = +0.6) and the probe read within 0.078 % FS.

5.5 Output common mode of the drawn core (cm_drawn)
   The extracted core's output common mode lay 74.8 mV from VCM at slow
   and 18.6 at typical (row cm_drawn), against 13.2 mV or less on the
   schematic. Runs of the residue bench in the drawn core's configuration
   (signoff sim, one run each, with the third attempt of 4.18 in place
   unless said) split it into three causes, each mended at its source.

   1. Static error from the reference's finger widths. With every wiring
      capacitor removed from the extracted netlist, the common mode still
      read +20 to +26 mV at every level at slow (the netlist run directly
      in ngspice), so the wiring was not the cause. The CMFB reference is
      a half first stage whose devices must carry the core's current
      densities, but the layout script drew its tail and input fingers at
      nf = 4 (3 um fingers) against the core's nf = 2 (6 um), and its NMOS
      cascode at 2.5 um fingers against 5 um. The kit's models give narrow
      fingers another current, so vbref moved. With the core's finger
      widths the levels read -4 to +6 mV at slow, from +21 to +31.
   2. Outputs at the rails in the sampling phase. Without a reset the idle
      outputs ran to the rails, and after a full-scale step the common mode
      at the end of sampling read -91 mV at slow. The plan's OSH is now
      drawn as two LVT devices, one between the first-stage outputs (w = 1
      um), so the second stage has no differential drive, and one between
      OUTP and OUTN (w = 2 um). The output short alone had failed before
      (4.15) because the first stage drove the full second-stage current
      through it; with the first stage shorted the second stage keeps only
      its output conductance. Shorting the first stage alone left the
      outputs decaying with a time constant of about 25 ns (schematic).
      Both close in the early phase in pipeline mode (below). At slow both
      devices conduct weakly near VCM, and the outputs still end the
      sampling phase about 0.13 V apart after a full-scale step
      (schematic).
   3. One output weighed more in cmc. OUTN's track ran 37 um beside cmc
      with one free track between them, while OUTP's lay three tracks
      away behind the CMFB plates: 3.42 against 2.03 fF to cmc in the
      extraction. With the
      outputs shorted in sampling, that difference carries the last
      residue into the common mode, and the common mode at the end of
      sampling fell by 0.75 mV for each 0.1 V of the previous residue at
      typical (-10 mV at the top level, extracted). The layout script now
      keeps three
      free tracks between cmc and either output: 2.66 against 2.04 fF, and
      half the drift.

   With all three, cm_drawn reads 7.68 mV at typical, 14.05 at slow, 7.06
   at slow_hot and 5.69 at fast, and the residue row on the extracted core
   0.025, 0.022, 0.014 and 0.061 % FS (extracted), in these runs and in
   the verification run of .ci/run on commit 20a2c76. The slow figure
   comes from the
   amplify phase after the step from the top level to -FS, the hardest
   transition of the bench: the extracted stage settles later than the
   schematic, overshoots to -1.01 V for -0.8, and its common mode, kicked
   by 197 mV while the outputs slew, is still 14 mV from VCM at the end of
   the phase, where the schematic ends 2.8 mV from it. The row stays on
   the pending list (two attempts: the quiet nets of 5.2, and this one).

   On the schematic, the output short in test mode was tried first, as
   the plan's switch
   table has it, and broke the plan's assumption that the floating Cf
   plates do not follow the output reset: through the open CFO they fell
   with the outputs, and the stage-2 plate went down to 0.068 V at fast in
   the start-up bench (cf_plate_startup, at least 0.1 V; 0.108 with stage
   2's short removed) and to 0.185 V at slow, x = +0.6, in the probe
   (0.226 V without the short). The short must therefore stay open in test
   mode. Two new clkgen outputs, NOR gates of the early phases with the
   mode, loaded the early-phase nets that also time TOP and TRK: the
   start-up bench at fast then counted 19 cycles, from one stage-1
   decision taken wrongly 50 mV from its threshold, and the plate fell to
   0.098 V there and to 0.076 V in the probe at typical, x = +0.6. OSH
   now closes on the stage's comparator track line, TRK1 or TRK2, which is the early phase in pipeline mode and stays low in test
   mode, so clkgen is unchanged: 2 cycles and 0.107 V at fast (signoff sim
   of the start-up bench, schematic, one run each).

   With the degenerated fold sinks, the shorter pair and the higher VCMI
   of 6.1 and 1.10, cm_drawn reads 6.84 mV at slow, 9.92 at typical, 7.26
   at slow_hot and 8.97 at fast (signoff sim of the residue bench in the
   drawn core's configuration, extracted, one run a corner). The worst
   figures now come from the sampling phase: at typical the output common
   mode at its end lies between +0.2 and -9.9 mV from VCM over the bench's
   levels, lower after a larger positive residue (the 0.62 fF by which cmc
   sees OUTN more than OUTP), and between -0.8 and +2.8 mV at the end of
   amplify. The core before the change shows the same pattern, -0.7 to
   -7.7 mV in sampling (7.68 mV at typical; extracted, one run each).

   A VSS shield track between cmc and any net that follows an output
   (OUTP, OUTN and the refresh plates) was tried in the layout script:
   the cmc couplings to OUTP and OUTN came to 1.83 and 1.91 fF, and the
   sampling-phase level varied less over the levels, but it moved down to
   -6.4 to -11.2 mV, and cm_drawn read 11.18 mV
   at typical and 10.74 at fast (extracted, one run each), so it is not
   kept. The extracted couplings point at the clocks' wiring onto cmc, an
   estimate that no run has checked: at the start of sampling CMS and cmab
   rise and CMA and cmsb fall, and with 1.60, 1.24, 0.61 and 0.43 fF from
   CMS, cmsb, cmab and CMA to cmc the net kick is about 1 fC, which the
   loop would turn into about -9 mV of output common mode through the
   106 fF of sense capacitance; the shield raised the CMS coupling to
   1.85 fF. The dummies on cmc cancel the switches' channel charge only.
   Equal wiring coupling of each clock and its complement onto cmc is the
   next step; it was not tried.

5.6 Resistor implants side by side (rpm.2)
   The first layout of the degenerated fold sinks (6.1) put the sixteen
   res_high_po units of the sink band at the device gap of 0.8 um, and
   KLayout's deck found eleven faults of rule rpm.2 (0.84 um between
   resistor implants), one between each two neighbouring units. The
   layout script now spaces two resistors in a row by 0.9 um. DRC, LVS
   and extraction pass, and the core grew from 232.05 x 369.25 um to
   232.05 x 413.21 um (95,885 um2), because the 20 um units make the sink
   and bias bands taller.

5.7 Extracted runs past the time-out
   In the whole run of .ci/run on commit f8b2836 every extracted residue
   and chain run of the drawn core's configuration stopped at the default
   time-out of 30 minutes, and its rows gave no value. The machine ran
   them at 14 to 19 minutes each alone (10 in the verification run of
   commit 20a2c76), and during that run it also carried both
   configurations side by side and up to ten runs of this work's own,
   outside CI. Both benches of that configuration now allow 60 minutes,
   since they took 23 to 27 minutes a run in the verification run of
   commit 1096e41.

6. Model and decimator
======================

6.1 Model SNDR of 62 dB at slow
   The model reads 62.23 dB at slow and 60.70 dB at typical against the
   70 dB of row model_sndr, with the ideal loop at 85.0 dB (signoff sim of
   the model bench, one run a corner; noise estimated from .noise and
   kT/C, because ngspice transients are noiseless). The in-band noise at
   slow is 260 uV input-referred: 38 uV kT/C, 139 uV OTA thermal and 217
   uV flicker, against about 55 uV in the plan's budget. The stage-1 OTA
   has 31 nV/rtHz at 10 MHz and 0.68 uV/rtHz at 1 kHz at its input, most
   of it from the fold sinks xmsn and xmsp and then the top sources xmq,
   and the summing node holds 3.8 Cu of island capacitance (Cu + Cp + 3Cb
   and the pair's gate load) where the plan took 2.3, which multiplies
   every OTA noise term into the probe's input. The same gate load raises
   the test-mode offset factor (1.9). No attempt has been made yet. A cut of
   the fold sinks' transconductance (longer devices or source
   degeneration) lowers the thermal and flicker terms together, and offset
   cancellation in test mode (1.9) would remove most of the flicker term.

   A .noise deck of the model's OTA loop with each device's share put the
   sinks at 93 % of the input noise at 1 kHz and 80 % at 10 MHz at slow,
   with 1,024 uS a side against the pair's 299 uS; their flicker corner
   lies near 4 MHz. Removing the sinks' noise alone would leave about 92 uV,
   near 71 dB, so the island is the second lever. Three attempts were made
   on the schematic, each a copy of the OTA cell (signoff sim of the model
   bench at slow, one run each):

   1. Fold sinks of 3/3 on their own long bias diode, at about half the
      transconductance, the reference sinks alike and the NMOS cascode gate
      raised with a 0.5/2 diode: 66.55 dB, 155 uV in band. The tail
      headroom fell to 214 mV at slow against 215, the stage-1 common mode
      at slow rose to 24.3 mV, and the stability bench's held-point check
      stopped at slow.
   2. Fold sinks kept at 5/1, each finger degenerated by one high-resistance
      poly unit (about 1.8 kohm a side at slow), gated from a replica finger:
      68.27 dB, 128 uV in band, with the tail at 214.8 mV and the common mode
      at 12.2 mV at slow.
   3. Attempt 2 with the input pair and the reference's input fingers at
      L = 1 um, which halves the pair's gate load: the island falls from
      3.83 to 2.41 Cu and the model reads 72.20 dB at slow (32 uV kT/C,
      56 uV thermal, 44 uV flicker, 78 uV in band), with a swing margin of
      119.5 mV. In one run each it kept every phase margin at slow,
      slow_hot, typical and fast, the residue at slow and fast (0.011 and
      0.063 % FS) and a tail of 301 mV at slow. The offset sigma at
      typical fell from 9.24 to 5.09 mV, with 7 of 16 samples still beyond
      the test-mode offset row (worst 1.67 % FS). The probe at typical,
      x = +0.6, read 0.020 % FS with the model within 0.012 % FS, but the
      stage-2 Cf plate fell to 0.103 V against 0.1 V, and the stage-1 common
      mode at slow rose from 10.15 to 13.1 mV in the sampling phase.

   Attempt 3 met the row on the model but was not taken at first, because
   the drawn core still held the old OTA, the probe had run at one corner
   and input only, with the plate bound 3 mV from its limit, and the chain,
   start-up, supply and current benches had not run with it.

   It is now taken, on top of the common-mode changes of 5.5. Each of the
   twelve fold-sink fingers and the three reference sink fingers stands on
   its own res_high_po unit of w = 0.69, l = 20 um (9.9 kohm at typical,
   11.0 kohm at ss with high R, so 1.65 and 1.83 kohm a side), and a
   replica finger on the same unit, fed 12.5 uA from the PMOS reference,
   sets their gate. The pair and the reference's input fingers are at
   L = 1 um. The units are drawn beside the sinks in the sink band and
   beside the reference sinks in the bias band (5.6). With the pair's
   shorter channel the stage-2 Cf plate in the probe fell to 0.073 V at
   typical, x = +0.6, and VCMI is raised by 66 mV to lift it (1.10).
   The model reads 73.9 dB at slow with a swing margin of 114.5 mV, the
   tail headroom at slow is 258.9 mV, and every phase margin holds at
   slow and fast (signoff sim of the model, residue and stability benches,
   schematic, one run a corner, on the change of this entry). At fast the
   model's DC sweep of the OTA's swing, from -1.5 to +1.5 V, no longer
   reached the point where the gain falls by 6 dB, and the bench stopped;
   it now sweeps from -2 to +2 V on the same 10 mV grid. The stretch
   row's 76 dB would next need the top sources' noise cut.

6.2 Truncation tolerance lowered by the co-simulation
   With the decimator in d_cosim, ngspice lowered trtol from 7 to 1 for the
   whole probe deck, as it does whenever an XSPICE device is present. The
   probe sets the control variable xtrtol to 7, so its analog time step
   follows the same rule as every other bench; the digital events set
   their own breakpoints. The run time at trtol = 1 was not measured.

6.3 Integrator leak below the transient's resolution
   A fit of the stage-1 states over ten test-mode cycles gave a leak of the
   wrong sign, because at 1e-5 a cycle it lies below the fit's 0.04 mV rms
   residual. The model takes the leak from the loop gain of each
   configuration instead, (1 - beta)/(A beta), with beta read at 100 kHz
   where the hold inductors of the loop-gain decks no longer conduct.

6.4 Spectrum leakage of a rectangular window
   The shaped quantization noise is not periodic in a coherent record, so
   a rectangular window leaked it into the band and moved the SNDR by 4 dB
   from seed to seed. The model uses a Hann window and counts the tone's
   three bins as signal.

6.5 Test mode from power-up
   To save run time the probe was tried with TEST_EN high from power-up,
   which starts test mode two rising CLK edges after RST_N and cuts the run
   to 160 cycles. The reading stayed within 0.03 % FS, the model agreed
   within 0.031 % FS and the decimator's word matched at typical, slow and
   fast (signoff sim of the probe, x = -0.6 and +0.6 at slow, +0.6 at
   typical and fast, one run each). In the first 0.6 us after power-up,
   however, the floating stage-2 Cf plate fell to -0.15 to -0.24 V, which
   forward-biases the open CFT switch's junction, and the outputs sat up
   to 0.5 V from VCM at the phase ends while the CMFB settled. From 1 us on
   the plate stayed at 0.21 V or more. The probe therefore keeps test entry
   at 1.43 us, after the supplies and the CMFB have settled.

   The power-up order now asks that test mode start no earlier than 1 us
   after both supplies reach 90 %, which with TEST_EN high from power-up
   means RST_N held low that long. The start-up bench follows it: RST_N
   rises at 1.25 us, halfway between two clock edges (it used to rise at
   300 ns, on a clock edge), and the test-mode run goes on to 4 us so that
   it still holds 26 test cycles. Row cf_plate_startup holds the plate
   from the end of the clear cycle on. It read 0.108 V at fast, 0.139 at
   slow_hot, 0.168 at typical and 0.254 at slow, with 12 to 15 toggles of
   BIT, TEST_ON 150.4 to 150.7 ns after RST_N and the pipeline start-up
   unchanged at 3 to 5 cycles (signoff sim of the start-up bench, one run
   a corner, schematic).
   The post script now reads the RST_N edge from the run instead of a
   constant that repeated the deck's parameter; test_entry then read 150.3
   to 150.6 ns, 0.1 ns below the verification run of 61c3bbb, and every
   other figure stayed the same (signoff sim, one run a corner).

6.6 Probe run time with the serial word
   The decimator's word leaves 15 clocks after the frame, so the probe
   grew from 15.6 to 17.2 us, and in the verification run of .ci/run on
   commit b6cd600 a probe run took up to 46 minutes with every core busy.
   With the co-simulation itself the run cost the same as without it (a
   2 us cut of the deck, 5.5 and 6.0 CPU-minutes, one run each). The front
   end's clock now stops one cycle after the frame and a second bench
   clock of the same waveform drives the decimator to the end of the run,
   since nothing of the front end is read later. The run then holds 7 %
   fewer time points (31,950 against 34,202 at fast, x = +0.6, signoff sim
   of the probe against the verification run). Over five runs (fast, slow
   and slow_hot at x = +0.6, typical at +-0.6) the readings and words
   stayed within one code of the verification run, and the hazard figures
   moved with the new time-step path: the order margins by up to 0.03 ns,
   cf2_top_min by up to 45 mV (0.1727 to 0.2182 V at slow) and the
   test-mode common mode by up to 6.5 mV (16.66 to 10.17 mV at slow, x =
   +0.6). That a figure of the frame moves this much with the step path
   alone says that the common mode at slow is sampled where it still
   moves; every row kept its status in these runs. In the verification run
   of .ci/run on commit 61c3bbb, the first whole run with the clock stop,
   the test-mode common mode read 13.83 mV at slow, x = -0.6 (9.6 mV or
   less in the run of b6cd600) and 10.17 mV at x = +0.6, so row cm_test
   still misses at slow.

6.7 Decode row refused in the whole run
   The project's CI run of commit 981e10f (6,645 s) failed the spec check:
   the decode bench simulates clkgen alone on VDDD, so its deck never uses
   the corner's vdd, and the whole sign-off refuses such a row unless its
   reason says so, which ``signoff sim`` does not check. The planted decode
   slip was then reported as uncatchable, because its row failed without it
   too. The row now gives that reason, and the sign-off of that row alone
   (``signoff run`` with the spec check of decode_stage1) passed it at all
   four corners.
