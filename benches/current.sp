BAOS current: front-end supply current in pipeline mode

* ============================================================================
* current.sp: front-end supply current in pipeline mode
* ============================================================================

.include ../cells/frontend.sp
.include rig.sp
.include pins.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselp1=0 cselp0=1

.include supplies.sp

* ----------------------------------------------------------------------------
* Input at 30 % of full scale, mode pins
* ----------------------------------------------------------------------------

vinp inps 0 {vdd/2+0.12}
rinp inps vinp 100
vinn inns 0 {vdd/2-0.12}
rinn inns vinn 100
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 100
vten test_en 0 0
vcs1 csel1 0 {cselp1*vddd}
vcs0 csel0 0 {cselp0*vddd}

xdut vdda vddd 0 vinp vinn vcm refp refn ibias1 ibias2 clk rst_n test_en
+ csel1 csel0 resp resn d1h d1l d2h d2l d3h d3l bit test_on frontend

* ----------------------------------------------------------------------------
* Average over 20 cycles after start-up
* ----------------------------------------------------------------------------

.tran 0.1n 3u 0 10n

.control
save i(vdda) i(vddd)
run
meas tran idda avg i(vdda) from=1u to=3u
meas tran iddd avg i(vddd) from=1u to=3u
let idd_ma = -(idda + iddd)*1e3
let idda_ma = -idda*1e3
let iddd_ma = -iddd*1e3
echo "idd_ma = $&idd_ma"
echo "idda_ma = $&idda_ma"
echo "iddd_ma = $&iddd_ma"
.endc

.end
