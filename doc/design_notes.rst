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
   low-density reference gives 0.194 V, still short of 0.17 V (open).

1.6 Triode nulling resistor unstable at slow
   The triode NMOS rose in resistance when cold and gave a second crossover
   at 120 MHz with negative phase margin. Replaced by a res_high_po resistor
   of about 3.3 kohm.

1.7 Common-mode error of +20 mV in transient
   Charge injection of the CMFB switches onto ``cmc``. Minimum-size switches,
   a double-length ``cmc`` switch and half-size dummies clocked by CMA bring
   it to -2.4 mV.

1.8 VCMI too slow to recover after the summing-node reset
   With 10 pF it was still 1.04 mV off after 10 ns. 20 pF of MIM gives
   0.13 mV at typical and 0.49 mV at slow.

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
   5 mV in 1.38 ns.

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
