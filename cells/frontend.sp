* ============================================================================
* frontend.sp: two MDAC stages, six comparators and the clock generator
* ============================================================================

.include mdac.sp
.include comparator.sp
.include clkgen.sp

.subckt frontend VDDA VDDD VSS VINP VINN VCM REFP REFN IBIAS1 IBIAS2 CLK RST_N
+ TEST_EN CSEL1 CSEL0 RESP RESN D1H D1L D2H D2L D3H D3L BIT TEST_ON

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------

xs1 VDDA VDDD VSS VINP VINN r1p r1n REFP REFN VCM IBIAS1 CSEL1 CSEL0 ina1 cma1
+ top1 trk1 cft1 cfi1 cfo1 ina1 inb1 inb1 inb1 dpa1 dpb1 dpc1 dpc1
+ dna1 dnb1 dnc1 dnc1 mdac

xc1h VDDD VSS VINP VINN REFP REFN VCM trk1 ck1 VDDD VSS D1H d1hn comparator
xc1l VDDD VSS VINP VINN REFP REFN VCM trk1 ck1 VSS VSS D1L d1ln comparator

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------

xs2 VDDA VDDD VSS r1p r1n RESP RESN REFP REFN VCM IBIAS2 CSEL1 CSEL0 in2 cma2
+ top2 trk2 cft2 cfi2 cfo2 in2 in2 in2 in2 dpa2 dpa2 dpc2 dpd2
+ dna2 dna2 dnc2 dnd2 mdac

xc2h VDDD VSS r1p r1n REFP REFN VCM trk2 ck2 VDDD VSS D2H d2hn comparator
xc2l VDDD VSS r1p r1n REFP REFN VCM trk2 ck2 VSS VSS D2L d2ln comparator

* ----------------------------------------------------------------------------
* Stage-3 sub-ADC
* ----------------------------------------------------------------------------

* The high comparator is the test-mode quantizer, with its threshold at zero.
xc3h VDDD VSS RESP RESN REFP REFN VCM trk3 ck3 VDDD thz3 D3H d3hn comparator
xc3l VDDD VSS RESP RESN REFP REFN VCM trk3 ck3 VSS VSS D3L d3ln comparator

* ----------------------------------------------------------------------------
* Clocks and control
* ----------------------------------------------------------------------------

* Controls that are one signal in both modes share one output: CMS is the
* input-switch phase, and units that always switch together share their
* control. Each stage's output short (OSH) closes on its comparators' track
* line, which is TOP in pipeline mode and stays low in test mode, where a
* short would pull the floating Cf plates down through the open CFO.
xclk VDDD VSS CLK RST_N TEST_EN D1H D1L D2H D2L D3H
+ top1 cft1 cfi1 cfo1 ina1 inb1 dpa1 dpb1 dpc1 dna1 dnb1 dnc1 cma1
+ top2 cft2 cfi2 cfo2 in2 dpa2 dpc2 dpd2 dna2 dnc2 dnd2 cma2
+ trk1 ck1 trk2 ck2 trk3 ck3 thz3 BIT TEST_ON clkgen

* ----------------------------------------------------------------------------
* Estimated wire loads (until the front end is drawn)
* ----------------------------------------------------------------------------

* inter-stage and residue buses
cwr1p r1p VSS 50f
cwr1n r1n VSS 50f
cwresp RESP VSS 30f
cwresn RESN VSS 30f

.ends frontend
