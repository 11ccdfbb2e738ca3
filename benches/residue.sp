BAOS residue: stage-1 transfer over 33 DC levels

* ============================================================================
* residue.sp: stage-1 transfer over 33 DC levels
* ============================================================================

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8

* ngspice's default reltol of 1e-3 leaves about 1 mV of step-to-step
* error on a 1 V node, as large as the residue budget.
.option reltol=1e-4

.include supplies.sp

.include level_input.sp
.include pair.sp

* Phase 2 of cycle n ends when stage 2 samples at 99 ns.
.tran 0.1n 5u 0 10n

.control
save v(vinp) v(vinn) v(refp) v(refn) v(r1p) v(r1n) v(d1h) v(d1l)
run
set wr_singlescale
set wr_vecnames
let vin = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)
let r1 = v(r1p) - v(r1n)
let d1h = v(d1h)
let d1l = v(d1l)
wrdata residue.txt vin vref r1 d1h d1l
.endc

.end
