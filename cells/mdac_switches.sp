* ============================================================================
* mdac_switches.sp: switch array of one MDAC stage
* ============================================================================

* ----------------------------------------------------------------------------
* Bootstrapped NMOS switch
* ----------------------------------------------------------------------------

* The capacitor is charged to VDDD while CTRL is low and then stacked on the
* driven side A, so the switch sees about 0.9 VDDD of gate drive at any input.
* The gate pull-down runs through a cascode whose midpoint sits at VDDD while
* the switch is on, so no gate, drain or source pair holds more than VDDD. The
* main device's gate-to-bulk does reach VDDD + A across an inverted channel.

.subckt bootstrap_switch VDDD VSS CTRL A B

* control logic
xmcn ctrlb   CTRL  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay stage
xmcp ctrlb   CTRL  VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay stage
xmdn ctrld   ctrlb VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay stage
xmdp ctrld   ctrlb VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds its level against the gate coupling

* The bottom plate is released only once the delayed copy of CTRL is high,
* so the top plate has charged the gate and the stacking device has taken
* over. A floating bottom plate would follow the top plate below ground.
xmr1n release ctrld rstack VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND of CTRL and its delayed copy
xmr2n rstack  CTRL  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xmr1p release CTRL  VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast rise at turn-off
xmr2p release ctrld VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same

* The gate discharge is released only once the delayed copy of CTRL is low,
* so the bottom plate drops first and takes the gate down to about VDDD
* before the cascode conducts. Otherwise the cascode would see VDDD + A.
xmo1n drop    CTRL  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR of CTRL and its delayed copy
xmo2n drop    ctrld VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xmo1p dstack  CTRL  VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
xmo2p drop    ctrld dstack VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same

* main device
xmsw B gate A VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CFO under 1 kohm at slow

* bootstrap capacitor, met3 plate on the driven bottom node
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF against about 20 fF on the gate

* charge phase
xmbl bottom release VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ overpowers the stacking device at turn-off
xmtc VDDD   gate    top    top  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ recharges in 50 ns, well on the top plate

* boost phase
xmtg gate   pull    top    top  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the gate on the top plate at both edges
xmbi bottom gate    A      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, spares A at turn-off

* gate of the lift device
* The lift device's gate must return to the top plate once the gate is
* discharged, or the lift device keeps draining the capacitor into the
* cascode. A regular PMOS is off there at slow, so this one is LVT.
xmpu pull   gate    top    top  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loses to the start-up device
xmps pull   CTRL    bottom VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ starts the boost
xmpg pull   gate    bottom VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes A above VDDD - Vt

* gate discharge through a cascode
xmgc gate   VDDD    mid    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off within 0.5 ns
xmgh mid    drop    VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cascode off while boosted
xmgd mid    drop    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same strength as the cascode

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwbottom bottom VSS 4f
cwgate   gate   VSS 2f

.ends bootstrap_switch

* ----------------------------------------------------------------------------
* Switch array
* ----------------------------------------------------------------------------

.subckt mdac_switches VDDD VSS INP INN OUTP OUTN SUMP SUMN VCMI FTP FTN FBP FBN
+ BAP BBP BCP BDP BAN BBN BCN BDN REFP REFN TOP OSH CFT CFI CFO
+ INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND

* local inverters
xmion oshb OSH VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one small gate
xmiop oshb OSH VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
xman  dpab DPA VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives one DAC PMOS
xmap  dpab DPA VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ balanced edges
xmbn  dpbb DPB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmbp  dpbb DPB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same
xmcn  dpcb DPC VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmcp  dpcb DPC VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same
xmdn  dpdb DPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmdp  dpdb DPD VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same
xmen  dnab DNA VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmep  dnab DNA VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same
xmfn  dnbb DNB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmfp  dnbb DNB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same
xmgn  dncb DNC VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmgp  dncb DNC VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same
xmhn  dndb DND VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same
xmhp  dndb DND VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same

* summing node reset
xtopp SUMP TOP VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the sampling current of all eight units
xtopn SUMN TOP VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as P

* output short
xoshn OUTP OSH  OUTN VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds the idle outputs
xoshp OUTP oshb OUTN VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ covers VCM at fast

* feedback top plate
xcftp FTP CFT SUMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inside the amplify loop, kept wide
xcftn FTN CFT SUMN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as P

* feedback bottom plate
xcfip VDDD VSS CFI INP  FBP bootstrap_switch
xcfin VDDD VSS CFI INN  FBN bootstrap_switch
xcfop VDDD VSS CFO OUTP FBP bootstrap_switch
xcfon VDDD VSS CFO OUTN FBN bootstrap_switch

* sampling
xinap VDDD VSS INA INP BAP bootstrap_switch
xinbp VDDD VSS INB INP BBP bootstrap_switch
xincp VDDD VSS INC INP BCP bootstrap_switch
xindp VDDD VSS IND INP BDP bootstrap_switch
xinan VDDD VSS INA INN BAN bootstrap_switch
xinbn VDDD VSS INB INN BBN bootstrap_switch
xincn VDDD VSS INC INN BCN bootstrap_switch
xindn VDDD VSS IND INN BDN bootstrap_switch

* DAC, P side
xdpap BAP dpab REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kohm at slow, where REFP leaves 0.5 V of drive
xdpbp BBP dpbb REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xdpcp BCP dpcb REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xdpdp BDP dpdb REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xdnap BAP DNA  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm at slow
xdnbp BBP DNB  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xdncp BCP DNC  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xdndp BDP DND  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* DAC, N side
xdpan BAN DPA  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as P
xdpbn BBN DPB  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xdpcn BCN DPC  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xdpdn BDN DPD  REFN VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xdnan BAN dnab REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as P
xdnbn BBN dnbb REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xdncn BCN dncb REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xdndn BDN dndb REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same

.ends mdac_switches
