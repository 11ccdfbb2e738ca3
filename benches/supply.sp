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

.param ramp=50n

* VDDA sits at the low level of the wave through the quiet cycles 8 to 11,
* after the start-up at slow. From cycle 12 on it carries 50 mVpp at 2.5 MHz
* with 1 ns edges, in five blocks of four cycles. In block b the edges start
* 2, 13, 25, 37 and 47.5 ns into phase 2, where stage 1 amplifies, rising in
* cycle 12 + 4b and falling two cycles later.
* Phase 2 runs from 51.5 to 99.5 ns of each cycle and stage 2 samples at
* 99 ns, so the last edge ends 0.5 ns before it.
vdda vddas 0 pwl(0 0 50n {vdd-0.025}
+ 1252n {vdd-0.025} 1253n {vdd+0.025} 1452n {vdd+0.025} 1453n {vdd-0.025}
+ 1663n {vdd-0.025} 1664n {vdd+0.025} 1863n {vdd+0.025} 1864n {vdd-0.025}
+ 2075n {vdd-0.025} 2076n {vdd+0.025} 2275n {vdd+0.025} 2276n {vdd-0.025}
+ 2487n {vdd-0.025} 2488n {vdd+0.025} 2687n {vdd+0.025} 2688n {vdd-0.025}
+ 2897.5n {vdd-0.025} 2898.5n {vdd+0.025} 3097.5n {vdd+0.025} 3098.5n {vdd-0.025})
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

* stage-1 DAC at d = +1, closed in phase 2
vdpab dpabs 0 pulse(0 {vddd} 51.4n 0.2n 0.2n 47.8n 100n)
rdpab dpabs dpab 100
vdpcd dpcds 0 pulse(0 {vddd} 51.4n 0.2n 0.2n 47.8n 100n)
rdpcd dpcds dpcd 100
vdnab dnab 0 0
vdncd dncd 0 0

.include pair.sp
.include stage1.sp

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 0.1n 3.2u 0 10n

.control
save v(r1p) v(r1n)
run
set wr_singlescale
set wr_vecnames
let r1 = v(r1p) - v(r1n)
wrdata supply.txt r1
.endc

.end
