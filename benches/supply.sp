BAOS supply: stage-1 residue shift from a square wave on VDDA

* ============================================================================
* supply.sp: stage-1 residue shift from VDDA ripple
* ============================================================================

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8

* ngspice's default reltol of 1e-3 leaves about 1 mV of step-to-step
* error on a 1 V node, as large as the residue budget.
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDA sits at the low level of the wave through the quiet cycles 16 to 19,
* after the start-up at slow. From cycle 20 on it carries 50 mVpp at 2.5 MHz
* with 1 ns edges, in five blocks of four cycles. In block b the edges start
* 2, 13, 25, 37 and 47.5 ns into phase 2, where stage 1 amplifies, rising in
* cycle 20 + 4b and falling two cycles later.
* Phase 2 runs from 51.5 to 99.5 ns of each cycle and stage 2 samples at
* 99 ns, so the last edge ends 0.5 ns before it.
vdda vddas 0 pwl(0 0 50n {vdd-0.025}
+ 2052n {vdd-0.025} 2053n {vdd+0.025} 2252n {vdd+0.025} 2253n {vdd-0.025}
+ 2463n {vdd-0.025} 2464n {vdd+0.025} 2663n {vdd+0.025} 2664n {vdd-0.025}
+ 2875n {vdd-0.025} 2876n {vdd+0.025} 3075n {vdd+0.025} 3076n {vdd-0.025}
+ 3287n {vdd-0.025} 3288n {vdd+0.025} 3487n {vdd+0.025} 3488n {vdd-0.025}
+ 3697.5n {vdd-0.025} 3698.5n {vdd+0.025} 3897.5n {vdd+0.025} 3898.5n {vdd-0.025})
* no bench decoupling on VDDA, so the edges reach the pin as driven
rvdda vddas vdda 0.5
cvdda vdda 0 100p
vddd vddds 0 pwl(0 0 50n {vddd})
rvddd vddds vddd 0.5
cvddd vddd 0 2n

* ----------------------------------------------------------------------------
* Input at 0.35 V differential (d = +1, residue -0.1 V)
* ----------------------------------------------------------------------------

vinp inps 0 {vdd/2+0.175}
rinp inps vinp 100
vinn inns 0 {vdd/2-0.175}
rinn inns vinn 100

.include pair.sp

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 0.1n 4u 0 10n

.control
save v(r1p) v(r1n)
run
set wr_singlescale
set wr_vecnames
let r1 = v(r1p) - v(r1n)
wrdata supply.txt r1
.endc

.end
