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
.include dac_residue.sp
.include pair.sp
.include stage1.sp

* Phase 2 of cycle n ends when stage 2 samples at 99 ns. The last level,
* +FS, is sampled in cycle 42.
.tran 0.1n 4.3u 0 10n

.control
save v(vinp) v(vinn) v(refp) v(refn) v(vcm) v(r1p) v(r1n) v(d1h) v(d1l)
+ v(vdda) v(xs1.xota.xcore.tail)
run

* least headroom of the stage-1 input pair's tail over the levels
let tail_vsd = v(vdda) - v(xs1.xota.xcore.tail)
meas tran tail_least min tail_vsd from=0.8u to=4.3u
let tail_vsd_mv = tail_least*1e3
echo "tail_vsd_mv = $&tail_vsd_mv"

set wr_singlescale
set wr_vecnames
let vin = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)
let r1 = v(r1p) - v(r1n)
let d1h = v(d1h)
let d1l = v(d1l)
let cm1 = (v(r1p) + v(r1n))/2 - v(vcm)
wrdata residue.txt vin vref r1 d1h d1l cm1
.endc

.end
