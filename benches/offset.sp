BAOS offset: stage-1 offset in pipeline and test mode

* ============================================================================
* offset.sp: stage-1 offset in pipeline and test mode, mismatch samples
* ============================================================================

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8

* ngspice's default reltol of 1e-3 leaves about 1 mV of step-to-step
* error on a 1 V node, as large as the residue budget.
.option reltol=1e-4

.include supplies.sp

* ----------------------------------------------------------------------------
* Stage 1 at zero input: pipeline mode, then the test-mode integrator
* ----------------------------------------------------------------------------

rinp vcm vinp 100
rinn vcm vinn 100

.include pair.sp
.include offset_controls.sp

* The CSEL pins change with the mode, at the start of the clear cycle.
vcs1 csel1s 0 pwl(0 0 800n 0 800.2n {cselt1*vddd})
rcs1 csel1s csel1 100
vcs0 csel0s 0 pwl(0 {vddd} 800n {vddd} 800.2n {cselt0*vddd})
rcs0 csel0s csel0 100
.param cselt1=1 cselt0=0

*                                                           CMS CMA TOP OSH CFT  CFI  CFO  INA INB  INC  IND  DPA  DPB  DPC DPD DNA  DNB DNC  DND
xs1 vdda vddd 0 vinp vinn r1p r1n refp refn vcm ibias1 csel1 csel0 p1 p2 p1e osh1 cft1 cfi1 cfo1 p1 inb1 inb1 inb1 dpa1 dpb1 lo lo dna1 lo dnc1 dnc1 mdac

* ----------------------------------------------------------------------------
* Run: 8 pipeline cycles, the clear cycle and 8 integrating cycles
* ----------------------------------------------------------------------------

.tran 0.1n 1.7u 0 10n

.control
save v(r1p) v(r1n)
run

* pipeline: the residue at d = 0 is twice the offset
meas tran residue_p find v(r1p) at=698.8n
meas tran residue_n find v(r1n) at=698.8n
let offset_mv = (residue_p - residue_n)/2*1e3
echo "offset_mv = $&offset_mv"

* test mode: the integrator state at the end of each integrating phase
set wr_singlescale
set wr_vecnames
let u1 = v(r1p) - v(r1n)
wrdata offset.txt u1
.endc

.end
