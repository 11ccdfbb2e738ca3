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
     - Not built yet: the model and its row model_swing are on the pending
       list.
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
     - Not built yet: the model (rows model_sndr, model_sndr_stretch) is on
       the pending list.
   * - DR9
     - TEST_EN synchronised twice, or high at power-up, leaves the
       decimator and the integrators out of step.
     - moderate
     - One synchroniser in clkgen, exported as TEST_ON; RST_N clears every
       register.
     - startup bench, second run with TEST_EN high through reset
       (``test_on_after_reset_ns``, ``test_bit_toggles``). The decimator
       cases are on the pending list.
   * - DR10
     - The single-frame decimation error (up to 1.6 mV) was budgeted at
       0.1 mV.
     - moderate
     - Budget 1.6 mV per frame; the model side of the agreement is a long
       average.
     - row probe now; row model_agreement once the model exists.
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
     - The bench steps the edge from 1 ns into phase 2 to 1 ns before stage
       2 samples, both polarities, and reports the largest shift over
       positions and mismatch samples.
     - supply bench, row supply (10 samples at every corner).
