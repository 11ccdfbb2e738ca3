OTA input-referred offset, per-device sensitivity
* ============================================================================
* ota_offset.sp: OTA offset sensitivity to each device's Vth
* ============================================================================

* Run through ota_offset.py, which writes the core with a source in series
* with each gate and fills in the kit, the corner and the sweep.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.param MC_MM_SWITCH = @MISMATCH@
.option seed = @SEED@
.temp @TEMP@
.param vdd = @VDD@
.include @CORE@

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vvss    vss     0       0
vdda    vdda    0       {vdd}
vcm     b_vcms  0       {vdd/2}
rvcm    b_vcms  b_vcm   100
iib     vdda    ibias   10u
vcsel1  csel1   0       {vdd}
vcsel0  csel0   0       0

* ----------------------------------------------------------------------------
* Ideal loops around the flattened core
* ----------------------------------------------------------------------------

* The SC CMFB holds no DC, so a servo drives cmc as in ota_gain.sp.
bcm     cmc     0       v = v(vbref) + (v(outp) + v(outn))/2 - v(b_vcm)

* unity differential loop, so inp - inn is the input-referred offset
bdiff   b_vd    0       v = -(v(outp) - v(outn))
binp    inp     0       v = v(vcmi) + v(b_vd)/2
binn    inn     0       v = v(vcmi) - v(b_vd)/2

.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let offset_zero = 1e3*(v(inp) - v(inn))
echo "offset_mv = $&offset_zero"
@SWEEP@
.endc
.end
