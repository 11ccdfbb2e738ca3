* ============================================================================
* mdac_switches.sp: switch array of one MDAC stage
* ============================================================================

* ----------------------------------------------------------------------------
* Bootstrapped NMOS switch
* ----------------------------------------------------------------------------

* The capacitor is charged to VDDD while CTRL is low and then stacked on the
* driven side A, so the switch sees about 0.9 VDDD of gate drive at any input.
* The gate is discharged into the bottom plate rather than to ground, so in
* steady state no gate, drain or source pair holds more than the capacitor
* voltage. The main device's gate-to-bulk does reach VDDD + A across an
* inverted channel.

.subckt bootstrap_switch VDDD VSS CTRL A B

* The inverter falls slowly on purpose, to keep the bottom plate grounded
* while the lift device charges the gate. A released bottom plate follows the
* top plate below ground (to -0.3 V at slow as sized).
xmin ctrlb  CTRL  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, see above
xmip ctrlb  CTRL  VDDD   VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drops the bottom plate at turn-off

* main device
xmsw B      gate  A      VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CFO under 1 kohm at slow

* bootstrap capacitor, met3 plate on the driven bottom node
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF against about 20 fF on the gate

* charge phase
xmbl bottom ctrlb VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ sinks the gate charging current, slow enough at turn-off to spare the gate
xmtc VDDD   gate  top    top  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ recharges in 50 ns, well on the top plate
xmlr lift   CTRL  VDDD   VDDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the hold device at turn-off

* boost phase
xmtg gate   lift  top    top  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate up within 1 ns at slow, bounded dip of the bottom plate
xmbi bottom gate  A      VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ catches the bottom plate at turn-on, weak at turn-off
xmls lift   CTRL  bottom VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ starts the boost
xmlh lift   gate  bottom VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes A above VDDD - Vt, long to lose at turn-off

* gate discharge into the bottom plate
xmgd gate   lift  bottom VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off within 0.5 ns at slow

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
+ BAP BBP BCP BDP BAN BBN BCN BDN REFP REFN TOP CFT CFI CFO
+ INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND

* local inverters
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
