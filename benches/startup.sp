BAOS startup: front end from 0 V supplies to a settled residue

* ============================================================================
* startup.sp: power-up from 0 V, pipeline and test mode
* ============================================================================

.include ../cells/frontend.sp
.include rig.sp
.include pins.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselp1=0 cselp0=1 cselt1=1 cselt0=0
.param test=0

* ----------------------------------------------------------------------------
* Supplies from 0 V in 200 ns, reset released at 1.25 us
* ----------------------------------------------------------------------------

.param ramp=200n
vdda vddas 0 pwl(0 0 {ramp} {vdd})
rvdda vddas vdda 0.5
cvdda vdda 0 2n
vddd vddds 0 pwl(0 0 {ramp} {vddd})
rvddd vddds vddd 0.5
cvddd vddd 0 2n

* ----------------------------------------------------------------------------
* Input at 0.15 V differential, ideal residue 0.3 V
* ----------------------------------------------------------------------------

vinp inps 0 pwl(0 0 200n {vdd/2+0.075})
rinp inps vinp 100
vinn inns 0 pwl(0 0 200n {vdd/2-0.075})
rinn inns vinn 100
* RST_N stays low until 1.07 us after the supplies reach 90 %, as the
* power-up order asks, so that test mode never starts before VCMI and the
* CMFB have settled. It rises halfway between two clock edges.
.param release=1.25u
vrst rsts 0 pwl(0 0 {release} 0 {release+0.2n} {vddd})
rrst rsts rst_n 100

* The second run holds TEST_EN high through reset and power-up.
vten tens 0 pwl(0 0 200n {test*vddd})
rten tens test_en 100
vcs1 csel1 0 {(test*cselt1+(1-test)*cselp1)*vddd}
vcs0 csel0 0 {(test*cselt0+(1-test)*cselp0)*vddd}

xdut vdda vddd 0 vinp vinn vcm refp refn ibias1 ibias2 clk rst_n test_en
+ csel1 csel0 resp resn d1h d1l d2h d2l d3h d3l bit test_on frontend

.tran 0.1n 3u 0 10n

.control
save v(vdda) v(vddd) v(vinp) v(vinn) v(refp) v(refn) v(vcm) v(xdut.r1p) v(xdut.r1n)
+ v(d1h) v(d1l) v(bit) v(test_on) v(clk) v(rst_n) v(xdut.xs2.ftp)
run
set wr_singlescale
set wr_vecnames
let vdda = v(vdda)
let vddd = v(vddd)
let vin = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)
let vcm = v(vcm)
let r1 = v(xdut.r1p) - v(xdut.r1n)
let r1cm = (v(xdut.r1p) + v(xdut.r1n))/2
let d1h = v(d1h)
let d1l = v(d1l)
wrdata startup.txt vdda vddd vin vref vcm r1 r1cm d1h d1l
* Test mode is a second transient, because its CSEL code must hold from
* power-up. It starts at 1.4 us and runs for 26 cycles.
alterparam test=1
reset
tran 0.1n 4u 0 10n
let bit = v(bit)
let test_on = v(test_on)
let clk = v(clk)
let rst_n = v(rst_n)
let ftp2 = v(xdut.xs2.ftp)
wrdata startup_test.txt clk bit test_on rst_n ftp2
quit
.endc

.end
