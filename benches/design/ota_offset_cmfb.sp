OTA input-referred offset with the switched CMFB
* ============================================================================
* ota_offset_cmfb.sp: OTA offset with the clocked CMFB in place
* ============================================================================

* Run through ota_offset.py, which writes the core and the CMFB at top level,
* core first, so that a seed draws the same core as in ota_offset.sp.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.param MC_MM_SWITCH = @MISMATCH@
.option seed = @SEED@
.temp @TEMP@
.param vdd = @VDD@
.param tedge = 150p
.include @CORE@

* ----------------------------------------------------------------------------
* Supplies, references and clocks
* ----------------------------------------------------------------------------

vvss    vss     0       0
vdda    vdda    0       {vdd}
vcm     b_vcms  0       {vdd/2}
rvcm    b_vcms  vcm     100
iib     vdda    ibias   10u
vcsel1  csel1   0       0
vcsel0  csel0   0       {vdd}
vcms    b_cmsx  0       pulse(0 {vdd} 1n {tedge} {tedge} 48n 100n)
vcma    b_cmax  0       pulse(0 {vdd} 51n {tedge} {tedge} 48n 100n)
rcms    b_cmsx  cms     100
rcma    b_cmax  cma     100

* ----------------------------------------------------------------------------
* Closed loop at the MDAC's feedback factor
* ----------------------------------------------------------------------------

* A half-scale differential loop keeps the OTA in its amplify-phase
* configuration, and inp - inn settles to the input-referred offset.
bdiff   b_vd    0       v = -0.5*(v(outp) - v(outn))
binp    inp     0       v = v(vcmi) + v(b_vd)/2
binn    inn     0       v = v(vcmi) - v(b_vd)/2
clp     outp    0       1.5p
cln     outn    0       1.5p

.options reltol=1e-4

.control
set num_threads=1
save inp inn outp outn
tran 0.1n 3u 2u
let input = v(inp) - v(inn)
meas tran offset_end avg input from=2.85u to=2.99u
let offset_zero = 1e3*offset_end
echo "offset_mv = $&offset_zero"
.endc
.end
