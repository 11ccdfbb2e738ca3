BAOS supply: stage-1 residue shift from a square wave on VDDA

.include ../cells/frontend.sp
.include rig.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselp1=0 cselp0=1
.param edge=25n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Quiet up to cycle 16, then 50 mVpp at 2.5 MHz with 1 ns edges. Every edge
* lands edge seconds into phase 2, where stage 1 amplifies: rising in cycles
* 16 and 20, falling in cycles 18 and 22.
vdda vddas 0 pwl(0 0 50n {vdd}
+ {1650n+edge} {vdd} {1651n+edge} {vdd+0.025}
+ {1850n+edge} {vdd+0.025} {1851n+edge} {vdd-0.025}
+ {2050n+edge} {vdd-0.025} {2051n+edge} {vdd+0.025}
+ {2250n+edge} {vdd+0.025} {2251n+edge} {vdd-0.025})
rvdda vddas vdda 0.5
cvdda vdda 0 2n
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
* One run for each edge position, from 1 ns into phase 2 to 1 ns before
* stage 2 samples
* ----------------------------------------------------------------------------

.tran 0.1n 2.4u

.control
save v(xdut.r1p) v(xdut.r1n)
set wr_singlescale
set wr_vecnames
let k = 0
foreach position 1n 13n 25n 37n 49n
  alterparam edge = $position
  reset
  run
  let r1 = v(xdut.r1p) - v(xdut.r1n)
  wrdata supply_{$&k}.txt r1
  let k = k + 1
end
.endc

.end
