BAOS supply: stage-1 residue shift from a square wave on VDDA

.include ../cells/frontend.sp
.include rig.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselp1=0 cselp0=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDA sits at the low level of the wave through the quiet cycles 8 to 11.
* From cycle 12 on, 50 mVpp at 2.5 MHz with 1 ns edges, in five blocks of
* four cycles. In block b the edges land 1, 13, 25, 37 and 49 ns into phase 2,
* where stage 1 amplifies, rising in cycle 12 + 4b and falling two cycles later.
vdda vddas 0 pwl(0 0 50n {vdd-0.025}
+ 1251n {vdd-0.025} 1252n {vdd+0.025} 1451n {vdd+0.025} 1452n {vdd-0.025}
+ 1663n {vdd-0.025} 1664n {vdd+0.025} 1863n {vdd+0.025} 1864n {vdd-0.025}
+ 2075n {vdd-0.025} 2076n {vdd+0.025} 2275n {vdd+0.025} 2276n {vdd-0.025}
+ 2487n {vdd-0.025} 2488n {vdd+0.025} 2687n {vdd+0.025} 2688n {vdd-0.025}
+ 2899n {vdd-0.025} 2900n {vdd+0.025} 3099n {vdd+0.025} 3100n {vdd-0.025})
* no bench decoupling on VDDA, so the edges reach the pin as driven
rvdda vddas vdda 0.5
cvdda vdda 0 100p
vddd vddds 0 pwl(0 0 50n {vddd})
rvddd vddds vddd 0.5
cvddd vddd 0 2n

* ----------------------------------------------------------------------------
* Input at 0.35 V differential (d = +1, residue -0.1 V), mode pins
* ----------------------------------------------------------------------------

vinp inps 0 {vdd/2+0.175}
rinp inps vinp 100
vinn inns 0 {vdd/2-0.175}
rinn inns vinn 100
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

.tran 0.1n 3.2u 0 10n

.control
save v(xdut.r1p) v(xdut.r1n)
run
set wr_singlescale
set wr_vecnames
let r1 = v(xdut.r1p) - v(xdut.r1n)
wrdata supply.txt r1
.endc

.end
