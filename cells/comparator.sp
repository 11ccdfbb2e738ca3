* ============================================================================
* comparator.sp: switched-capacitor threshold StrongARM comparator
* ============================================================================

* Each StrongARM gate tracks its input through a transmission gate and holds
* it once TRK falls. One threshold plate then drops from REFP to REFN, which
* lowers its gate by Cth Vref / Ct = Vref/4. THS high drops the P plate, THS
* low the N plate, and THZ high holds both.

.subckt comparator VDDD VSS INP INN REFP REFN VCM TRK CK THS THZ OUTP OUTN

* VCM has no connection inside the cell.

* ----------------------------------------------------------------------------
* Local control
* ----------------------------------------------------------------------------

* track phase
xtkn trkb  TRK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two TG gates
xtkp trkb  TRK  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges

* The plate release is a NOR of TRK and THZ. Its rising edge comes through
* two series PMOS, so it lags trkb and the plates move once both gates hold.
xrln rel   TRK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR
xrzn rel   THZ  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR
xrzp relz  THZ  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, drives four plate gates
xrlp rel   TRK  relz VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same

* threshold sign, static
xthn thsb  THS  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xthp thsb  THS  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static

* ----------------------------------------------------------------------------
* Input and threshold network
* ----------------------------------------------------------------------------

* tracking gates, LVT because VCM sits mid-rail at slow
xtgpn INP TRK  gp VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 27 kohm at mid-rail, slow
xtgpp INP trkb gp VDDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xtgnn INN TRK  gn VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P
xtgnp INN trkb gn VDDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P

* hold capacitors
xcsp gp VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ sets Ct to 4 Cth with the gate
xcsn gn VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ same as P

* threshold capacitors
xctp gp platep sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ Ct/4, 10.8 fF
xctn gn platen sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ same as P

* Each plate driver is a NAND of the release and the sign, run between REFP
* and REFN so that the plate lands exactly on the references.
xpp1 platep rel  REFP  VDDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds REFP while tracking
xpp2 platep THS  REFP  VDDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds REFP for the other sign
xpn1 platep rel  nstp  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ series pair, plate settles before CK at slow
xpn2 nstp   THS  REFN  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ same
xnp1 platen rel  REFP  VDDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P
xnp2 platen thsb REFP  VDDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P
xnn1 platen rel  nstn  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ same as P
xnn2 nstn   thsb REFN  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ same as P

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* CK drives the tail and the resets directly. It rises at least 0.3 ns after
* TRK falls, by which time the released plate has settled.
xtail tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 mV in 2 ns at slow, plate moved

* input pair
xinp dp gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT for speed at 0.71 V common mode, area for offset
xinn dn gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as P

* cross-coupled pair, fallp drops when gp wins
xcnp fallp falln dp VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ regeneration, area for offset
xcnn falln fallp dn VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same
xcpp fallp falln VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ regeneration, area for offset
xcpn falln fallp VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same

* Only the output nodes are reset. The stack nodes recharge through the
* cross-coupled NMOS, equally on both sides.
xrop fallp CK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets in CK low
xron falln CK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* The inverters reset low with the StrongARM, so the latch state never loads
* the falling nodes. A state-holding node there gave more than 5 mV of
* hysteresis.
xbpn setp fallp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the latch node
xbpp setp fallp VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong, trips early on the falling node
xbnn setn falln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P
xbnp setn falln VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as P

* set devices against a cross-coupled inverter pair
xsp OUTN setp VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lowers 30 fF in 0.1 ns, beats the holding PMOS
xsn OUTP setn VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as P
xhpp OUTP OUTN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ raises 30 fF in 0.2 ns at slow
xhpn OUTP OUTN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds only
xhnp OUTN OUTP VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as P
xhnn OUTN OUTP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* gate nodes and threshold plates, MIM bottom plates included
cwgp     gp     VSS 3f
cwgn     gn     VSS 3f
cwplatep platep VSS 1f
cwplaten platen VSS 1f

.ends comparator
