* ============================================================================
* supplies.sp: VDDA and VDDD ramped from 0 V in 50 ns
* ============================================================================

* Starting from 0 V leaves no latch at mid-rail after the operating point.
.param ramp=50n
vdda vddas 0 pwl(0 0 {ramp} {vdd})
rvdda vddas vdda 0.5
cvdda vdda 0 2n
vddd vddds 0 pwl(0 0 {ramp} {vddd})
rvddd vddds vddd 0.5
cvddd vddd 0 2n
