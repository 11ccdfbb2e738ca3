BAOS chain: front-end transfer over 33 DC levels

* ============================================================================
* chain.sp: front end in pipeline mode over 33 DC levels
* ============================================================================

.include ../cells/frontend.sp
.include rig.sp
.include pins.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselp1=0 cselp0=1

.include supplies.sp

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------

.include level_input.sp


vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 100
vten test_en 0 0
vcs1 csel1 0 {cselp1*vddd}
vcs0 csel0 0 {cselp0*vddd}

xdut vdda vddd 0 vinp vinn vcm refp refn ibias1 ibias2 clk rst_n test_en
+ csel1 csel0 resp resn d1h d1l d2h d2l d3h d3l bit test_on frontend

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 0.1n 4.2u 0 10n

.control
save v(vinp) v(vinn) v(refp) v(refn) v(vcm) v(xdut.r1p) v(xdut.r1n) v(resp) v(resn)
+ v(d1h) v(d1l) v(d2h) v(d2l)
run
set wr_singlescale
set wr_vecnames
let vin = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)
let r2 = v(resp) - v(resn)
let d1h = v(d1h)
let d1l = v(d1l)
let d2h = v(d2h)
let d2l = v(d2l)
let cm1 = (v(xdut.r1p) + v(xdut.r1n))/2 - v(vcm)
let cm2 = (v(resp) + v(resn))/2 - v(vcm)
wrdata chain.txt vin vref r2 d1h d1l d2h d2l cm1 cm2
.endc

.end
