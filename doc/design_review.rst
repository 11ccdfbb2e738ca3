======================================
BAOS design review of the architecture
======================================

1. Scope
========

The architecture was reviewed before any circuit was drawn, by reading the
specification and the plan, by hand analysis and by behavioural runs of the
loop equations. A second reading of the plan added cases R1 and R2. Each
finding is listed below with the case that fails, its severity, the change
made, and the bench, row or test that covers it. No limit was eased.

2. Findings
===========

The table below holds every finding and where it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Test mode, end of the stage-1 integrating phase. The single-device DAC
       switches open while CFT still ties Cf to the summing node, so their
       channel charge (1 to 2.5 fC, sign following y) lands on Cf as a b1
       error of up to 2 %.
     - serious
     - One order at the end of each integrating phase: next stage's TOP (or
       the quantizer's sampling edge), then CFT, then CFO and the DAC.
       clkgen makes early, middle and main versions of each phase.
     - probe bench: ``cft1_after_top2_ns``, ``cfo1_after_cft1_ns`` and
       ``dac1_after_cft1_ns`` over every cycle of the frame; row probe.
   * - DR2
     - Model at slow, 4.6 kHz at 60 % FS: U2 peaks at 1.28 Vref, leaving 87
       to 104 mV against a swing edge 0.21 V from the rails.
     - serious
     - OTA swing edge within 0.17 V of each rail at slow (6 dB compression
       point); U2 budgeted at 1.30 Vref.
     - model bench at slow: row model_swing (least margin of U1 and U2
       against the swing edges read from a DC sweep of the OTA), with the
       planted fault model_load_reference aimed at it.
   * - DR3
     - Slow corner, VCM = 0.81 V: a transmission gate is off, CFO in the
       loop costs phase margin, a regular PMOS to REFP has no drive.
     - serious
     - IN, CFI and CFO bootstrapped NMOS; DP/DN an LVT PMOS to REFP and an
       NMOS to REFN; no switch to VCM.
     - On-resistance sweep at slow in ``benches/design/``; stability bench
       with the CFO switch in the loop.
   * - DR4
     - Residue levels exactly on the thresholds are decided by a
       sub-millivolt error, and an ideal-threshold reference then reads a
       50 % FS error.
     - serious
     - Levels a quarter step (12.5 mV) off each threshold; the ideal
       transfer uses the decision the circuit made; decisions outside the
       redundancy range are counted.
     - residue bench (stage pair on bench phases, ``redundancy_misses``) and
       chain bench (front end); unit test of a level on the threshold decided
       both ways.
   * - DR5
     - Fast corner: y_held loaded on the edge that ends phase 2 races the
       stage-1 DAC and stage 2's sampling.
     - serious
     - y_held loads on the rising edge of main phase 1; the stage-2 DAC
       enable is phase 1 delayed past the register.
     - probe bench: ``bit_after_cfo1_ns`` and ``dac2_after_bit_ns`` over
       every move of y_held.
   * - DR6
     - slow_hot, stage 1 amplify: the real load is 2.14 pF per side, and an
       OTA sized for 1.4 pF lands near 55 degrees.
     - serious
     - Load budget 2.14 pF, phase margin designed to 65 degrees at
       slow_hot.
     - stability bench, rows pm_mdac and pm_integrator, with the next stage
       and its comparators as the load.
   * - DR7
     - Stage 2's floating Cf top plate follows the shorted output in test
       sampling and can forward-bias the off CFT at 85 C.
     - moderate
     - Both Cf plates float through the test-mode sampling phase.
     - probe bench: ``cf2_top_min`` and ``cf2_top_max``.
   * - DR8
     - The island charge of the idle units raises kT/C, and flicker was left
       out; the 76 dB stretch is lost.
     - moderate
     - Idle stage-1 units float in test mode; Cp is 160 fF throughout;
       noise from .noise.
     - model bench at slow: rows model_sndr and model_sndr_stretch, with
       kT/C of each sampling event and the OTA's thermal and flicker noise
       from .noise. Row model_sndr is met with the degenerated fold sinks
       and the input pair at L = 1 um (design notes, section 6.1).
   * - DR9
     - TEST_EN synchronised twice, or high at power-up, leaves the
       decimator and the integrators out of step.
     - moderate
     - One synchroniser in clkgen, exported as TEST_ON; RST_N clears every
       register.
     - startup bench, second run with TEST_EN high through reset
       (``test_on_after_reset_ns``, ``test_bit_toggles``); decimator_rtl
       bench with TEST_ON dropped mid-frame and raised again, and the probe
       bench, which powers up with TEST_EN high and runs the decimator in
       co-simulation (row cosim_word).
   * - DR10
     - The single-frame decimation error (up to 1.6 mV) was budgeted at
       0.1 mV.
     - moderate
     - Budget 1.6 mV per frame; the model side of the agreement is a long
       average.
     - rows probe and model_agreement, both in the probe's own runs.
   * - DR11
     - AC stability benches would take floating nodes (summing nodes, the
       CMFB control node, bootstrapped gates) from gmin.
     - moderate
     - Those nodes are held by DC-only bench elements (1 GH inductors) at
       the voltages of an operating transient, which the bench prints.
     - stability bench: ``cmc_stage1_v``, ``gate_cfo1_v``,
       ``summing_node_v`` and the differences ``op_cm_stage1_mv_from_tran``
       and ``op_cmc_stage1_mv_from_tran``; the bench refuses a run whose held
       operating point lies more than 10 mV from the transient.
   * - DR12
     - CPU: about 50 probe transients per CI run at 5 minutes each exceeds
       the CI budget.
     - moderate
     - Probe transient budget 3 minutes at slow; quiet and rippled cycles
       in one supply transient.
     - Run times recorded in the README.
   * - R1
     - The start-up row passes when the front end powers up dead: a stuck
       residue equals its own final value from the first cycle.
     - serious
     - The startup bench applies 0.15 V differential (ideal residue
       0.3 V) and counts a run as settled only where the final residue lies
       within 16 mV of the ideal one and the output common mode within
       50 mV of VCM; otherwise it reports the whole run length.
     - startup bench (``alive``, ``residue_from_ideal_mv``,
       ``output_cm_from_vcm_mv``); row startup.
   * - R2
     - The supply bench fixes no edge position, so an edge early in the
       amplify phase hides a late edge that breaks the 0.5 mV limit.
     - serious
     - The stage-pair supply bench steps the edge through phase 2, its
       last edge ending 0.5 ns before stage 2 samples, both polarities, and
       reports the largest shift over positions and mismatch samples. In
       the front end, edges that land just before stage 2 takes the residue
       fail at slow.
     - supply bench, row supply (10 samples at every corner); the row is
       open.

3. Review of the first cut
==========================

The first cut of the front end was reviewed by simulation at every corner
and by reading its netlists, benches and measurement code. The table below
holds each finding with its case, the fix and what covers it now. Rows named
here are rows of the sign-off configuration; "project row" marks a row of
the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Slow corner: the four CMFB signal switches, minimum LVT NMOS, stop
       passing near 0.88 V, so the output common mode settles up to 0.4 V
       above VCM and every pipeline row misses.
     - serious
     - Transmission gates with an LVT PMOS half driven by local inverters;
       the refresh moved to the amplify phase (design notes 4.9, 4.15).
     - project rows cm_stage1 (residue bench, both phases, 33 levels and
       +-FS), cm_pipeline (chain bench, both stages) and cm_test (probe
       bench, both integrators), each at most 10 mV, at every corner.
   * - F2
     - The output short, a minimum LVT device, left -0.82 V between the
       outputs through sampling; a 4 um one still left 0.23 V.
     - moderate
     - The CMFB refreshes in the amplify phase. OSH shorts the first-stage
       outputs as well as OUTP and OUTN, on the comparators' track line:
       with TOP in pipeline mode, never in test mode (design notes 4.15,
       5.5).
     - project rows cm_stage1 and cm_drawn (common mode at the end of
       sampling); cf_plate_startup and cf_plate_low for test mode.
   * - F3
     - VCMI moved the wrong way over the corners (0.60 V at slow) and left
       the tail 0.17 V against a saturation voltage of 0.11 V.
     - moderate
     - Denser VCMI follower: 0.44 V at slow (design notes 4.13); 0.50 V
       at slow since the pair is at L = 1 um (design notes 1.10).
     - project row tail_headroom (residue bench, least tail voltage over the
       levels).
   * - F4
     - Fold sinks of 50 uA a side against a 60 uA tail cut off the cascode
       on a full step.
     - moderate
     - Six sink fingers, 75 uA a side (design notes 4.14).
     - residue at slow with -FS and +FS in the level set.
   * - F5
     - 20 uA into 20 pF: VCMI reached its level only in cycle 9 at slow.
     - moderate
     - 5 pF of decoupling; the reset kick on VCMI is common mode.
     - row startup at every corner.
   * - F6
     - REFP drove 15.7 mA into the unpowered n-wells of the DAC PMOS at the
       start of the benches.
     - moderate
     - The benches ramp REFP, REFN and VCM with the supplies; the README
       states the power-up order.
     - every bench that starts from 0 V (``rig.sp``).
   * - F7
     - Probe offset under mismatch estimated at 9.5 mV sigma against 8 mV.
     - serious
     - Partly fixed: the ota_offset design bench ranks the top sources
       (61 %) and fold sinks (31 %) first, and the summing node's gate load
       makes the test-mode offset 4.35 times the OTA offset. The input
       pair at L = 1 um lowers that factor to 2.66, and a higher VCMI
       keeps the Cf plate above its row (design notes 1.9, 1.10). With it
       and the degenerated fold sinks of DR8 the row still misses, and
       offset cancellation in test mode is the next attempt.
     - project row offset_test (offset bench, test-mode integrator, 16
       samples, every sample within 0.5 % FS); ``make probe-offset`` runs the
       probe at x = 0 over five samples.
   * - F8
     - Edge-order margins, Cf plate bounds, the DR9 figures and the
       redundancy count were printed and judged by nothing; the order was
       read at clkgen's outputs.
     - serious
     - Order read at the switch gates in every cycle of the frame, one edge
       a cycle or the run fails; post scripts raise where a figure cannot be
       formed.
     - project rows order_cft1, order_cfo1, order_dac1, order_bit,
       order_dac2 (at least 0.2 ns), cf_plate_low, cf_plate_high,
       test_entry, test_bitstream, redundancy_residue.
   * - F9
     - Threshold capacitors enlarged to move the thresholds to +-0.43 V
       passed residue and chain, while r2 reached 1.19 Vref.
     - serious
     - The residue bench drives the DAC with the ideal code and counts the
       comparators' decisions apart; the chain bench counts residues beyond
       Vref.
     - project rows redundancy_residue and redundancy_chain, both held at 0.
   * - F10
     - One pending key covered a row at every corner, so a regression at a
       corner where the row was met stayed hidden.
     - serious
     - Guard rows at the met corners while a locked row is pending.
     - see the pending list; no locked transistor row is pending at a
       corner where it was met.
   * - F11
     - The phase margin of a loop of the wrong sign read 238 to 270
       degrees, and its test accepted 270.
     - serious
     - ``phase_margin`` raises on a loop gain that is not positive at the
       lowest frequency.
     - tests/test_loopgain.py.
   * - F12
     - The stability bench's held operating point missed the fast transient
       by 77 mV, margins were read at mid-scale only, the held check covered
       two instances, and one run held 3.7 GB.
     - serious
     - The bench is a command: a stage-pair transient gives the held
       levels, and each configuration runs alone in a small operating-point
       and AC deck with its own references; every held instance is checked
       and the run fails beyond 10 mV (design notes 4.16).
     - stability bench (``held_worst_mv``) at every corner. The margins at
       the residue extremes are not measured yet: a servo that held the
       outputs at +-0.8 V did not converge.
   * - F13
     - B-sources decoded the stage-1 DAC between the comparators and the
       stage in the stage-pair benches.
     - moderate
     - Bench PWL sources drive the DAC lines with the code for each level;
       the comparators stay as the load, and -FS and +FS are added to the
       level set.
     - residue bench (``decision_mismatches``, ``full_scale_error_pct``).
   * - F14
     - Four of 22 code mutants of the measurement code survived, and the
       worst-picking lines of three post scripts had no tests.
     - moderate
     - Tests with errors of one sign, a coarse sweep, a table that does not
       rise, a final value that is not the last one; worst-picking moved
       into tested functions.
     - tests/test_fits.py, test_loopgain.py, test_waves.py,
       test_timing.py.
   * - F15
     - Design benches named the kit by an absolute path.
     - minor
     - The path comes from $PDK_ROOT (``make design DESIGN=name``).
     - benches/design.
   * - F16
     - The probe deck ran its transient twice.
     - serious
     - Its measures moved into the control block.
     - one "Initial Transient Solution" in each probe run.log.
   * - F17
     - Device bypass drifted the integrator states by about 3 mV a cycle.
     - serious
     - Bypass off in every deck.
     - [spice] options of both configurations.
   * - F18
     - Pipeline mode at slow, drawn core in both stages: chain 0.177 % FS
       (extracted, signoff sim). Regular-Vt Miller select switches (25 kohm
       there) left a slow doublet.
     - serious
     - LVT select switches (2.9 kohm at slow).
     - project row chain_drawn (drawn core's configuration).
   * - F19
     - Extracted core, slow: common mode 74.8 mV from VCM (verification
       run of d495524). The CMFB
       reference's fingers were half the core's width, the outputs sat at
       the rails while sampling, and OUTN ran beside cmc.
     - serious
     - Core finger widths, the OSH of F2, three free tracks beside cmc.
     - project row cm_drawn (drawn core's configuration).
   * - F20
     - Supply at slow: front-end edges just before stage 2 takes the residue
       fail in every sample; the stage-pair bench reads 0.3 ns after its
       latest edge.
     - serious
     - None yet.
     - row supply, open.
