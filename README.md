# BAOS

BAOS is the front end of a 10 MS/s pipeline ADC on SKY130: two 1.5-bit
flip-around MDAC stages and the sub-ADC of the third stage, built from the
kit's 1.8 V devices. By clock gating alone the two MDACs become the
integrators of a second-order single-bit CIFB sigma-delta modulator, and one
third-stage comparator becomes its quantizer. The first integrator samples the
input and feeds back y through the same capacitor unit, so the DC transfer of
this probe is one without calibration. A production tester reads the probe's
bitstream (and, once the decimator exists, its DC word) on one digital pin.

## 1. Block diagram

```
 VINP/N --> stage 1 (mdac) --------> stage 2 (mdac) --------> RESP/N (back end)
            + 2 comparators  D1H/L   + 2 comparators  D2H/L   + stage-3 sub-ADC (2 comparators) -> D3H/L
                 ^                        ^                         | D3H is the quantizer in test mode
                 +------ clkgen: phases, NAND/NOR gating, DAC decode, y register <--- CLK, TEST_EN, RST_N
                                   +--> BIT, TEST_ON
```

Each `mdac` holds a fully differential two-stage Miller OTA with a
switched-capacitor CMFB and a Miller bank on CSEL[1:0], four sampling and four
feedback `cap_mim_m3_1` units per side, and bootstrapped NMOS switches. The
stage-1 core is drawn by one klayout.db script (`make layout`), and every
bench simulates its extracted netlist in both stages. In
test mode stage 1 samples on unit A alone and feeds back y through it onto
four units of Cf (a1 = b1 = 1/4), stage 2 integrates with c1 = 1 and a2 = 1/2,
and the quantizer's decision is held in clkgen's y register.

## 2. Results

The table below holds every row of the specification's limits as the
verification run of `.ci/run` on commit ad2242c measured it: `signoff run
signoff/baos.toml` in a fresh clone, every figure from the schematic netlists
(no layout is drawn yet). Worst is the worst value over the row's corners,
inputs and mismatch samples, and Where is the run that gave it. Rows marked
open stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Where | Status | Netlist |
|---|---|---|---|---|---|
| residue | <= 0.1 % FS | 2.68 % FS | slow (0.060 at fast, 0.025 at typical) | open: missed at slow | schematic |
| chain | <= 0.1 % FS | 3.07 % FS | slow (0.064 at fast, 0.052 at typical) | open: missed at slow | schematic |
| chain_typ | <= 0.1 % FS | 0.052 % FS | typical | met | schematic |
| probe | <= 0.5 % FS | 0.078 % FS | slow_hot and fast, x = +0.6 | met | schematic |
| probe_typ | <= 0.5 % FS | 0.054 % FS | typical, x = -0.6 | met | schematic |
| pm_mdac | >= 60 deg | 76.2 deg | typical (80.7 at slow_hot) | open: not measured at slow and fast | schematic |
| pm_integrator | >= 60 deg | 88.2 deg | typical (92.3 at slow_hot) | open: not measured at slow and fast | schematic |
| pm_stage2 | >= 60 deg | 78.2 deg | typical (85.3 at slow_hot) | open: not measured at slow and fast | schematic |
| pm_cmfb | >= 45 deg | 57.1 deg | typical (63.6 at slow_hot) | open: not measured at slow and fast | schematic |
| startup | <= 20 cycles | 38 cycles | slow (2 at the other corners) | open: missed at slow | schematic |
| supply | <= 0.5 mV | 4.65 mV | slow, sample 5 (0.34 at typical and slow_hot, 0.30 at fast) | open: missed at slow | schematic |
| idd | <= 2.5 mA | 1.04 mA | typical | met | schematic |
| model_sndr, model_swing, model_agreement | see limits | | | open: model not built | |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | see limits | | | open: decimator not built | |
| offset (stretch) | sigma <= 3 mV | 5.16 mV | typical, 16 samples | missed, gates nothing | schematic |
| model_sndr_stretch (stretch) | >= 76 dB | | | not built | |

The test mode, the circuit that sets BAOS apart, meets the probe row at every
corner: the sinc2 reading of 2 x 64 outputs after 12 settling cycles lies
within 0.08 % FS of the input at 0 and +-60 % FS. In the same runs the end of
phase 2 kept its order in every cycle of the frame: CFT1 opened at least
0.72 ns after TOP2, CFO1 at least 0.68 ns and the stage-1 DAC at least 0.91 ns
after CFT1, and y_held moved at least 2.48 ns after CFO1 opened and at least
0.33 ns before the stage-2 DAC closed (all at fast). The slow
corner (ss, 1.62 V, -40 C) fails every pipeline-mode row: there the stage-1
output common mode in amplify settles far above VCM, as the design notes
describe in section 4.9. The planted fault (the stage-1 decode reading D1H for
D1L) was caught by the chain row. The verdict of that run was SIGNOFF FAIL,
because the pending list lacked the rows that it found unmet. Those rows were
then added and nothing else changed in the circuits or benches. The whole run
was not repeated, so the SIGNOFF OPEN that it should now end in is expected,
not observed.

## 3. Pins

The front end (`cells/frontend.sp`) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V; OTAs on VDDA, all else on VDDD |
| VINP, VINN | in | input, common mode VCM, 1.6 Vpp differential full scale |
| VCM | in | VDDA/2 |
| REFP, REFN | in | VCM + 0.4 V and VCM - 0.4 V |
| IBIAS1, IBIAS2 | in | 10 uA into the pin, one for each OTA |
| CLK | in | 10 MHz, 50 % duty, high is phase 1 |
| RST_N | in | asynchronous reset of clkgen's registers, low at power-up |
| TEST_EN | in | 0 pipeline mode, 1 test mode, synchronised in clkgen |
| CSEL1, CSEL0 | in | Miller select: 01 in pipeline mode, 10 in test mode |
| RESP, RESN | out | stage-2 residue |
| D1H ... D3L | out | sub-ADC thermometer bits |
| BIT | out | test-mode bitstream (y register) |
| TEST_ON | out | synchronised test mode, high from the clear cycle on |

Power up VDDA and VDDD first, or together with the references: REFP, REFN
and VCM must not rise ahead of the supplies, because REFP sits on the source
of the DAC PMOS devices and the comparator plate drivers, whose n-wells are
on VDDD. The benches ramp the references and VCM with the supplies. Hold
RST_N low until both supplies are up. TEST_EN may be high from power-up:
test mode then starts two rising CLK edges after RST_N rises.

## 4. Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every
unmet row with its best figure and every part of the specification that is
not built yet. The front end is not signed off today.

Set up, then run the main job, one probe input (the front end in test mode at
x = 0.6, typical corner), which takes about 20 minutes on one core:

    python3 -m pip install numpy scipy pytest klayout
    signoff sim signoff/baos.toml probe --corner typical --at xin=0.6

Run the tests of the measurement code:

    make test

`make layout` draws the stage-1 core into `build/layout/`, `make sim
BENCH=name` runs any bench at one corner, `make design DESIGN=name` runs a
block design bench from `benches/design/`, `make probe-offset` runs the probe
at x = 0 over five mismatch samples, `make signoff` draws the core and runs
the whole sign-off of `signoff/mdac.toml` and `signoff/baos.toml`, and `bash
.ci/run` does what CI does.

## 5. Repository

The folders below hold the design.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, mdac_caps, mdac_switches, mdac, comparator, clkgen, frontend |
| layout/ | the klayout.db script of the stage-1 core (`mdac.py`, with its device, capacitor-array, OTA and switch-array modules) and the picture script |
| benches/ | the sign-off decks and their post scripts; benches/design/ holds the block design benches |
| measure/ | Python that reads the decks' output: sinc2 word, residue and chain fits, phase margin, settling, edge order |
| signoff/ | baos.toml (front end, kind models), mdac.toml (drawn core, kind analog), the copied limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest suite, its cases and the planted faults |

## 6. Run times

The times below are wall-clock minutes from the verification run of
`.ci/run` on commit ad2242c, in which eight ngspice runs shared the eight cores
(schematic netlists).

| Run | Minutes |
|---|---|
| probe, one transient of 15.6 us at slow (three inputs) | 19.7, 20.3, 21.1 |
| probe, one transient at typical (three inputs) | 18.6 to 19.9 |
| chain, 5 us of the front end, each corner | 3.4 to 3.9 |
| residue, 5 us of the stage pair on bench phases, each corner | 2.0 to 2.4 |
| whole `.ci/run` | 59 |

The plan's budget of 3 minutes for a probe transient at slow is missed by a
factor of seven. The front end has 1,118 MOSFETs after the second pass,
and every edge of any block sets a time point for all of them. What was tried
is recorded in the design notes (sections 4.2 and 4.3): a maximum time step in
place of the print step, KLU, device bypass, leaner clock generator, switch
and comparator cells, sub-ADC comparators held in reset in test mode, and a
looser reltol, which was rejected because it moved the integrator states by
tens of millivolts. The residue, supply, offset and stability benches run the
two stages on bench phases, which costs a tenth of the front end. CI takes
longer than its 30-minute aim.
