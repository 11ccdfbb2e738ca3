* ============================================================================
* pair.sp: stage 1 and stage 2 in pipeline mode on bench phases
* ============================================================================

* Each deck that includes this file gives the supplies vdda and vddd, the
* inputs vinp and vinn, the CSEL pins, and stage 1 (stage1.sp in pipeline
* mode), whose controls it takes from the phases below.
* Bench phases with 0.2 ns edges stand in for clkgen: phase 1 is high from
* 1.5 to 49.5 ns of each 100 ns cycle, its early copy from 1 to 49 ns, and
* phase 2 likewise 50 ns later. The stage-1 comparators sample at the fall
* of early phase 1 and decide 0.8 ns later.

.include ../cells/mdac.sp
.include ../cells/comparator.sp
.include rig.sp

.param cselp1=0 cselp0=1

* ----------------------------------------------------------------------------
* Phases and static levels
* ----------------------------------------------------------------------------

vp1e p1es 0 pulse(0 {vddd} 0.9n 0.2n 0.2n 47.8n 100n)
vp1  p1s  0 pulse(0 {vddd} 1.4n 0.2n 0.2n 47.8n 100n)
vp2e p2es 0 pulse(0 {vddd} 50.9n 0.2n 0.2n 47.8n 100n)
vp2  p2s  0 pulse(0 {vddd} 51.4n 0.2n 0.2n 47.8n 100n)
vck1 ck1s 0 pulse(0 {vddd} 49.7n 0.2n 0.2n 50.4n 100n)
vck2 ck2s 0 pulse(0 {vddd} 99.7n 0.2n 0.2n 50.4n 100n)
rp1e p1es p1e 100
rp1  p1s  p1  100
rp2e p2es p2e 100
rp2  p2s  p2  100
rck1 ck1s ck1 100
rck2 ck2s ck2 100
vhi hi 0 {vddd}
vlo lo 0 0

* ----------------------------------------------------------------------------
* Stage 2 and the sub-ADC comparators
* ----------------------------------------------------------------------------

*                                                           CMS CMA TOP OSH CFT CFI CFO INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND
xs2 vdda vddd 0 r1p r1n resp resn refp refn vcm ibias2 csel1 csel0 p2 p1 p2e p2e hi p2 p1 p2 p2 p2 p2
+ p1 p1 lo lo lo lo p1 p1 mdac

xc1h vddd 0 vinp vinn refp refn vcm p1e ck1 vddd 0 d1h d1hn comparator
xc1l vddd 0 vinp vinn refp refn vcm p1e ck1 0 0 d1l d1ln comparator
xc2h vddd 0 r1p r1n refp refn vcm p2e ck2 vddd 0 d2h d2hn comparator
xc2l vddd 0 r1p r1n refp refn vcm p2e ck2 0 0 d2l d2ln comparator

* inter-stage wiring, as in the front end
cwr1p r1p 0 50f
cwr1n r1n 0 50f
