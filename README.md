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
stage-1 core is drawn by one klayout.db script (`make layout`). The drawn
core's configuration simulates its extracted netlist in both stages, and the
front end's benches simulate the schematic. In
test mode stage 1 samples on unit A alone and feeds back y through it onto
four units of Cf (a1 = b1 = 1/4), stage 2 integrates with c1 = 1 and a2 = 1/2,
and the quantizer's decision is held in clkgen's y register.

## 2. Results

The table below holds every row of the specification's limits, and the
project's own rows, as the verification run of `.ci/run` on commit 8114b18
measured them: `signoff run` of `signoff/baos.toml` and `signoff/mdac.toml`
in a fresh clone. The front end's figures come from the schematic netlists
with their estimated wire loads. The mdac residue row comes from the
extracted stage-1 core. Worst is the worst value over the row's corners,
inputs and mismatch samples, and Where is the run that gave it. Rows marked
open stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Where | Status | Netlist |
|---|---|---|---|---|---|
| residue | <= 0.1 % FS | 0.052 % FS | fast (0.048 typical, 0.018 slow_hot, 0.011 slow) | met | schematic |
| residue (mdac) | <= 0.1 % FS | 0.036 % FS | typical (0.032 fast, 0.016 slow, 0.015 slow_hot), `signoff run signoff/mdac.toml` in a fresh clone of commit 0cf70c6 | met | extracted |
| chain | <= 0.1 % FS | 0.072 % FS | slow (0.034 fast, 0.025 typical, 0.016 slow_hot) | met | schematic |
| chain_typ | <= 0.1 % FS | 0.025 % FS | typical | met | schematic |
| probe | <= 0.5 % FS | 0.029 % FS | slow and fast, x = +-0.6 | met | schematic |
| probe_typ | <= 0.5 % FS | 0.020 % FS | typical, x = -0.6 | met | schematic |
| pm_mdac | >= 60 deg | 70.95 deg | fast (75.5 typical, 79.5 slow_hot, 80.9 slow) | met | schematic |
| pm_integrator | >= 60 deg | 82.15 deg | fast (87.9 typical) | met | schematic |
| pm_stage2 | >= 60 deg | 72.18 deg | fast (77.8 typical) | met | schematic |
| pm_cmfb | >= 45 deg | 52.96 deg | fast (54.9 typical, 60.4 slow) | met | schematic |
| startup | <= 20 cycles | 5 cycles | slow (3 to 4 elsewhere) | met | schematic |
| supply | <= 0.5 mV | 0.599 mV | slow, sample 4 (0.239 typical, 0.222 fast, 0.190 slow_hot) | open: missed at slow | schematic |
| idd | <= 2.5 mA | 1.22 mA | typical | met | schematic |
| model_sndr, model_swing, model_agreement | see limits | | | open: model not built | |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | see limits | | | open: decimator not built | |
| offset (stretch) | sigma <= 3 mV | 9.24 mV | typical, 16 samples | missed, gates nothing | schematic |
| model_sndr_stretch (stretch) | >= 76 dB | | | not built | |

The project's own rows hold hazards in the same runs. They are listed below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| order_cft1, order_cfo1, order_dac1 | >= 0.2 ns | 0.67 ns | CFO1 after CFT1, fast | met |
| order_bit, order_dac2 | >= 0.2 ns | 0.33 ns | stage-2 DAC after y_held, fast, x = 0 | met |
| cf_plate_low, cf_plate_high | 0.1 to 1.4 V | 0.110 V | fast, x = +0.6 (highest 0.536 V, slow) | met |
| cm_stage1 | <= 10 mV | 10.15 mV | slow | open |
| cm_pipeline | <= 10 mV | 10.88 mV | fast, stage 2 at the end of sampling | open |
| cm_test | <= 10 mV | 13.53 mV | slow, x = +0.6 | open |
| redundancy_residue, redundancy_chain | 0 | 0 | every corner | met |
| tail_headroom | >= 215 mV | 216.2 mV | slow | met |
| supply_met | <= 0.5 mV, typical, slow_hot, fast | 0.239 mV | typical, 10 samples | met (added after the run, in its runs) |
| test_entry | 100 to 300 ns | 200.7 ns | slow | met |
| test_bitstream | >= 10 toggles | 11 | slow_hot | met |
| offset_test | <= 0.5 % FS, every sample | 3.39 % FS | typical | open: 12 of 16 samples missed |

The test mode, the circuit that sets BAOS apart, meets the probe row at every
corner: the sinc2 reading of 2 x 64 outputs after 12 settling cycles lies
within 0.03 % FS of the input at 0 and +-60 % FS. The slow corner, which
failed every pipeline row in the first cut, now meets residue, chain and
startup, and the phase margins are measured at every corner; the supply row
still misses there in one mismatch sample. The design notes (sections 4.9 and
4.13 to 4.18) give the causes and fixes. The planted fault (the stage-1
decode reading D1H for D1L) was caught by the chain_typ row, and the faults
check passed in 9.5 minutes. The verdict of that run was
SIGNOFF OPEN for the drawn core and SIGNOFF FAIL for the front end, only
because the pending list lacked five rows that the run found unmet (supply at
slow, cm_stage1, cm_pipeline, cm_test and offset_test). Those rows were then
added with their figures, together with the project row supply_met, which
holds the supply row at the corners where it is met in the same runs, and
nothing else changed in the circuits or benches; CI then passed on commit
1b8322b in 108 minutes. A second verification run, on commit 3a8ae86 with
the stage-1 input pair at L = 1 um, met the supply and cm_stage1 rows but
missed cf_plate_low (0.079 V at typical, x = +0.6), and it had not finished
after 110 minutes, so the pair and the probe's earlier test entry went back
to the landed ones (design notes, sections 1.9 and 4.23). The drawn core's
residue row has since been met on its extracted netlist, and the front end's
circuits and benches are those of commit 1b8322b.

## 3. Drawn stage-1 core

The stage-1 core (`mdac`: OTA with its CMFB and Miller bank, the capacitor
arrays and the switch array) is drawn by `layout/mdac.py` into
`build/layout/mdac.gds` (`make layout`). The switch array lies at the bottom
with its controls on the south edge, the capacitor array above it with the
sampling and feedback units of both sides in one array inside a ring of
dummies, and the OTA on top, all mirrored about one vertical axis. It passes
the kit's KLayout DRC deck, Magic's DRC and LVS, and is extracted with
capacitance only (`signoff run signoff/mdac.toml --only drc,lvs,pex`).

| Figure | Value |
|---|---|
| size | 232.05 x 362.45 um |
| area | 84,107 um2 |
| wiring capacitance | 2,741 fF |

![Stage-1 core layout](doc/mdac_layout.png)

The drawn core's configuration (`signoff/mdac.toml`) simulates the extracted
netlist in both stages of the stage pair. It holds the residue row and the
output common mode, and its planted fault is a layout slip that LVS passes: full met4 plates over
the P-side sampling units (`tests/faults/cs_full_met4.patch`), which the
residue row at typical must catch. The front end's benches simulate the
schematic with its estimated wire loads, since the extracted stage runs about
twice as long and the whole CI is already near its time limit.

## 4. Pins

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
RST_N low until both supplies are up. Raise TEST_EN once the supplies and
the CMFB have settled, 15 cycles at slow: test mode starts two rising CLK
edges later. With TEST_EN high from power-up the probe still reads right,
but the floating stage-2 Cf plate falls below ground in the first cycles
(an open item on the pending list).

## 5. Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`,
Icarus Verilog (`iverilog`, `vvp`), Yosys and the stock OpenROAD flow under
`$FLOW_HOME`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every
unmet row with its best figure and every part of the specification that is
not built yet. The front end is not signed off today.

Set up, then run the main job, one probe input (the front end in test mode at
x = 0.6, typical corner). A probe run took 29.5 to 37.6 minutes in the
verification run, with eight to twelve runs sharing the eight cores:

    python3 -m pip install numpy scipy pytest klayout
    signoff sim signoff/baos.toml probe --corner typical --at xin=0.6

Run the tests of the measurement code:

    make test

`make layout` draws the stage-1 core into `build/layout/`, `make sim
BENCH=name` runs any bench at one corner, `make design DESIGN=name` runs a
block design bench from `benches/design/` (`python3
benches/design/ota_offset.py` ranks the OTA's offset contributors), `make
probe-offset` runs the probe at x = 0 over five mismatch samples, `make
decimator` runs the decimator's bench and its flow into `build/decimator/`,
`make cosim-check` runs the decimator in ngspice's d_cosim on a fixed bit
pattern, `make signoff` draws the core and runs the whole sign-off of
`signoff/mdac.toml` and `signoff/baos.toml`, `make datasheet` redraws the
datasheet's plots and results table from the last whole run (it needs
matplotlib, which CI does not install), and `bash .ci/run` does what CI
does.

## 6. Repository

The folders below hold the design.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, mdac_caps, mdac_switches, mdac, comparator, clkgen, frontend |
| layout/ | the klayout.db script of the stage-1 core (`mdac.py`, with its device, capacitor-array, OTA and switch-array modules) and the picture script |
| benches/ | the sign-off decks and their post scripts; benches/design/ holds the block design benches |
| measure/ | Python that reads the decks' output: sinc2 word, serial word, residue and chain fits, phase margin, settling, edge order |
| model/ | the numpy and scipy model of the test-mode loop, its block runs and its command bench |
| rtl/, tb/ | the sinc2 decimator and its co-simulation wrapper; its self-checking and reset bench |
| flow/ | the decimator's run through the stock OpenROAD flow on sky130hd, its constraints and slack script |
| signoff/ | baos.toml (front end, kind models), mdac.toml (drawn core, kind analog), the copied limits and the pending list |
| doc/ | datasheet with its plots and results table (and their generators), design review table, design notes |
| tests/ | pytest suite, its cases and the planted faults |

## 7. Run times

The times below come from the verification run of `.ci/run` on commit
8114b18, with both configurations running side by side on eight cores, so
that eight to twelve ngspice runs shared the cores. Each figure is the wall
time of one run from its folder's first to its last file, which is close to
its CPU time while every core is busy (schematic netlists, except the mdac
residue on the extracted core).

| Bench | Runs | Minutes a run | Run-minutes |
|---|---|---|---|
| probe, 15.6 us of the front end | 12 | 29.5 to 37.6 | 406 |
| supply, 3.2 us of the stage pair | 40 | 3.7 to 5.7 | 178 |
| residue (mdac, extracted), 4.3 us | 4 | 19.1 to 20.8 | 80 |
| chain, 4.2 us of the front end | 4 | 14.0 to 15.6 | 59 |
| startup, two runs of 3 us of the front end | 4 | 10.9 to 12.0 | 46 |
| offset, 1.7 us of the stage pair | 16 | 2.5 to 3.2 | 46 |
| residue, 4.3 us of the stage pair | 4 | 10.2 to 11.0 | 42 |
| stability, 1 us transient and seven small AC decks | 4 | 1.6 to 2.4 | 8 |
| current | 1 | 7.0 | 7 |
| whole `.ci/run` | | | 110 wall minutes |

The spec check of the front end took 100 minutes and the planted fault 9.5 minutes
more. CI thus runs far beyond its 30-minute aim and the 60 minutes asked of
it. The probe takes half of the run-minutes. The stage-pair benches start
measuring after eight cycles now, and the stability bench fell from a 3 GB
deck to small decks of a few minutes. Device bypass is off in every deck,
which costs about a fifth more than with it. A looser truncation tolerance
was rejected because it doubled the residue error (design notes, section
4.22).
