* ============================================================================
* clkgen.sp: non-overlapping phases, mode gating and DAC decode
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

* small inverter
.subckt clk_inv A Y VDDD VSS
xmn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic, light fanout
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 2x for equal edges
.ends clk_inv

* buffer inverter for internal nets with fanout
.subckt clk_invx A Y VDDD VSS
xmn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ fanout of about five gates
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 2x for equal edges
.ends clk_invx

* output driver, 40 fF in under 0.3 ns at slow
.subckt clk_drive A Y VDDD VSS
xmn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58     $ 40 fF fall edge at ss
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 40 fF rise edge at ss, cold
.ends clk_drive

* trunk driver for the main phase nets
.subckt clk_trunk A Y VDDD VSS
xmn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58     $ about twenty gates and 30 fF of wire
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ rise edge at ss, cold
.ends clk_trunk

* delay stage, long-channel inverter then a sharp one
.subckt clk_delay A Y VDDD VSS
xmn1 M A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xmp1 M A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, 2x
xmn2 Y M VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ restores the edge
xmp2 Y M VDDD VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 2x for equal edges
.ends clk_delay

.subckt clk_nand2 A B Y VDDD VSS
xmna Y A N1   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ two in series
xmnb N1 B VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ two in series
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ drives one output driver
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ drives one output driver
.ends clk_nand2

* stronger NAND for the comparator clocks, whose inputs arrive late and slow
.subckt clk_nand2x A B Y VDDD VSS
xmna Y A N1   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two in series, sharp CK rise at ss
xmnb N1 B VSS VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two in series
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ CK fall, not critical
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ CK fall, not critical
.ends clk_nand2x

.subckt clk_nand3 A B C Y VDDD VSS
xmna Y A N1   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmnb N1 B N2  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmnc N2 C VSS VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives one output driver
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives one output driver
xmpc Y C VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives one output driver
.ends clk_nand3

.subckt clk_nor2 A B Y VDDD VSS
xmna Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic
xmnb Y B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic
xmpa P1 A VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ two in series
xmpb Y B P1   VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two in series
.ends clk_nor2

* Y = !((A1 & A2) | B)
.subckt clk_aoi21 A1 A2 B Y VDDD VSS
xmna1 Y A1 N1  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ two in series
xmna2 N1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ two in series
xmnb  Y B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ in series with B
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ in series with B
xmpb  Y B P1   VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two in series
.ends clk_aoi21

* Y = !((A1 & A2) | B | C)
.subckt clk_aoi211 A1 A2 B C Y VDDD VSS
xmna1 Y A1 N1  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ two in series
xmna2 N1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ two in series
xmnb  Y B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single
xmnc  Y C VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ three in series
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ three in series
xmpb  P2 B P1  VDDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ three in series
xmpc  Y C P2   VDDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ three in series
.ends clk_aoi211

* Y = !((A1 & A2) | (B1 & B2))
.subckt clk_aoi22 A1 A2 B1 B2 Y VDDD VSS
xmna1 Y A1 N1  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static select, not timed
xmna2 N1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static select
xmnb1 Y B1 N2  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static select
xmnb2 N2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static select
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static select
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static select
xmpb1 Y B1 P1  VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static select
xmpb2 Y B2 P1  VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static select
.ends clk_aoi22

* ----------------------------------------------------------------------------
* Storage
* ----------------------------------------------------------------------------

* rising-edge flip-flop, cleared while RN is low
.subckt clk_dffr D CK RN Q VDDD VSS
xckb CK  CKB VDDD VSS clk_inv
xckp CKB CKP VDDD VSS clk_inv
xrst RN  R   VDDD VSS clk_inv

* master, open while CK is low
xmt1n D CKB A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ input gate
xmt1p D CKP A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ input gate
xmnd  A RN B VDDD VSS clk_nand2
xfbm  B FM VDDD VSS clk_inv
xmt2n FM CKP A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate
xmt2p FM CKB A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate

* slave, open while CK is high
xmt3n B CKP C VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ transfer gate
xmt3p B CKB C VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ transfer gate
xnor  C R Q VDDD VSS clk_nor2
xfbs  Q FS VDDD VSS clk_inv
xmt4n FS CKB C VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate
xmt4p FS CKP C VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate
.ends clk_dffr

* latch, open while G is high, cleared while RN is low
.subckt clk_latr D G RN Q VDDD VSS
xgb G GB VDDD VSS clk_inv
xmt1n D G  A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ input gate
xmt1p D GB A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ input gate
xmnd  A RN B VDDD VSS clk_nand2
xout  B Q VDDD VSS clk_inv
xmt2n Q GB A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ keeper gate
xmt2p Q G  A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ keeper gate
.ends clk_latr

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

.subckt clkgen VDDD VSS CLK RST_N TEST_EN D1H D1L D2H D2L Q3
+ TOP1 OSH1 CFT1 CFI1 CFO1 INA1 INB1 INC1 IND1 DPA1 DPB1 DPC1 DPD1 DNA1 DNB1 DNC1 DND1 CMS1 CMA1
+ TOP2 OSH2 CFT2 CFI2 CFO2 INA2 INB2 INC2 IND2 DPA2 DPB2 DPC2 DPD2 DNA2 DNB2 DNC2 DND2 CMS2 CMA2
+ TRK1 CK1 TRK2 CK2 TRK3 CK3 THZ3 BIT TEST_ON

* input buffers
xiclk1 CLK     clkb    VDDD VSS clk_invx
xiclk2 clkb    clkt    VDDD VSS clk_invx
xirst1 RST_N   rst     VDDD VSS clk_inv
xirst2 rst     rstn    VDDD VSS clk_invx
xiten1 TEST_EN ten_b   VDDD VSS clk_inv
xiten2 ten_b   ten     VDDD VSS clk_inv
xid1h1 D1H     d1h_b   VDDD VSS clk_inv
xid1h2 d1h_b   d1h     VDDD VSS clk_inv
xid1l1 D1L     d1l_b   VDDD VSS clk_inv
xid1l2 d1l_b   d1l     VDDD VSS clk_inv
xid2h1 D2H     d2h_b   VDDD VSS clk_inv
xid2h2 d2h_b   d2h     VDDD VSS clk_inv
xid2l1 D2L     d2l_b   VDDD VSS clk_inv
xid2l2 d2l_b   d2l     VDDD VSS clk_inv
xiq31  Q3      q3_b    VDDD VSS clk_inv
xiq32  q3_b    q3      VDDD VSS clk_inv

* phase 1 chain, early, middle, main
xn1    clkb f2 a1 VDDD VSS clk_nor2
xd1a   a1   n1a    VDDD VSS clk_delay
xd1b   n1a  n1b    VDDD VSS clk_delay
xd1c   n1b  n1c    VDDD VSS clk_delay
xd1d   n1c  n1d    VDDD VSS clk_delay
xd1e   n1d  n1e    VDDD VSS clk_delay
xb1e1  n1e  p1e_b  VDDD VSS clk_invx
xb1e2  p1e_b p1e   VDDD VSS clk_invx
xd1f   p1e  n1f    VDDD VSS clk_delay
xd1g   n1f  n1g    VDDD VSS clk_delay
xb1c1  n1g  p1c_b  VDDD VSS clk_invx
xb1c2  p1c_b p1c   VDDD VSS clk_invx
xd1h   p1c  n1h    VDDD VSS clk_delay
xd1i   n1h  n1i    VDDD VSS clk_delay
xb1m1  n1i  p1_b   VDDD VSS clk_drive
xb1m2  p1_b p1     VDDD VSS clk_trunk

* delayed phase 1 for the stage-2 DAC
xd1j   p1   n1j    VDDD VSS clk_delay
xd1k   n1j  n1k    VDDD VSS clk_delay
xd1l   n1k  n1l    VDDD VSS clk_delay
xd1m   n1l  n1m    VDDD VSS clk_delay
xd1n   n1m  n1n    VDDD VSS clk_delay
xg1d   p1 n1n p1d_b VDDD VSS clk_nand2
xb1d   p1d_b p1d   VDDD VSS clk_trunk

* phase 2 chain
xn2    clkt p1d a2 VDDD VSS clk_nor2
xd2a   a2   n2a    VDDD VSS clk_delay
xd2b   n2a  n2b    VDDD VSS clk_delay
xd2c   n2b  n2c    VDDD VSS clk_delay
xd2d   n2c  n2d    VDDD VSS clk_delay
xd2e   n2d  n2e    VDDD VSS clk_delay
xb2e1  n2e  p2e_b  VDDD VSS clk_invx
xb2e2  p2e_b p2e   VDDD VSS clk_invx
xd2f   p2e  n2f    VDDD VSS clk_delay
xd2g   n2f  n2g    VDDD VSS clk_delay
xb2c1  n2g  p2c_b  VDDD VSS clk_invx
xb2c2  p2c_b p2c   VDDD VSS clk_invx
xd2h   p2c  n2h    VDDD VSS clk_delay
xd2i   n2h  n2i    VDDD VSS clk_delay
xb2m1  n2i  p2_b   VDDD VSS clk_drive
xb2m2  p2_b p2     VDDD VSS clk_trunk

* The phase-1 chain waits for this copy of P2, which passes the same gate as
* P1D and so ends no earlier than the last phase-2 output.
xg2f   p2 VDDD f2_b VDDD VSS clk_nand2
xb2f   f2_b f2     VDDD VSS clk_inv

* ----------------------------------------------------------------------------
* Registers
* ----------------------------------------------------------------------------

* TEST_EN synchroniser and clear cycle
xsy1   ten    clkt rstn sync1  VDDD VSS clk_dffr
xsy2   sync1  clkt rstn mode   VDDD VSS clk_dffr
xsy3   mode   clkt rstn mode_d VDDD VSS clk_dffr
xbm1   mode   m1_b   VDDD VSS clk_inv
xbm2   m1_b   m1     VDDD VSS clk_invx
xbm3   m1     m1_bx  VDDD VSS clk_invx
xbmd   mode_d mode_db VDDD VSS clk_inv
xgclr  m1 mode_db clr_b VDDD VSS clk_nand2
xbclr  clr_b  clr    VDDD VSS clk_inv

* TEST_ON and CLR change just after the rising CLK edge, while phase 2 is
* still ending, so the phase-2 gating reads copies that hold until P2 is low.
xlm2   m1   f2_b rstn m2  VDDD VSS clk_latr
xlc2   clr  f2_b rstn c2  VDDD VSS clk_latr
xbm4   m2   m2_b   VDDD VSS clk_invx

* y register, loads on the rising edge of main phase 1
xyreg  q3   p1   rstn yq  VDDD VSS clk_dffr
xby1   yq   y_b    VDDD VSS clk_inv
xby2   y_b  y      VDDD VSS clk_inv

* ----------------------------------------------------------------------------
* DAC selects
* ----------------------------------------------------------------------------

xs1a   m2 y m2_b d1l s1pa_b VDDD VSS clk_aoi22
xs1ai  s1pa_b s1pa  VDDD VSS clk_inv
xs2a   m1 y m1_bx d2l s2pa_b VDDD VSS clk_aoi22
xs2ai  s2pa_b s2pa  VDDD VSS clk_inv
xs2c   m1 d2h s2pc_b VDDD VSS clk_nor2
xs2ci  s2pc_b s2pc  VDDD VSS clk_inv
xs2d   m1_bx d2h s2pd_b VDDD VSS clk_nand2
xs2di  s2pd_b s2pd  VDDD VSS clk_inv

* ----------------------------------------------------------------------------
* Stage 1 outputs
* ----------------------------------------------------------------------------

xgtop1 p1e  VDDD   gtop1 VDDD VSS clk_nand2
xotop1 gtop1 TOP1        VDDD VSS clk_drive
xgosh1 p1e  VDDD   gosh1 VDDD VSS clk_nand2
xoosh1 gosh1 OSH1        VDDD VSS clk_drive
xgcft1 clr  p1 p2c m2_b  gcft1 VDDD VSS clk_aoi211
xocft1 gcft1 CFT1        VDDD VSS clk_drive
xgcfi1 p1   m1_bx  gcfi1 VDDD VSS clk_nand2
xocfi1 gcfi1 CFI1        VDDD VSS clk_drive
xgcfo1 clr  p1 p2  gcfo1 VDDD VSS clk_aoi21
xocfo1 gcfo1 CFO1        VDDD VSS clk_drive
xgina1 p1   VDDD   gina1 VDDD VSS clk_nand2
xoina1 gina1 INA1        VDDD VSS clk_drive
xginb1 p1   m1_bx  ginb1 VDDD VSS clk_nand2
xoinb1 ginb1 INB1        VDDD VSS clk_drive
xginc1 p1   m1_bx  ginc1 VDDD VSS clk_nand2
xoinc1 ginc1 INC1        VDDD VSS clk_drive
xgind1 p1   m1_bx  gind1 VDDD VSS clk_nand2
xoind1 gind1 IND1        VDDD VSS clk_drive
xgcms1 p1   VDDD   gcms1 VDDD VSS clk_nand2
xocms1 gcms1 CMS1        VDDD VSS clk_drive
xgcma1 p2   VDDD   gcma1 VDDD VSS clk_nand2
xocma1 gcma1 CMA1        VDDD VSS clk_drive

* stage 1 DAC
xgdpa1 p2 s1pa         gdpa1 VDDD VSS clk_nand2
xodpa1 gdpa1 DPA1            VDDD VSS clk_drive
xgdna1 p2 s1pa_b       gdna1 VDDD VSS clk_nand2
xodna1 gdna1 DNA1            VDDD VSS clk_drive
xgdpb1 p2 m2_b d1l     gdpb1 VDDD VSS clk_nand3
xodpb1 gdpb1 DPB1            VDDD VSS clk_drive
xgdnb1 p2 m2_b d1l_b   gdnb1 VDDD VSS clk_nand3
xodnb1 gdnb1 DNB1            VDDD VSS clk_drive
xgdpc1 p2 m2_b d1h     gdpc1 VDDD VSS clk_nand3
xodpc1 gdpc1 DPC1            VDDD VSS clk_drive
xgdnc1 p2 m2_b d1h_b   gdnc1 VDDD VSS clk_nand3
xodnc1 gdnc1 DNC1            VDDD VSS clk_drive
xgdpd1 p2 m2_b d1h     gdpd1 VDDD VSS clk_nand3
xodpd1 gdpd1 DPD1            VDDD VSS clk_drive
xgdnd1 p2 m2_b d1h_b   gdnd1 VDDD VSS clk_nand3
xodnd1 gdnd1 DND1            VDDD VSS clk_drive

* ----------------------------------------------------------------------------
* Stage 2 outputs
* ----------------------------------------------------------------------------

xgtop2 p2e  VDDD   gtop2 VDDD VSS clk_nand2
xotop2 gtop2 TOP2        VDDD VSS clk_drive
xgosh2 p2e  VDDD   gosh2 VDDD VSS clk_nand2
xoosh2 gosh2 OSH2        VDDD VSS clk_drive
xgcft2 c2   p2 p1c m2_b gcft2 VDDD VSS clk_aoi211
xocft2 gcft2 CFT2        VDDD VSS clk_drive
xgcfi2 p2   m2_b   gcfi2 VDDD VSS clk_nand2
xocfi2 gcfi2 CFI2        VDDD VSS clk_drive
xgcfo2 c2   p2 p1  gcfo2 VDDD VSS clk_aoi21
xocfo2 gcfo2 CFO2        VDDD VSS clk_drive
xgina2 p2   VDDD   gina2 VDDD VSS clk_nand2
xoina2 gina2 INA2        VDDD VSS clk_drive
xginb2 p2   VDDD   ginb2 VDDD VSS clk_nand2
xoinb2 ginb2 INB2        VDDD VSS clk_drive
xginc2 p2   VDDD   ginc2 VDDD VSS clk_nand2
xoinc2 ginc2 INC2        VDDD VSS clk_drive
xgind2 p2   VDDD   gind2 VDDD VSS clk_nand2
xoind2 gind2 IND2        VDDD VSS clk_drive
xgcms2 p2   VDDD   gcms2 VDDD VSS clk_nand2
xocms2 gcms2 CMS2        VDDD VSS clk_drive
xgcma2 p1   VDDD   gcma2 VDDD VSS clk_nand2
xocma2 gcma2 CMA2        VDDD VSS clk_drive

* stage 2 DAC
xgdpa2 p1d s2pa        gdpa2 VDDD VSS clk_nand2
xodpa2 gdpa2 DPA2            VDDD VSS clk_drive
xgdpb2 p1d s2pa        gdpb2 VDDD VSS clk_nand2
xodpb2 gdpb2 DPB2            VDDD VSS clk_drive
xgdna2 p1d s2pa_b      gdna2 VDDD VSS clk_nand2
xodna2 gdna2 DNA2            VDDD VSS clk_drive
xgdnb2 p1d s2pa_b      gdnb2 VDDD VSS clk_nand2
xodnb2 gdnb2 DNB2            VDDD VSS clk_drive
xgdpc2 p1d s2pc        gdpc2 VDDD VSS clk_nand2
xodpc2 gdpc2 DPC2            VDDD VSS clk_drive
xgdnc2 p1d s2pc_b      gdnc2 VDDD VSS clk_nand2
xodnc2 gdnc2 DNC2            VDDD VSS clk_drive
xgdpd2 p1d s2pd        gdpd2 VDDD VSS clk_nand2
xodpd2 gdpd2 DPD2            VDDD VSS clk_drive
xgdnd2 p1d s2pd_b      gdnd2 VDDD VSS clk_nand2
xodnd2 gdnd2 DND2            VDDD VSS clk_drive

* ----------------------------------------------------------------------------
* Comparator and status outputs
* ----------------------------------------------------------------------------

* CK falls two delay stages ahead of the early phase and rises only after
* the main phase has ended, so it is low whenever TRK is high. Its copy of
* the main phase has its own buffer to keep the rising edge sharp.
xick1  n1c  ck1e_b       VDDD VSS clk_inv
xick2  n2c  ck2e_b       VDDD VSS clk_inv
xick3  p1_b ck1m         VDDD VSS clk_invx
xick4  ck1m ck1m_b       VDDD VSS clk_invx
xick5  p2_b ck2m         VDDD VSS clk_invx
xick6  ck2m ck2m_b       VDDD VSS clk_invx
xgtrk1 p1e  VDDD   gtrk1 VDDD VSS clk_nand2
xotrk1 gtrk1 TRK1        VDDD VSS clk_drive
xgck1  ck1e_b ck1m_b gck1 VDDD VSS clk_nand2x
xock1  gck1  CK1         VDDD VSS clk_drive
xgtrk2 p2e  VDDD   gtrk2 VDDD VSS clk_nand2
xotrk2 gtrk2 TRK2        VDDD VSS clk_drive
xgck2  ck2e_b ck2m_b gck2 VDDD VSS clk_nand2x
xock2  gck2  CK2         VDDD VSS clk_drive
xgtrk3 p1e  VDDD   gtrk3 VDDD VSS clk_nand2
xotrk3 gtrk3 TRK3        VDDD VSS clk_drive
xgck3  ck1e_b ck1m_b gck3 VDDD VSS clk_nand2x
xock3  gck3  CK3         VDDD VSS clk_drive

xothz3 m1_b  THZ3        VDDD VSS clk_drive
xoton  m1_b  TEST_ON     VDDD VSS clk_drive
xobit  y_b   BIT         VDDD VSS clk_drive

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* phase nets run the length of both stages
cwp1   p1   VSS 30f
cwp2   p2   VSS 30f
cwp1d  p1d  VSS 20f
cwp1e  p1e  VSS 10f
cwp2e  p2e  VSS 10f
cwp1c  p1c  VSS 5f
cwp2c  p2c  VSS 5f
cwm1   m1_bx VSS 10f
cwm2   m2_b VSS 10f
cwy    y    VSS 5f

.ends clkgen
