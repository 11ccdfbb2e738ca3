* ============================================================================
* clkgen.sp: non-overlapping phases, mode gating and DAC decode
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt clk_inv A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ logic, one or two gates
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2x for equal edges
.ends clk_inv

.subckt clk_invx A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ fanout of about five gates
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 2x for equal edges
.ends clk_invx

* phase nets that feed the output drivers
.subckt clk_buf A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 30 um of driver and gate inputs
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ 2x for equal edges
.ends clk_buf

* early and main phase nets, three drivers each
.subckt clk_bufx A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 40 um of driver inputs and 10 fF
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ 2x for equal edges
.ends clk_bufx

* One long-channel inverter is a whole delay step. Its output ramps over
* about a nanosecond, so a small inverter follows it and the phase nets come
* two or three stages later.
.subckt clk_slow A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 0.4 ns step at fast
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=1.5  ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ 0.4 ns step at fast, both edges
.ends clk_slow

* master keeper, overridden by the input gate
.subckt clk_weak A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ loses to the input gate at slow
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ loses to the input gate at slow
.ends clk_weak

.subckt clk_nand2 A B Y VDDD VSS
xmna  Y  A  N1   VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ two in series
xmnb  N1 B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ two in series
xmpa  Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives one output driver
xmpb  Y  B  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives one output driver
.ends clk_nand2

* comparator clocks, whose rising CK edge starts the decision
.subckt clk_nand2x A B Y VDDD VSS
xmna  Y  A  N1   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ two in series, sharp CK rise at slow
xmnb  N1 B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ two in series
xmpa  Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives two output drivers
xmpb  Y  B  VDDD VDDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives two output drivers
.ends clk_nand2x

.subckt clk_nand3 A B C Y VDDD VSS
xmna  Y  A  N1   VSS  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ three in series
xmnb  N1 B  N2   VSS  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ three in series
xmnc  N2 C  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ three in series
xmpa  Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives one output driver
xmpb  Y  B  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives one output driver
xmpc  Y  C  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives one output driver
.ends clk_nand3

.subckt clk_nor2 A B Y VDDD VSS
xmna  Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ flip-flop output, fanout of five
xmnb  Y  B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ flip-flop output, fanout of five
xmpa  P1 A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ two in series
xmpb  Y  B  P1   VDDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ two in series
.ends clk_nor2

* Y = !((A1 & A2) | B)
.subckt clk_aoi21 A1 A2 B Y VDDD VSS
xmna1 Y  A1 N1   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series
xmna2 N1 A2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series
xmnb  Y  B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ single
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ in series with B
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ in series with B
xmpb  Y  B  P1   VDDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ two in series
.ends clk_aoi21

* Y = !((A1 & A2) | B | C)
.subckt clk_aoi211 A1 A2 B C Y VDDD VSS
xmna1 Y  A1 N1   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series
xmna2 N1 A2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series
xmnb  Y  B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ single
xmnc  Y  C  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ single
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ three in series
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ three in series
xmpb  P2 B  P1   VDDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ three in series
xmpc  Y  C  P2   VDDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ three in series
.ends clk_aoi211

* Y = !((A1 & A2) | (B1 & B2))
.subckt clk_aoi22 A1 A2 B1 B2 Y VDDD VSS
xmna1 Y  A1 N1   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ static select, not timed
xmna2 N1 A2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ static select
xmnb1 Y  B1 N2   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ static select
xmnb2 N2 B2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ static select
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static select
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static select
xmpb1 Y  B1 P1   VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static select
xmpb2 Y  B2 P1   VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static select
.ends clk_aoi22

* Y = !((A1 | A2) & B)
.subckt clk_oai21 A1 A2 B Y VDDD VSS
xmna1 N1 A1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ in series with B
xmna2 N1 A2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ in series with B
xmnb  Y  B  N1   VSS  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ two in series
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static select
xmpa2 Y  A2 P1   VDDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static select
xmpb  Y  B  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives one output driver
.ends clk_oai21

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* 22 fF: CMA, BIT, TEST_ON
.subckt clk_drive_small A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 25 fF fall edge at slow
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 25 fF rise edge at slow
.ends clk_drive_small

* 30 fF: TOP, CFT, CFI, CFO, INA1, DAC, TRK3, CK, THZ3
.subckt clk_drive A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ 30 fF fall edge at slow
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 ad=1.885  as=1.885  pd=13.58 ps=13.58 $ 30 fF rise edge at slow
.ends clk_drive

* 49 fF: INB1
.subckt clk_drive_mid A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ six bootstrap switches
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ rise edge at slow
.ends clk_drive_mid

* 61 fF: IN2
.subckt clk_drive_big A Y VDDD VSS
xmn   Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ eight bootstrap switches and CMS
xmp   Y  A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ rise edge at slow
.ends clk_drive_big

* 30 fF with a gating input, Y = !(A | B)
.subckt clk_drive_nor A B Y VDDD VSS
xmna  Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ 30 fF fall edge at slow
xmnb  Y  B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ 30 fF fall edge at slow
xmpa  P1 A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ two in series, 30 fF rise at slow
xmpb  Y  B  P1   VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ two in series
.ends clk_drive_nor

* 24 fF, Y = !((A1 & A2) | B)
.subckt clk_drive_aoi21 A1 A2 B Y VDDD VSS
xmna1 Y  A1 N1   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ static select, two in series
xmna2 N1 A2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ static select, two in series
xmnb  Y  B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ 24 fF fall edge at slow
xmpa1 P1 A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ in series with B
xmpa2 P1 A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ in series with B
xmpb  Y  B  P1   VDDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ two in series, 24 fF rise at slow
.ends clk_drive_aoi21

* ----------------------------------------------------------------------------
* Storage
* ----------------------------------------------------------------------------

* Rising-edge flip-flop, cleared while RN is low. Flip-flops on one clock
* share its true and inverted nets. The master holds through a weak
* inverter that its input gate overrides. The slave keeper is a buffer, so
* QB can drive the mode and BIT nets.
.subckt clk_dffr D CK CKB R RN Q QB VDDD VSS

* master, open while CK is low
xmt1n D CKB A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ input gate
xmt1p D CK  A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ input gate
xmnd  A RN B VDDD VSS clk_nand2
xfbm  B A VDDD VSS clk_weak

* slave, open while CK is high
xmt3n B CK  C VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ transfer gate
xmt3p B CKB C VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ transfer gate
xnor  C R Q VDDD VSS clk_nor2
xfbs  Q QB VDDD VSS clk_buf
xmt4n QB CKB C VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate
xmt4p QB CK  C VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate
.ends clk_dffr

* latch, open while G is high, cleared while RN is low
.subckt clk_latr D G GB RN Q QB VDDD VSS
xmt1n D G  A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ input gate
xmt1p D GB A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ input gate
xmnd  A RN QB VDDD VSS clk_nand2
xout  QB Q VDDD VSS clk_invx
xmt2n Q GB A VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ keeper gate
xmt2p Q G  A VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ keeper gate
.ends clk_latr

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

.subckt clkgen VDDD VSS CLK RST_N TEST_EN D1H D1L D2H D2L Q3 TOP1 CFT1 CFI1 CFO1 INA1 INB1 DPA1 DPB1 DPC1 DNA1 DNB1 DNC1 CMA1 TOP2 CFT2 CFI2 CFO2 IN2 DPA2 DPC2 DPD2 DNA2 DNC2 DND2 CMA2 TRK1 CK1 TRK2 CK2 TRK3 CK3 THZ3 BIT TEST_ON

* input buffers
* CLK itself clocks the flip-flops and gates phase 2.
xiclk1 CLK   clkb   VDDD VSS clk_invx
xirst  RST_N rst    VDDD VSS clk_inv

* phase 1: CK point, early, middle, main, delayed
xa1    clkb  p2d  a1  VDDD VSS clk_nor2
xs1a   a1    h1a      VDDD VSS clk_slow
xi1a   h1a   n1c      VDDD VSS clk_inv
xb1a   n1c   n1c_b    VDDD VSS clk_invx
xs1b   n1c_b h1e      VDDD VSS clk_slow
xi1b   h1e   r1e      VDDD VSS clk_inv
xj1b   r1e   p1e      VDDD VSS clk_invx
xb1e   p1e   p1e_b    VDDD VSS clk_buf
xs1c   r1e   h1c      VDDD VSS clk_slow
xi1c   h1c   r1c      VDDD VSS clk_inv
xj1c   r1c   p1c      VDDD VSS clk_invx
xs1m   r1c   h1m      VDDD VSS clk_slow
xi1m   h1m   p1s      VDDD VSS clk_invx
xb1m   p1s   p1       VDDD VSS clk_buf
xc1m   p1    p1_b     VDDD VSS clk_bufx
* The delayed phase rises one step after the main phase, once the y register
* has loaded, and falls with it.
xs1d   p1    h1d      VDDD VSS clk_slow
xi1d   h1d   k1d      VDDD VSS clk_inv
xg1d   p1  k1d  p1d_b VDDD VSS clk_nand2
xb1d   p1d_b p1d      VDDD VSS clk_buf

* phase 2, the same chain
xa2    CLK   p1d  a2  VDDD VSS clk_nor2
xs2a   a2    h2a      VDDD VSS clk_slow
xi2a   h2a   n2c      VDDD VSS clk_inv
xb2a   n2c   n2c_b    VDDD VSS clk_invx
xs2b   n2c_b h2e      VDDD VSS clk_slow
xi2b   h2e   r2e      VDDD VSS clk_inv
xj2b   r2e   p2e      VDDD VSS clk_invx
xb2e   p2e   p2e_b    VDDD VSS clk_buf
xs2c   r2e   h2c      VDDD VSS clk_slow
xi2c   h2c   r2c      VDDD VSS clk_inv
xj2c   r2c   p2c      VDDD VSS clk_invx
xs2m   r2c   h2m      VDDD VSS clk_slow
xi2m   h2m   p2s      VDDD VSS clk_invx
xb2m   p2s   p2       VDDD VSS clk_buf
xc2m   p2    p2_b     VDDD VSS clk_bufx
xs2d   p2    h2d      VDDD VSS clk_slow
xi2d   h2d   k2d      VDDD VSS clk_inv
xg2d   p2  k2d  p2d_b VDDD VSS clk_nand2
xb2d   p2d_b p2d      VDDD VSS clk_buf

* ----------------------------------------------------------------------------
* Registers
* ----------------------------------------------------------------------------

* TEST_EN synchroniser and clear cycle
xsy1   TEST_EN CLK  clkb rst RST_N sync1  sync1_b  VDDD VSS clk_dffr
xsy2   sync1   CLK  clkb rst RST_N mode   mode_b   VDDD VSS clk_dffr
xsy3   mode    CLK  clkb rst RST_N mode_d mode_d_b VDDD VSS clk_dffr
xgclr  mode_b  mode_d clr VDDD VSS clk_nor2

* The mode changes just after the rising CLK edge, while phase 2 is still
* ending. Gating that phase 2 reads copies taken in main phase 1 instead.
xlm2   mode p1 p1_b RST_N m2 m2_b VDDD VSS clk_latr
xlc2   clr  p1 p1_b RST_N c2 c2_b VDDD VSS clk_latr

* y register, loads on the rising edge of main phase 1
xyreg  Q3   p1 p1_b rst RST_N y y_b VDDD VSS clk_dffr

* ----------------------------------------------------------------------------
* Stage 1 outputs
* ----------------------------------------------------------------------------

xotop1 p1e_b TOP1              VDDD VSS clk_drive
xgcft1 clr p1 p2c m2_b  gcft1  VDDD VSS clk_aoi211
xocft1 gcft1 CFT1              VDDD VSS clk_drive
xgcfi1 p1 mode_b        gcfi1  VDDD VSS clk_nand2
xocfi1 gcfi1 CFI1              VDDD VSS clk_drive
xoinb1 gcfi1 INB1              VDDD VSS clk_drive_mid
xgcfo1 clr p1 p2        gcfo1  VDDD VSS clk_aoi21
xocfo1 gcfo1 CFO1              VDDD VSS clk_drive
xoina1 p1_b  INA1              VDDD VSS clk_drive
xocma1 p2_b  CMA1              VDDD VSS clk_drive_small

* stage 1 DAC
* Units B, C and D float in test mode. In pipeline mode the unit A select
* equals D1L, so unit B reuses its gate.
xs1a   m2 y m2_b D1L    s1pa_b VDDD VSS clk_aoi22
xs1ai  s1pa_b s1pa             VDDD VSS clk_inv
xgdpa1 p2d s1pa         gdpa1  VDDD VSS clk_nand2
xodpa1 gdpa1 DPA1              VDDD VSS clk_drive
xgdna1 p2d s1pa_b       gdna1  VDDD VSS clk_nand2
xodna1 gdna1 DNA1              VDDD VSS clk_drive
xodpb1 gdpa1 m2 DPB1           VDDD VSS clk_drive_nor
xodnb1 gdna1 m2 DNB1           VDDD VSS clk_drive_nor
xgdpc1 p2d m2_b D1H     gdpc1  VDDD VSS clk_nand3
xodpc1 gdpc1 DPC1              VDDD VSS clk_drive
xgdc1  p2d m2_b          gdc1   VDDD VSS clk_nand2
xodnc1 gdc1 D1H DNC1           VDDD VSS clk_drive_nor

* ----------------------------------------------------------------------------
* Stage 2 outputs
* ----------------------------------------------------------------------------

xotop2 p2e_b TOP2              VDDD VSS clk_drive
xgcft2 c2 p2 p1c m2_b   gcft2  VDDD VSS clk_aoi211
xocft2 gcft2 CFT2              VDDD VSS clk_drive
xgcfi2 p2 m2_b          gcfi2  VDDD VSS clk_nand2
xocfi2 gcfi2 CFI2              VDDD VSS clk_drive
xgcfo2 c2 p2 p1         gcfo2  VDDD VSS clk_aoi21
xocfo2 gcfo2 CFO2              VDDD VSS clk_drive
xoin2  p2_b  IN2               VDDD VSS clk_drive_big
xocma2 p1_b  CMA2              VDDD VSS clk_drive_small

* stage 2 DAC
xs2a   mode y mode_b D2L s2pa_b VDDD VSS clk_aoi22
xs2ai  s2pa_b s2pa             VDDD VSS clk_inv
xgdpa2 p1d s2pa         gdpa2  VDDD VSS clk_nand2
xodpa2 gdpa2 DPA2              VDDD VSS clk_drive
xgdna2 p1d s2pa_b       gdna2  VDDD VSS clk_nand2
xodna2 gdna2 DNA2              VDDD VSS clk_drive
xgdpc2 mode D2H p1d     gdpc2  VDDD VSS clk_oai21
xodpc2 gdpc2 DPC2              VDDD VSS clk_drive
xodnd2 mode_b D2H p1d_b DND2    VDDD VSS clk_drive_aoi21
xgdpd2 p1d mode_b D2H   gdpd2  VDDD VSS clk_nand3
xodpd2 gdpd2 DPD2              VDDD VSS clk_drive
xgdc2  p1d mode_b        gdc2   VDDD VSS clk_nand2
xodnc2 gdc2 D2H DNC2           VDDD VSS clk_drive_nor

* ----------------------------------------------------------------------------
* Comparator and status outputs
* ----------------------------------------------------------------------------

* CK falls one delay step ahead of the early phase and rises only after the
* main phase has ended, so it is low whenever TRK is high. The stage-1 and
* stage-2 pairs stop in test mode, each gated by the mode copy that changes
* while both of its clocks are low.
xotrk3 p1e_b TRK3              VDDD VSS clk_drive
xotrk1 p1e_b mode TRK1         VDDD VSS clk_drive_nor
xgck3  n1c_b p1_b       gck3   VDDD VSS clk_nand2x
xock3  gck3  CK3               VDDD VSS clk_drive
xock1  gck3  m2 CK1            VDDD VSS clk_drive_nor
xotrk2 p2e_b m2 TRK2           VDDD VSS clk_drive_nor
xgck2  n2c_b p2_b mode_b gck2  VDDD VSS clk_nand3
xock2  gck2  CK2               VDDD VSS clk_drive

xothz3 mode_b THZ3             VDDD VSS clk_drive
xoton  mode_b TEST_ON          VDDD VSS clk_drive_small
xobit  y_b    BIT              VDDD VSS clk_drive_small

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwp1    p1     VSS 10f
cwp1b   p1_b   VSS 10f
cwp2    p2     VSS 10f
cwp2b   p2_b   VSS 10f
cwp1d   p1d    VSS 10f
cwp2d   p2d    VSS 10f
cwp1e   p1e_b  VSS 5f
cwp2e   p2e_b  VSS 5f
cwmode  mode   VSS 5f
cwmodeb mode_b VSS 5f
cwm2    m2     VSS 5f
cwm2b   m2_b   VSS 5f
cwy     y      VSS 5f

.ends clkgen
