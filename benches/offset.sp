BAOS offset: stage-1 residue at zero input

* ============================================================================
* offset.sp: stage-1 residue at zero input, mismatch samples
* ============================================================================

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8

* ngspice's default reltol of 1e-3 leaves about 1 mV of step-to-step
* error on a 1 V node, as large as the residue budget.
.option reltol=1e-4

.include supplies.sp

* both inputs at VCM, so d = 0 and the residue is twice the offset
rinp vcm vinp 100
rinn vcm vinn 100

.include pair.sp

.tran 0.1n 1.2u 0 10n

.control
save v(r1p) v(r1n)
run
meas tran r1p find v(r1p) at=1098.8n
meas tran r1n find v(r1n) at=1098.8n
let offset_mv = (r1p - r1n)/2*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
