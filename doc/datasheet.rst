==========================================================
BAOS: pipeline ADC front end with a built-in DC probe
==========================================================

1. Description
==============

BAOS is the front end of a 10 MS/s pipeline ADC on SKY130: two 1.5-bit
flip-around MDAC stages and the sub-ADC of the third stage, built from the
kit's 1.8 V devices. By clock gating alone the two MDACs become the two
integrators of a second-order single-bit CIFB sigma-delta modulator, and one
third-stage comparator becomes its quantizer. The first integrator samples
the input and feeds back the decision through the same capacitor unit, so
the DC transfer of this probe is one without calibration. A sinc2
decimator by 128 turns the bitstream into a 13-bit DC word, which a
production tester reads on one digital pin, TEST_OUT.

The block diagram below shows the signal path in pipeline mode and the
reuse of the blocks in test mode.

::

   VINP/N --> stage 1 (mdac) --------> stage 2 (mdac) --------> RESP/N
              + 2 comparators  D1H/L   + 2 comparators  D2H/L   + stage-3 sub-ADC -> D3H/L
                   ^                        ^                        | D3H: quantizer in test mode
                   +---- clkgen: phases, NAND/NOR gating, DAC decode, y register <-- CLK, TEST_EN, RST_N
                                      +--> BIT, TEST_ON --> decimator --> TEST_OUT

Each ``mdac`` holds a fully differential two-stage Miller OTA, whose
fold sinks each stand on a poly resistor unit to cut their flicker noise,
with a switched-capacitor CMFB and a Miller capacitor bank selected by
CSEL[1:0],
four sampling and four feedback ``cap_mim_m3_1`` units per side, and
bootstrapped NMOS switches. While a stage samples in pipeline mode, its
output short OSH ties the OTA's first-stage outputs together and OUTP to
OUTN, so the idle outputs leave the rails; it stays open in test mode,
where the plan's switch table closes it too, because the floating Cf
plates would follow the outputs down (design notes, section 5.5). The
stage-1 core is drawn by one klayout.db script and extracted with
capacitance only.

2. Pins
=======

The front end and the decimator have the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VDDD, VSS
     - supply
     - 1.62 to 1.98 V; the OTAs on VDDA, everything else on VDDD
   * - VINP, VINN
     - in
     - input, common mode VCM, 1.6 Vpp differential full scale
   * - VCM
     - in
     - VDDA/2
   * - REFP, REFN
     - in
     - VCM + 0.4 V and VCM - 0.4 V (Vref = 0.8 V differential)
   * - IBIAS1, IBIAS2
     - in
     - 10 uA into the pin, one for each OTA
   * - CLK
     - in
     - 10 MHz, 50 % duty, high is phase 1
   * - RST_N
     - in
     - asynchronous reset of clkgen's registers and of the decimator, low at power-up
   * - TEST_EN
     - in
     - 0 pipeline mode, 1 test mode, synchronised in clkgen
   * - CSEL1, CSEL0
     - in
     - Miller capacitor select: 01 in pipeline mode, 10 in test mode
   * - RESP, RESN
     - out
     - stage-2 residue
   * - D1H to D3L
     - out
     - sub-ADC thermometer bits of the three stages
   * - BIT
     - out
     - test-mode bitstream (y register)
   * - TEST_ON
     - out
     - test mode active, high from the clear cycle on
   * - TEST_OUT
     - out
     - serial DC word of the decimator

3. Operating conditions
=======================

The figures of section 5 hold under the conditions below, at the four
corners that the sign-off runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDDA, VDDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Full scale
     - 1.6 Vpp differential (+-Vref, Vref = 0.8 V)
   * - Clock
     - 10 MHz
   * - Bias current
     - 10 uA into each IBIAS pin

The sign-off corners are typical (tt, 1.8 V, 27 C, typical resistors and
capacitors), slow (ss, 1.62 V, -40 C, high resistors and capacitors),
slow_hot (ss, 1.62 V, 85 C, high) and fast (ff, 1.98 V, 85 C, low).

Power up VDDA and VDDD first, or together with the references. REFP, REFN
and VCM must not rise ahead of the supplies, because REFP sits on the source
of the DAC PMOS devices and of the comparator plate drivers, whose n-wells
are on VDDD. Hold RST_N low until both supplies are up.

Test mode must not start earlier than 1 us after both supplies reach 90 %,
when VCMI and the CMFB have settled. Test mode starts two rising CLK edges
after TEST_EN rises with RST_N high, or after RST_N rises with TEST_EN
already high. So with TEST_EN high from power-up, RST_N must stay low for
that 1 us. The start-up bench does this and releases RST_N at 1.25 us,
and the probe bench raises TEST_EN at 1.43 us. If test mode starts in the
first 0.6 us, the floating stage-2 Cf plate falls to -0.24 V at slow
before the CMFB settles, which forward-biases the junction of the open
CFT switch, although the reading stays within 0.03 % FS (signoff sim of
the probe with TEST_EN high from power-up and RST_N at 150 ns, schematic,
one run a corner and input, on a design before the OTA change of commit
f8b2836; not repeated on the shipped design). Under the power-up order the
plate stays at 0.159 V or more at every corner (start-up bench,
verification run of ``.ci/run`` on commit 1096e41, schematic).

4. Operation
============

4.1 Pipeline mode
-----------------

Each stage samples its input on all four Cs units and its feedback units in
its sampling phase, and amplifies by two with the DAC level -Vref, 0 or
+Vref in the other phase. Stage 1 samples in phase 1 and stage 2 in phase
2. The comparators of each stage decide at +-Vref/4, so the residue stays
within +-Vref for comparator offsets up to +-200 mV.

4.2 Test mode
-------------

With TEST_EN high, clkgen stops the resets of both MDACs and forms the loop
below, in units of Vref, with n the clock cycle.

::

   U2[n] = U2[n-1] + U1[n-1] - y[n-1]/2
   y[n]  = sgn(U2[n])
   U1[n] = U1[n-1] + (x[n] - y[n-1])/4

Stage 1 samples the input on unit A alone and feeds back y through the
same unit onto four units of Cf, so a1 = b1 = 1/4 and the mean of y equals
x. Stage 2 integrates with c1 = 1 and a2 = 1/2, and the stage-3 comparator
with its threshold switched to zero is the quantizer. Both DACs read y from
a register in clkgen, loaded on the rising CLK edge. The first test cycle
clears both integrators.

4.3 Decimator and test pin
--------------------------

The decimator (``rtl/decimator.sv``) samples BIT on every falling CLK edge
while TEST_ON is high. It discards 12 bits, weighs the next 128 bits with
the triangle 1, 2, ..., 64, 63, ..., 1, 0 (two 64-bit boxcars convolved,
weights summing to 4096) and sends the sum W on TEST_OUT, one bit a clock,
in the frame below. Frames follow back to back. TEST_ON low drops the frame
in progress and holds TEST_OUT low.

.. list-table::
   :header-rows: 1

   * - Bit
     - Content
   * - 1
     - start bit, 1
   * - 2 to 14
     - W, 13 bits, MSB first
   * - 15
     - odd parity over W and itself
   * - then
     - 0 until the next word

The probe's reading is x = W/2048 - 1 in units of Vref. The decimator has
36 flip-flops, all on the falling edge with an asynchronous reset, and
takes 2,464 um2 in 295 of the kit's high-density standard cells, taps included
(decimator_flow bench, verification run of ``.ci/run`` on commit 1096e41).

5. Characteristics
==================

5.1 Results
-----------

The table below gives every row of the specification's limits and the
project's own rows, worst over the inputs and mismatch samples of each
corner, from the verification run of ``.ci/run`` on commit 1096e41. The
run that gave each figure is named beside it (x is the probe input, a
sample a fixed-seed mismatch draw). Figures of the model come from the
numpy and scipy model fed by block runs of the schematic at the same
corner, and its noise figures are estimates from ``.noise`` and kT/C,
because ngspice transients are noiseless. Rows marked open stand in the
pending list of the sign-off with their reasons.

.. include:: results.rst

5.2 Probe transfer
------------------

The probe reads the input within 0.044 % FS at every corner, at 0
and +-60 % FS, from one 128-bit frame after 12 settling bits (schematic,
verification run of ``.ci/run`` on commit 1096e41; the worst is slow,
+60 % FS). The model's long-average DC transfer at the same corner and
input agrees with the transistor frame within 0.065 % FS (the worst is
fast, -60 % FS).

.. image:: probe_transfer.png

5.3 Stage-1 residue transfer
----------------------------

The stage-1 residue at the end of amplify over 33 DC levels, and its error
after the offset is removed, for the schematic and for the extracted core,
are plotted below (verification run of ``.ci/run`` on commit 1096e41).
Most of the scatter from level to level comes from the input that the
bench reads at reltol 1e-4, not from the stage (design notes, section
4.4).

.. image:: residue_transfer.png

5.4 Loop gains
--------------

The stage-1 loop gains at typical in the MDAC and in the integrator
configuration are plotted below (schematic, verification run of ``.ci/run``
on commit 1096e41).

.. image:: loop_gain.png

5.5 Model spectrum
------------------

The model's output spectrum at slow, with a 4.6 kHz tone at 60 % FS over
2^18 cycles under a Hann window, is plotted below. It gives an SNDR of
73.9 dB at OSR 128 against 70 dB, with 64.7 uV of in-band noise: 31.7 uV
kT/C, 38.7 uV thermal and 41.0 uV flicker noise of the stage-1 OTA
(verification run of ``.ci/run`` on commit 1096e41). The row is met; the
stretch row's 76 dB is missed.

.. image:: model_spectrum.png

5.6 Test-mode offset
--------------------

The input-referred offset of the stage-1 integrator in test mode over the
16 fixed-seed mismatch samples at typical is plotted below (schematic,
verification run of ``.ci/run`` on commit 1096e41). It is the probe's
offset, which calibration-free gain does not remove. 8 of 16 samples
exceed 0.5 % FS, the worst at 1.23 % FS, so this row is open.

.. image:: offset_test.png

6. Layout
=========

The stage-1 core is drawn by ``layout/mdac.py``: the switch array at the
bottom, the capacitor array above it with the sampling and feedback units
of both sides in one common-centroid array inside a ring of dummies, and
the OTA on top, all mirrored about one vertical axis. It is
232.05 x 413.21 um (95,885 um2) with 3,089 fF of extracted wiring
capacitance (extraction of the verification run of ``.ci/run`` on commit
1096e41), and passes the kit's KLayout DRC deck, Magic's DRC and LVS.

.. image:: mdac_layout.png

7. Open items
=============

The rows below are not met today. Each stands in the sign-off's pending
list with its best figure and reason, and the design notes give the causes.

The table below lists them with their figures in the verification run of
``.ci/run`` on commit 1096e41 (schematic unless named).

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - supply
     - 0.564 mV at slow, sample 6 (the same in the whole run of ``.ci/run``
       on commit f8b2836). At slow the row fails in every mismatch sample,
       and with none, when the edges land just before stage 2 takes the
       residue in the front end.
     - 0.5 mV, worst mismatch sample
   * - offset_test
     - 8 of 16 samples beyond 0.5 % FS, worst 1.23 % FS
     - 0.5 % FS, every sample
   * - stage 1 extracted in the front end
     - the front end's benches still simulate the schematic
     - extracted stage 1

The crossed corners of the specification's ranges that the locked corners
leave out (eleven, design notes, section 4.24) met every row of the
stability bench and, at two of them, of the start-up bench, in one run each
outside CI (signoff sim, schematic, on the design of commit 20a2c76, before
the OTA change of commit f8b2836).
