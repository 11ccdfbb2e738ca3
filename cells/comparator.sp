* ============================================================================
* comparator.sp: switched-capacitor threshold StrongARM comparator
* ============================================================================

* Each StrongARM gate tracks its input through a transmission gate and holds
* it once TRK falls. A small MIM on each gate is then swung by Vref in
* opposite directions on the two sides, which moves the differential gate
* voltage by 2 Cth Vref / Ct = Vref/4. THS picks the direction, THZ stops the
* swing.

.subckt comparator VDDD VSS INP INN REFP REFN VCM TRK CK THS THZ OUTP OUTN

* VCM has no connection inside the cell.

* ----------------------------------------------------------------------------
* Local control
* ----------------------------------------------------------------------------

* track phase copies
xtk1n trkb  TRK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two TG gates
xtk1p trkb  TRK  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
xtk2n trkd  trkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay stage
xtk2p trkd  trkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay stage
xtk3n late  trkd VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay stage
xtk3p late  trkd VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay stage

* evaluation clock
* The StrongARM starts about 0.3 ns (slow) after CK rises, so the threshold
* plates have settled even when CK follows TRK by only 0.3 ns.
xck1n ck1   CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xck1p ck1   CK   VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xck2n ck2   ck1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xck2p ck2   ck1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xck3n ck3   ck2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay stage
xck3p ck3   ck2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay stage
xck4n clk   ck3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four resets
xck4p clk   ck3  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* threshold sign
xthn thsb   THS  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xthp thsb   THS  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static

* The P side swings down (REFP to REFN) for THS high, the N side the other
* way. Both selections are ready before TRK falls, and each side's plate
* moves three gate delays after TRK, once its gate has been released.
xmap1 selp THS  trkd VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select
xmap2 selp thsb trkd VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select
xmap3 selp thsb late VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select
xmap4 selp THS  late VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select
xman1 seln THS  late VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P
xman2 seln thsb late VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P
xman3 seln thsb trkd VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P
xman4 seln THS  trkd VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P

* plate drive, high puts the plate on REFN
xnp1 lowp  selp VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR with THZ
xnp2 lowp  THZ  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR with THZ
xnp3 nstp  THZ  VDDD  VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xnp4 lowp  selp nstp  VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xnn1 lown  seln VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as P
xnn2 lown  THZ  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as P
xnn3 nstn  THZ  VDDD  VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as P
xnn4 lown  seln nstn  VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as P

* ----------------------------------------------------------------------------
* Input and threshold network
* ----------------------------------------------------------------------------

* tracking gates, LVT because VCM sits mid-rail at slow
xtgpn INP TRK  gp VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 27 kohm at mid-rail, slow
xtgpp INP trkb gp VDDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xtgnn INN TRK  gn VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P
xtgnp INN trkb gn VDDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P

* hold capacitors
xcsp gp VSS sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32 $ sets Ct to 8 Cth with the gate
xcsn gn VSS sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32 $ same as P

* threshold capacitors
xctp gp platep sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ Ct/8, 5.4 fF
xctn gn platen sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ same as P

* plate switches
xplpp platep lowp REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ plate settles in 0.2 ns at slow
xplpn platep lowp REFN VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xplnp platen lown REFP VDDD sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as P
xplnn platen lown REFN VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as P

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast start at slow

* input pair
xinp dp gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT for speed at VCM 0.81 V, area for 5 mV pair sigma
xinn dn gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as P

* cross-coupled pair, fallp drops when gp wins
xcnp fallp falln dp VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xcnn falln fallp dn VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xcpp fallp falln VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xcpn falln fallp VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* reset
xrop fallp clk VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets in CK low
xron falln clk VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xrdp dp    clk VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears memory in the stack
xrdn dn    clk VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same

* ----------------------------------------------------------------------------
* SR latch and drivers
* ----------------------------------------------------------------------------

* isolation, so the latch state does not load the StrongARM unevenly
xbpn setp fallp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the latch node
xbpp setp fallp VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong, trips early on the falling node
xbnn setn falln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as P
xbnp setn falln VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as P

* NOR latch, set by setp and reset by setn
xlp1 q    setn  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR
xlp2 q    qb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR
xlp3 sp   setn  VDDD  VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ series pair
xlp4 q    qb    sp    VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ series pair
xln1 qb   setp  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as P
xln2 qb   q     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as P
xln3 sn   setp  VDDD  VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ same as P
xln4 qb   q     sn    VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ same as P

* output drivers for 30 fF
xdpn OUTP qb VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF in 0.1 ns
xdpp OUTP qb VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xdnn OUTN q  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as P
xdnp OUTN q  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as P

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* gate nodes and threshold plates, MIM bottom plates included
cwgp     gp     VSS 3f
cwgn     gn     VSS 3f
cwplatep platep VSS 1f
cwplaten platen VSS 1f

.ends comparator
