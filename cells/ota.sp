* ============================================================================
* ota.sp: two-stage Miller OTA with switched-capacitor CMFB
* ============================================================================

* ----------------------------------------------------------------------------
* Core: bias, VCMI, both stages, Miller bank
* ----------------------------------------------------------------------------

.subckt ota_core VDDA VSS INP INN OUTP OUTN VCMI IBIAS CSEL1 CSEL0 OSH cmc vbref

* bias reference and mirrors
xmref   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ takes the 10 uA IBIAS
xmnbp   vbp   IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 10 uA into the PMOS reference
xmpbp   vbp   vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ PMOS reference, 10 uA
xmncp   vcp   IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 10 uA into the cascode reference
xmpcp   vcp   vcp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ narrow diode sets the PMOS cascode gate
xmpcn   vcn   vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ 10 uA into the cascode reference
xmncn   vcn   vcn   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ narrow diode sets the NMOS cascode gate

* CMFB reference, a half first stage at half the current
xmri1   ri    vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ one tail finger
xmri2   ri    vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ one tail finger
xmrin1  rs    VCMI  ri    ri   sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ one input finger
xmrin2  rs    VCMI  ri    ri   sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ one input finger
xmrs1   rs    vsk   rss   VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ one sink finger
xmrs2   rs    vsk   rss   VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ one sink finger
xmrs3   rs    vsk   rss   VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ one sink finger
xmrc    q     vcn   rs    VSS  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ NMOS cascode over 2
xmrk    q     vcp   rt    VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ PMOS cascode over 2
xmrd1   rt    q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ one top finger, its gate is the balancing vcmp
xmrd2   rt    q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ one top finger
xmrm    vbref q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ one xmcd finger at the same drain voltage
xmnrf   vbref vbref VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ one xmcm finger

* second-stage load reference
xmnbl   vbl   IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 10 uA
xmpbl   vbl   vbl   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ low density so the loads saturate close to VDDA

* input common mode
xmpvx   vx    vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ 10 uA into the level stack
xmvxb   vx    vx    va    VSS  sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ wide replica of the follower
xmvxa   va    va    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ dense: VCMI 59 to 74 mV above its level at 4 um, from the tail room of the L = 1 um pair
xmfb    vy    vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58        $ 20 uA follower bias, also the sourcing limit
xmf1    vy    vx    VCMI  VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ dense follower, VCMI 0.50 V at slow and 0.36 V at fast
xmf2    VCMI  vy    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ shunt device, high Vt keeps xmf1 saturated

* first stage
xmt1    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt2    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt3    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt4    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt5    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt6    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt7    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmt8    tail  vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ 60 uA tail in eight fingers
xmip1   fn    INP   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ L = 1 um halves the gate load on the summing node, which multiplies the OTA noise and offset
xmip2   fn    INP   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ L = 1 um halves the gate load on the summing node, which multiplies the OTA noise and offset
xmip3   fn    INP   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ L = 1 um halves the gate load on the summing node, which multiplies the OTA noise and offset
xmip4   fn    INP   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ L = 1 um halves the gate load on the summing node, which multiplies the OTA noise and offset
xmin1   fp    INN   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ matched to xmip
xmin2   fp    INN   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ matched to xmip
xmin3   fp    INN   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ matched to xmip
xmin4   fp    INN   tail  tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ matched to xmip
xmsn1   fn    vsk   sn    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 75 uA fold sink in six fingers, each over a 10 kohm unit, above the 60 uA tail
xmsn2   fn    vsk   sn    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 75 uA fold sink in six fingers, each over a 10 kohm unit, above the 60 uA tail
xmsn3   fn    vsk   sn    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 75 uA fold sink in six fingers, each over a 10 kohm unit, above the 60 uA tail
xmsn4   fn    vsk   sn    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 75 uA fold sink in six fingers, each over a 10 kohm unit, above the 60 uA tail
xmsn5   fn    vsk   sn    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 75 uA fold sink in six fingers, each over a 10 kohm unit, above the 60 uA tail
xmsn6   fn    vsk   sn    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 75 uA fold sink in six fingers, each over a 10 kohm unit, above the 60 uA tail
xmsp1   fp    vsk   sp    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ matched to xmsn
xmsp2   fp    vsk   sp    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ matched to xmsn
xmsp3   fp    vsk   sp    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ matched to xmsn
xmsp4   fp    vsk   sp    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ matched to xmsn
xmsp5   fp    vsk   sp    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ matched to xmsn
xmsp6   fp    vsk   sp    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ matched to xmsn
xmcn    o1n   vcn   fn    VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ NMOS cascode, wide to keep the sinks saturated
xmcp    o1p   vcn   fp    VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ matched to xmcn
xmkn    o1n   vcp   tn    VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ PMOS cascode
xmkp    o1p   vcp   tp    VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ matched to xmkn
xmqn1   tn    vcmp  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ top source in four fingers, two set by the CMFB
xmqn2   tn    vcmp  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ top source in four fingers, two set by the CMFB
xmqn3   tn    q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ two fingers on the reference's q halve the common-mode loop gain
xmqn4   tn    q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ two fingers on the reference's q halve the common-mode loop gain
xmqp1   tp    vcmp  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ matched to xmqn
xmqp2   tp    vcmp  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ matched to xmqn
xmqp3   tp    q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ matched to xmqn3
xmqp4   tp    q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ matched to xmqn4

* fold-sink degeneration: one 10 kohm unit a finger (1.6 kohm a side at
* typical) cuts the sinks' noise current by (1 + gm R)^2, about 7, where
* they gave 93 % of the OTA's flicker and 80 % of its white input noise
xrsn1   sn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsn2   sn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsn3   sn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsn4   sn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsn5   sn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsn6   sn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsp1   sp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsp2   sp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsp3   sp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsp4   sp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsp5   sp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrsp6   sp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a sink finger, 135 mV at 12.5 uA
xrrs1   rss   VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a reference sink finger
xrrs2   rss   VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a reference sink finger
xrrs3   rss   VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ one unit a reference sink finger
xmpsk   vsk   vbp   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 12.5 uA, one sink finger's current
xmsk    vsk   vsk   rk    VSS  sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ replica sink finger sets the degenerated sinks' gate
xrsk    rk    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20 $ its unit

* common-mode control
xmcm1   vcmp  cmc   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ turns the CMFB level into current, long to match xmnrf at another drain voltage
xmcm2   vcmp  cmc   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ turns the CMFB level into current, long to match xmnrf at another drain voltage
xmcd1   vcmp  vcmp  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ one to one into the two CMFB fingers of each side
xmcd2   vcmp  vcmp  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ one to one into the two CMFB fingers of each side

* second stage
xmdp    OUTP  o1n   VSS   VSS  sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58       $ gm2, low overdrive for swing
xmdn    OUTN  o1p   VSS   VSS  sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58       $ matched to xmdp
xmlp    OUTP  vbl   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ 150 uA load, wide for swing
xmln    OUTN  vbl   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ matched to xmlp

* output short while the stage samples in pipeline mode (OSH)
xosh    o1n   OSH   o1p   VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OSH: first stage shorted, so the second stage has no differential drive
xosho   OUTP  OSH   OUTN  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OSH: outputs shorted, so the sampling phase leaves them off the rails

* Miller nulling resistors
xrzp    o1n   zp    VSS   sky130_fd_pr__res_high_po w=0.69 l=6 $ about 3.3 kohm, a triode NMOS here peaked at slow
xrzn    o1p   zn    VSS   sky130_fd_pr__res_high_po w=0.69 l=6 $ matched to xrzp

* Miller bank, P side
xcbp    zp    OUTP  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ fixed unit, always in
xs0p    zp    CSEL0 s0p   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ LVT: 2.9 kohm at slow, where a regular device is 25 kohm
xc0p    s0p   OUTP  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ with the fixed unit 0.30 pF, code 01 for the MDAC
xs1p    zp    CSEL1 s1p   VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice xs0p for twice the load
xc1p1   s1p   OUTP  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ with the fixed unit 0.45 pF, code 10 for the integrator
xc1p2   s1p   OUTP  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ with the fixed unit 0.45 pF, code 10 for the integrator

* Miller bank, N side
xcbn    zn    OUTN  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ fixed unit, always in
xs0n    zn    CSEL0 s0n   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ LVT: 2.9 kohm at slow, where a regular device is 25 kohm
xc0n    s0n   OUTN  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ with the fixed unit 0.30 pF, code 01 for the MDAC
xs1n    zn    CSEL1 s1n   VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice xs0n for twice the load
xc1n1   s1n   OUTN  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ with the fixed unit 0.45 pF, code 10 for the integrator
xc1n2   s1n   OUTN  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ with the fixed unit 0.45 pF, code 10 for the integrator

* VCMI decoupling
xcd1    VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 4 x 1.25 pF: the kick of a reset is common mode, and VCMI is up in 0.3 us
xcd2    VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 4 x 1.25 pF: the kick of a reset is common mode, and VCMI is up in 0.3 us
xcd3    VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 4 x 1.25 pF: the kick of a reset is common mode, and VCMI is up in 0.3 us
xcd4    VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 4 x 1.25 pF: the kick of a reset is common mode, and VCMI is up in 0.3 us

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Miller bank met3 plates (4 fF a unit) and output routing
cwop    OUTP  VSS   40f
cwon    OUTN  VSS   40f
cwo1p   o1p   VSS   10f
cwo1n   o1n   VSS   10f
cwzp    zp    VSS   5f
cwzn    zn    VSS   5f
cwvcmp  vcmp  VSS   5f

.ends ota_core

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------

.subckt ota_cmfb VDDA VSS OUTP OUTN VCM CMS CMA cmc vbref

* sense capacitors
xcsp    OUTP  cmc   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF sense, with the refresh unit 0.16 pF on the output in amplify
xcsn    OUTN  cmc   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF sense, small load on the output in amplify

* refresh capacitors, twice the sense units, so that a power-up error of
* 0.8 V is gone within 20 cycles at slow
xcrp    tp    bp    sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ twice the sense unit for fast power-up settling
xcrn    tn    bn    sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ twice the sense unit for fast power-up settling

* local clock inverters for the PMOS halves
xmisn   cmsb  CMS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two small gates
xmisp   cmsb  CMS   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
xmian   cmab  CMA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two small gates
xmiap   cmab  CMA   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* The refresh capacitors are charged to VCM less vbref in the sampling phase
* and shared with the sense capacitors in the amplify phase. The stage's
* outputs sit at the rails while it samples, so a refresh there would set the
* common mode of that state and not of the amplify phase, where it counts.
* The switches on VCM and on the outputs are transmission gates, because a
* lone LVT NMOS stops passing near 0.88 V at the slow corner, and their two
* halves carry about equal channel charge.
xsap    tp    CMS   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ channel charge of xsapp
xsapp   tp    cmsb  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes VCM at slow
xsbp    bp    CMS   vbref VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum charge injection
xssp    tp    CMA   OUTP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ channel charge of xsspp
xsspp   tp    cmab  OUTP  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper output range
xscp    bp    CMA   cmc   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twice the channel of xdcp
xsan    tn    CMS   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsap
xsanp   tn    cmsb  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsapp
xsbn    bn    CMS   vbref VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsbp
xssn    tn    CMA   OUTN  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xssp
xssnp   tn    cmab  OUTN  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsspp
xscn    bn    CMA   cmc   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xscp

* Dummies on cmc take back the charge that xscp and xscn release when CMA
* falls, because the hold charge on cmc sets the output common mode.
xdcp    cmc   CMS   cmc   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the channel of xscp
xdcn    cmc   CMS   cmc   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the channel of xscn

* The common-mode loop crossed over near 80 MHz with 42 degrees at typical.
* A fixed capacitor on cmc divides the sense and refresh capacitors down and
* moves the crossover below the mirror pole.
xccm    cmc   VSS   sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, twice the sense and refresh units together

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* met3 plates of the sense and refresh units
cwcmc   cmc   VSS   4f
cwbp    bp    VSS   2f
cwbn    bn    VSS   2f

.ends ota_cmfb

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

.subckt ota VDDA VSS INP INN OUTP OUTN VCM VCMI IBIAS CSEL1 CSEL0 CMS CMA OSH
xcore   VDDA VSS INP INN OUTP OUTN VCMI IBIAS CSEL1 CSEL0 OSH cmc vbref ota_core
xcmfb   VDDA VSS OUTP OUTN VCM CMS CMA cmc vbref ota_cmfb
.ends ota
