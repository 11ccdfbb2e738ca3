* ============================================================================
* stage1.sp: stage 1 in pipeline mode on the bench phases
* ============================================================================

* The deck gives the stage-1 DAC lines dpab, dnab, dpcd and dncd (units A and
* B to DP or DN, units C and D likewise) with the code for its input, so that
* the comparators load the stage but do not drive it.

vcs1 csel1 0 {cselp1*vddd}
vcs0 csel0 0 {cselp0*vddd}

*                                                           CMS CMA TOP OSH CFT CFI CFO INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND
xs1 vdda vddd 0 vinp vinn r1p r1n refp refn vcm ibias1 csel1 csel0 p1 p2 p1e p1e hi p1 p2 p1 p1 p1 p1
+ dpab dpab dpcd dpcd dnab dnab dncd dncd mdac
